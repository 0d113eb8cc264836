// Parvane ADC driver, a blackbox for the chip's netlist. The transistor-level
// views are the SPICE subcircuits and the model is model/parvane_amp.va.
(* blackbox *)
module parvane (
    inout  wire VDD,
    inout  wire VSS,
    input  wire INP,
    output wire OUT,
    inout  wire IREF,
    input  wire LP,
    input  wire EN
);
endmodule
