// swfill_1: fill, 1 site (Swelk specification, §4). Verilog model (Swelk specification, §5): the supply
// ports and no logic.
`timescale 1ns/1fs
`celldefine
module swfill_1 (
    inout VDD,
    inout VSS
);
endmodule
`endcelldefine
