// OpenSTA case: every library cell with a logic view on one path from `a` to `y` (ties feed side
// inputs), so one report_checks path must pass through every instance. Written for this test, not generated.
module sta_every_cell (input a, input b, input r, output y, output s, output s2, output s3, output s4, output s5);
  wire n14, n13, n12, n11, n1, n2, n3, n4, n5, n6, n7, n8, n9, n10, hi, lo;
  cc_tiehi u_hi (.H(hi));
  cc_tielo u_lo (.L(lo));
  cc_inv_1 u1 (.A(a), .Y(n1));
  cc_inv_2 u2 (.A(n1), .Y(n2));
  cc_inv_4 u3 (.A(n2), .Y(n3));
  cc_buf_1 u4 (.A(n3), .Y(n4));
  cc_buf_2 u5 (.A(n4), .Y(n5));
  cc_buf_4 u6 (.A(n5), .Y(n6));
  cc_xor2_1 u7 (.A(n6), .B(lo), .Y(n7));
  cc_xnor2_1 u8 (.A(n7), .B(b), .Y(n8));
  cc_maj3_1 u9 (.A(n8), .B(hi), .C(b), .Y(n9));
  cc_majn_1 u10 (.A(n9), .B(b), .C(lo), .R(r), .Y(n10));
  cc_fa_mirror_1 u11 (.A(n10), .B(b), .CI(lo), .CO(n11), .S(s));
  cc_fa_pt10r_1 u12 (.A(n11), .B(b), .CI(lo), .CO(n12), .S(s2));
  cc_fa_cpl_1 u13 (.A(n12), .B(b), .CI(lo), .CO(n13), .S(s3));
  cc_fa_mxc_1 u14 (.A(n13), .B(b), .CI(lo), .R(r), .CO(n14), .S(s4));
  cc_fa_maj16_1 u15 (.A(n14), .B(b), .CI(lo), .R(r), .CO(y), .S(s5));
endmodule
