// swtie: HI = 1, LO = 0 (Swelk specification, §4). Verilog model (Swelk specification, §5): two
// constant outputs and no timing, so no specify block; the timed and functional (FUNCTIONAL) forms
// are the same. Power pins only with USE_POWER_PINS.
`timescale 1ns/1fs
`celldefine
module swtie (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    output HI,
    output LO
);
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
`endcelldefine
