// Test case: a stub with a port that the SPICE top lacks
module parvane (
    inout wire VDD, inout wire VSS,
    input wire INP, output wire OUT,
    inout wire IREF, input wire LP,
    input wire EN, inout wire FB
);
endmodule
