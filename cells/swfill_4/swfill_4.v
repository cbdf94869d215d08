// swfill_4: fill, 4 sites (Swelk specification, §4). Verilog model (Swelk specification, §5): the supply
// ports and no logic.
`timescale 1ns/1fs
`celldefine
module swfill_4 (
    inout VDD,
    inout VSS
);
endmodule
`endcelldefine
