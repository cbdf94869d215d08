// swtap: well and substrate taps only (Swelk specification, §4). Verilog model (Swelk specification, §5): the supply
// ports and no logic.
`timescale 1ns/1fs
`celldefine
module swtap (
    inout VDD,
    inout VSS
);
endmodule
`endcelldefine
