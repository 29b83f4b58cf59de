// Blackbox of the analog macro sakbb, for a chip's netlist. The layout is build/views/sakbb.gds and build/views/sakbb.lef.
(* blackbox *)
module sakbb (
`ifdef USE_POWER_PINS
    inout vdd,
    inout vss,
`endif
    input in,
    output out,
    input ena
);
endmodule
