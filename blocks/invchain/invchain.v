// invchain: a chain of 16 swinv_1 from port in to port out (Swelk specification, §7; the
// spine's routed block). Structural: the flow places and routes it as written.
module invchain (in, out);
  input in;
  output out;
  wire [14:0] n;
  swinv_1 u0 (.A(in), .Y(n[0]));
  swinv_1 u1 (.A(n[0]), .Y(n[1]));
  swinv_1 u2 (.A(n[1]), .Y(n[2]));
  swinv_1 u3 (.A(n[2]), .Y(n[3]));
  swinv_1 u4 (.A(n[3]), .Y(n[4]));
  swinv_1 u5 (.A(n[4]), .Y(n[5]));
  swinv_1 u6 (.A(n[5]), .Y(n[6]));
  swinv_1 u7 (.A(n[6]), .Y(n[7]));
  swinv_1 u8 (.A(n[7]), .Y(n[8]));
  swinv_1 u9 (.A(n[8]), .Y(n[9]));
  swinv_1 u10 (.A(n[9]), .Y(n[10]));
  swinv_1 u11 (.A(n[10]), .Y(n[11]));
  swinv_1 u12 (.A(n[11]), .Y(n[12]));
  swinv_1 u13 (.A(n[12]), .Y(n[13]));
  swinv_1 u14 (.A(n[13]), .Y(n[14]));
  swinv_1 u15 (.A(n[14]), .Y(out));
endmodule
