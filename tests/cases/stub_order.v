/* Test case: a non-ANSI stub with INP and OUT swapped */
module parvane (VDD, VSS, OUT, INP, IREF, LP);
    inout VDD, VSS, IREF;
    input INP, LP;
    output OUT;
endmodule
