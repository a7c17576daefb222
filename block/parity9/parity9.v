// Hybrid 9-bit parity checker of the IBM comparison (Section 4, Figure 4): each input is driven
// into a first-level DCVSPGB XOR3 as a pair, by frill_buf_1 on the true rail and frill_inv_1 on
// the complement rail, and a fourth XOR3 combines the three. A tree of CPL XOR3 gates computes
// the same parity again from the same input pairs. Buffers drive every output.

`timescale 1ns/1ps

module parity9 (d0, d1, d2, d3, d4, d5, d6, d7, d8, parity, parity_b, parity_cpl, parity_cpl_b);
  input d0, d1, d2, d3, d4, d5, d6, d7, d8;
  output parity, parity_b, parity_cpl, parity_cpl_b;

  wire t0, t1, t2, t3, t4, t5, t6, t7, t8;
  wire c0, c1, c2, c3, c4, c5, c6, c7, c8;
  wire x0, x1, x2, xb0, xb1, xb2, p, pb;
  wire y0, y1, y2, yb0, yb1, yb2, q, qb;

  // input pairs
  frill_buf_1 true0 (.X(t0), .A(d0));
  frill_inv_1 complement0 (.Y(c0), .A(d0));
  frill_buf_1 true1 (.X(t1), .A(d1));
  frill_inv_1 complement1 (.Y(c1), .A(d1));
  frill_buf_1 true2 (.X(t2), .A(d2));
  frill_inv_1 complement2 (.Y(c2), .A(d2));
  frill_buf_1 true3 (.X(t3), .A(d3));
  frill_inv_1 complement3 (.Y(c3), .A(d3));
  frill_buf_1 true4 (.X(t4), .A(d4));
  frill_inv_1 complement4 (.Y(c4), .A(d4));
  frill_buf_1 true5 (.X(t5), .A(d5));
  frill_inv_1 complement5 (.Y(c5), .A(d5));
  frill_buf_1 true6 (.X(t6), .A(d6));
  frill_inv_1 complement6 (.Y(c6), .A(d6));
  frill_buf_1 true7 (.X(t7), .A(d7));
  frill_inv_1 complement7 (.Y(c7), .A(d7));
  frill_buf_1 true8 (.X(t8), .A(d8));
  frill_inv_1 complement8 (.Y(c8), .A(d8));

  // first level
  frill_xor3_dcvspgb_1 tree0 (.X(x0), .XB(xb0), .A(t0), .AB(c0), .B(t1), .BB(c1), .C(t2), .CB(c2));
  frill_xor3_dcvspgb_1 tree1 (.X(x1), .XB(xb1), .A(t3), .AB(c3), .B(t4), .BB(c4), .C(t5), .CB(c5));
  frill_xor3_dcvspgb_1 tree2 (.X(x2), .XB(xb2), .A(t6), .AB(c6), .B(t7), .BB(c7), .C(t8), .CB(c8));

  // combining gate and output buffers
  frill_xor3_dcvspgb_1 root (.X(p), .XB(pb), .A(x0), .AB(xb0), .B(x1), .BB(xb1), .C(x2), .CB(xb2));
  frill_buf_1 out (.X(parity), .A(p));
  frill_buf_1 out_b (.X(parity_b), .A(pb));

  // the same parity by CPL XOR3 gates, placed by hand because the Liberty marks the cell dont_use
  frill_xor3_cpl_1 cpl0 (.X(y0), .XB(yb0), .A(t0), .AB(c0), .B(t1), .BB(c1), .C(t2), .CB(c2));
  frill_xor3_cpl_1 cpl1 (.X(y1), .XB(yb1), .A(t3), .AB(c3), .B(t4), .BB(c4), .C(t5), .CB(c5));
  frill_xor3_cpl_1 cpl2 (.X(y2), .XB(yb2), .A(t6), .AB(c6), .B(t7), .BB(c7), .C(t8), .CB(c8));
  frill_xor3_cpl_1 cpl_root (.X(q), .XB(qb), .A(y0), .AB(yb0), .B(y1), .BB(yb1), .C(y2), .CB(yb2));
  frill_buf_1 out_cpl (.X(parity_cpl), .A(q));
  frill_buf_1 out_cpl_b (.X(parity_cpl_b), .A(qb));
endmodule
