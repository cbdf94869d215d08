// swfill_2: fill, 2 sites (Swelk specification, §4). Verilog model (Swelk specification, §5): the supply
// ports and no logic.
`timescale 1ns/1fs
`celldefine
module swfill_2 (
    inout VDD,
    inout VSS
);
endmodule
`endcelldefine
