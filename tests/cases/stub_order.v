/* Test case: a non-ANSI stub with INP and OUT swapped */
module parvane (VDD, VSS, OUT, INP, IREF, LP, EN);
    inout VDD, VSS, IREF;
    input INP, LP, EN;
    output OUT;
endmodule
