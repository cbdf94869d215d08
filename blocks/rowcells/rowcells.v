// rowcells: every row cell of the Swelk list in one placed and routed block (Swelk
// specification, §7), before the counter. Structural, written as the cells' instances; the flow
// (OpenROAD-flow-scripts on the Swelk platform) turns it into the routed block:
//  - a chain of 4 swinv_1 (c0-c3) from port in to the net hub;
//  - hub drives 12 swinv_1 (l0-l11): a fanout of 12, past the max fanout of 8 of §7, as written.
//    OpenROAD's repair_design must split it with the library's buffer (swbuf_4);
//  - each l<i> drives a swinv_4 (d<i>) to the output port out[i];
//  - k0 and k1 have an input tied to a constant (1'b1, 1'b0); Yosys's hilomap in the flow's
//    synthesis turns each into an output of a swtie (HI, LO). Their outputs are the ports zero
//    and one;
//  - a clock port clk and a two-phase chain of swtspcn_1 latches from port d to port q: p0 and p2
//    on clk, p1 on clkb, clk inverted by a swinv_1 (ci), so that no data races through two
//    latches open at once; each latch's B input is the port en. The chain ends on a latch of clk,
//    which launches q on clk's rise (a latch of clkb would launch it 1 ns later, on clk's fall, and
//    leave too little of the cycle before the output delay: -0.48 ns of setup slack at slow in a
//    run of the four-latch chain, p3 on clkb ending it, the netlist of commits cb6c1d3 to 8593b7a,
//    with the Liberty of that time). OpenROAD's clock_tree_synthesis builds the tree of clk with
//    swbuf_4 (the README's section on the block gives its figures);
//  - swtap (tap cells) and the fill cells are the flow's (platform/swelk).
// Every instance reaches an output port: the floorplan step removes logic that reaches none.
module rowcells (clk, d, en, in, q, out, zero, one);
  input clk;
  input d;
  input en;
  output q;
  input in;
  output [11:0] out;
  output zero;
  output one;
  wire [2:0] n;
  wire hub;
  wire [11:0] m;
  swinv_1 c0 (.A(in), .Y(n[0]));
  swinv_1 c1 (.A(n[0]), .Y(n[1]));
  swinv_1 c2 (.A(n[1]), .Y(n[2]));
  swinv_1 c3 (.A(n[2]), .Y(hub));
  swinv_1 l0 (.A(hub), .Y(m[0]));
  swinv_1 l1 (.A(hub), .Y(m[1]));
  swinv_1 l2 (.A(hub), .Y(m[2]));
  swinv_1 l3 (.A(hub), .Y(m[3]));
  swinv_1 l4 (.A(hub), .Y(m[4]));
  swinv_1 l5 (.A(hub), .Y(m[5]));
  swinv_1 l6 (.A(hub), .Y(m[6]));
  swinv_1 l7 (.A(hub), .Y(m[7]));
  swinv_1 l8 (.A(hub), .Y(m[8]));
  swinv_1 l9 (.A(hub), .Y(m[9]));
  swinv_1 l10 (.A(hub), .Y(m[10]));
  swinv_1 l11 (.A(hub), .Y(m[11]));
  swinv_4 d0 (.A(m[0]), .Y(out[0]));
  swinv_4 d1 (.A(m[1]), .Y(out[1]));
  swinv_4 d2 (.A(m[2]), .Y(out[2]));
  swinv_4 d3 (.A(m[3]), .Y(out[3]));
  swinv_4 d4 (.A(m[4]), .Y(out[4]));
  swinv_4 d5 (.A(m[5]), .Y(out[5]));
  swinv_4 d6 (.A(m[6]), .Y(out[6]));
  swinv_4 d7 (.A(m[7]), .Y(out[7]));
  swinv_4 d8 (.A(m[8]), .Y(out[8]));
  swinv_4 d9 (.A(m[9]), .Y(out[9]));
  swinv_4 d10 (.A(m[10]), .Y(out[10]));
  swinv_4 d11 (.A(m[11]), .Y(out[11]));
  wire clkb;
  wire [1:0] s;
  swinv_1 ci (.A(clk), .Y(clkb));
  swtspcn_1 p0 (.CLK(clk), .A(d), .B(en), .Q(s[0]));
  swtspcn_1 p1 (.CLK(clkb), .A(s[0]), .B(en), .Q(s[1]));
  swtspcn_1 p2 (.CLK(clk), .A(s[1]), .B(en), .Q(q));
  swinv_1 k0 (.A(1'b1), .Y(zero));
  swinv_1 k1 (.A(1'b0), .Y(one));
endmodule
