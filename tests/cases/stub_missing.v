// Test case: a stub without LP
module parvane (inout wire VDD, inout wire VSS, input wire INP, output wire OUT, inout wire IREF, input wire EN);
endmodule
