// cc_die: the cinder-carry test die (written by flow/die/gen_die.py; do not edit).
// Rings: one 11-stage ring per library full adder, divided by 2^8 to a pad.
// Scan: si -> c -> b -> a -> cap[0..11] -> so; se = 0 counts (a, b, c) and captures.
`timescale 1ns/1ps

module cc_die (clk, rst_n, se, si, en_fa_mirror_1, en_fa_pt10r_1, en_fa_cpl_1, so, ro_fa_mirror_1, ro_fa_pt10r_1, ro_fa_cpl_1);
  input clk;
  input rst_n;
  input se;
  input si;
  input en_fa_mirror_1;
  input en_fa_pt10r_1;
  input en_fa_cpl_1;
  output so;
  output ro_fa_mirror_1;
  output ro_fa_pt10r_1;
  output ro_fa_cpl_1;

  // ---- pads
  wire clk_c;
  sg13g2_IOPadIn sg13g2_IOPad_clk (.pad(clk), .p2c(clk_c));
  wire rst_n_c;
  sg13g2_IOPadIn sg13g2_IOPad_rst_n (.pad(rst_n), .p2c(rst_n_c));
  wire se_c;
  sg13g2_IOPadIn sg13g2_IOPad_se (.pad(se), .p2c(se_c));
  wire si_c;
  sg13g2_IOPadIn sg13g2_IOPad_si (.pad(si), .p2c(si_c));
  wire en_fa_mirror_1_c;
  sg13g2_IOPadIn sg13g2_IOPad_en_fa_mirror_1 (.pad(en_fa_mirror_1), .p2c(en_fa_mirror_1_c));
  wire en_fa_pt10r_1_c;
  sg13g2_IOPadIn sg13g2_IOPad_en_fa_pt10r_1 (.pad(en_fa_pt10r_1), .p2c(en_fa_pt10r_1_c));
  wire en_fa_cpl_1_c;
  sg13g2_IOPadIn sg13g2_IOPad_en_fa_cpl_1 (.pad(en_fa_cpl_1), .p2c(en_fa_cpl_1_c));
  wire [11:0] cap;
  wire [7:0] ro_fa_mirror_1_q, ro_fa_mirror_1_qn;
  wire [7:0] ro_fa_pt10r_1_q, ro_fa_pt10r_1_qn;
  wire [7:0] ro_fa_cpl_1_q, ro_fa_cpl_1_qn;
  sg13g2_IOPadOut4mA sg13g2_IOPad_so (.pad(so), .c2p(cap[11]));
  sg13g2_IOPadOut4mA sg13g2_IOPad_ro_fa_mirror_1 (.pad(ro_fa_mirror_1), .c2p(ro_fa_mirror_1_q[7]));
  sg13g2_IOPadOut4mA sg13g2_IOPad_ro_fa_pt10r_1 (.pad(ro_fa_pt10r_1), .c2p(ro_fa_pt10r_1_q[7]));
  sg13g2_IOPadOut4mA sg13g2_IOPad_ro_fa_cpl_1 (.pad(ro_fa_cpl_1), .c2p(ro_fa_cpl_1_q[7]));
  (* keep *) sg13g2_IOPadVdd sg13g2_IOPad_vdd0 ();
  (* keep *) sg13g2_IOPadVss sg13g2_IOPad_vss0 ();
  (* keep *) sg13g2_IOPadIOVdd sg13g2_IOPad_iovdd0 ();
  (* keep *) sg13g2_IOPadIOVss sg13g2_IOPad_iovss0 ();
  (* keep *) sg13g2_IOPadVdd sg13g2_IOPad_vdd1 ();

  // ---- ring oscillators and dividers
  wire ro_fa_mirror_1_osc, ro_fa_mirror_1_buf;
  cc_ro_fa_mirror_1_11 u_ro_fa_mirror_1 (.EN(en_fa_mirror_1_c), .OUT(ro_fa_mirror_1_osc));
  cc_buf_1 u_ro_fa_mirror_1_buf (.A(ro_fa_mirror_1_osc), .Y(ro_fa_mirror_1_buf));
  sg13g2_dfrbp_1 u_ro_fa_mirror_1_div0 (.CLK(ro_fa_mirror_1_buf), .D(ro_fa_mirror_1_qn[0]), .RESET_B(rst_n_c), .Q(ro_fa_mirror_1_q[0]), .Q_N(ro_fa_mirror_1_qn[0]));
  sg13g2_dfrbp_1 u_ro_fa_mirror_1_div1 (.CLK(ro_fa_mirror_1_q[0]), .D(ro_fa_mirror_1_qn[1]), .RESET_B(rst_n_c), .Q(ro_fa_mirror_1_q[1]), .Q_N(ro_fa_mirror_1_qn[1]));
  sg13g2_dfrbp_1 u_ro_fa_mirror_1_div2 (.CLK(ro_fa_mirror_1_q[1]), .D(ro_fa_mirror_1_qn[2]), .RESET_B(rst_n_c), .Q(ro_fa_mirror_1_q[2]), .Q_N(ro_fa_mirror_1_qn[2]));
  sg13g2_dfrbp_1 u_ro_fa_mirror_1_div3 (.CLK(ro_fa_mirror_1_q[2]), .D(ro_fa_mirror_1_qn[3]), .RESET_B(rst_n_c), .Q(ro_fa_mirror_1_q[3]), .Q_N(ro_fa_mirror_1_qn[3]));
  sg13g2_dfrbp_1 u_ro_fa_mirror_1_div4 (.CLK(ro_fa_mirror_1_q[3]), .D(ro_fa_mirror_1_qn[4]), .RESET_B(rst_n_c), .Q(ro_fa_mirror_1_q[4]), .Q_N(ro_fa_mirror_1_qn[4]));
  sg13g2_dfrbp_1 u_ro_fa_mirror_1_div5 (.CLK(ro_fa_mirror_1_q[4]), .D(ro_fa_mirror_1_qn[5]), .RESET_B(rst_n_c), .Q(ro_fa_mirror_1_q[5]), .Q_N(ro_fa_mirror_1_qn[5]));
  sg13g2_dfrbp_1 u_ro_fa_mirror_1_div6 (.CLK(ro_fa_mirror_1_q[5]), .D(ro_fa_mirror_1_qn[6]), .RESET_B(rst_n_c), .Q(ro_fa_mirror_1_q[6]), .Q_N(ro_fa_mirror_1_qn[6]));
  sg13g2_dfrbp_1 u_ro_fa_mirror_1_div7 (.CLK(ro_fa_mirror_1_q[6]), .D(ro_fa_mirror_1_qn[7]), .RESET_B(rst_n_c), .Q(ro_fa_mirror_1_q[7]), .Q_N(ro_fa_mirror_1_qn[7]));
  wire ro_fa_pt10r_1_osc, ro_fa_pt10r_1_buf;
  cc_ro_fa_pt10r_1_11 u_ro_fa_pt10r_1 (.EN(en_fa_pt10r_1_c), .OUT(ro_fa_pt10r_1_osc));
  cc_buf_1 u_ro_fa_pt10r_1_buf (.A(ro_fa_pt10r_1_osc), .Y(ro_fa_pt10r_1_buf));
  sg13g2_dfrbp_1 u_ro_fa_pt10r_1_div0 (.CLK(ro_fa_pt10r_1_buf), .D(ro_fa_pt10r_1_qn[0]), .RESET_B(rst_n_c), .Q(ro_fa_pt10r_1_q[0]), .Q_N(ro_fa_pt10r_1_qn[0]));
  sg13g2_dfrbp_1 u_ro_fa_pt10r_1_div1 (.CLK(ro_fa_pt10r_1_q[0]), .D(ro_fa_pt10r_1_qn[1]), .RESET_B(rst_n_c), .Q(ro_fa_pt10r_1_q[1]), .Q_N(ro_fa_pt10r_1_qn[1]));
  sg13g2_dfrbp_1 u_ro_fa_pt10r_1_div2 (.CLK(ro_fa_pt10r_1_q[1]), .D(ro_fa_pt10r_1_qn[2]), .RESET_B(rst_n_c), .Q(ro_fa_pt10r_1_q[2]), .Q_N(ro_fa_pt10r_1_qn[2]));
  sg13g2_dfrbp_1 u_ro_fa_pt10r_1_div3 (.CLK(ro_fa_pt10r_1_q[2]), .D(ro_fa_pt10r_1_qn[3]), .RESET_B(rst_n_c), .Q(ro_fa_pt10r_1_q[3]), .Q_N(ro_fa_pt10r_1_qn[3]));
  sg13g2_dfrbp_1 u_ro_fa_pt10r_1_div4 (.CLK(ro_fa_pt10r_1_q[3]), .D(ro_fa_pt10r_1_qn[4]), .RESET_B(rst_n_c), .Q(ro_fa_pt10r_1_q[4]), .Q_N(ro_fa_pt10r_1_qn[4]));
  sg13g2_dfrbp_1 u_ro_fa_pt10r_1_div5 (.CLK(ro_fa_pt10r_1_q[4]), .D(ro_fa_pt10r_1_qn[5]), .RESET_B(rst_n_c), .Q(ro_fa_pt10r_1_q[5]), .Q_N(ro_fa_pt10r_1_qn[5]));
  sg13g2_dfrbp_1 u_ro_fa_pt10r_1_div6 (.CLK(ro_fa_pt10r_1_q[5]), .D(ro_fa_pt10r_1_qn[6]), .RESET_B(rst_n_c), .Q(ro_fa_pt10r_1_q[6]), .Q_N(ro_fa_pt10r_1_qn[6]));
  sg13g2_dfrbp_1 u_ro_fa_pt10r_1_div7 (.CLK(ro_fa_pt10r_1_q[6]), .D(ro_fa_pt10r_1_qn[7]), .RESET_B(rst_n_c), .Q(ro_fa_pt10r_1_q[7]), .Q_N(ro_fa_pt10r_1_qn[7]));
  wire ro_fa_cpl_1_osc, ro_fa_cpl_1_buf;
  cc_ro_fa_cpl_1_11 u_ro_fa_cpl_1 (.EN(en_fa_cpl_1_c), .OUT(ro_fa_cpl_1_osc));
  cc_buf_1 u_ro_fa_cpl_1_buf (.A(ro_fa_cpl_1_osc), .Y(ro_fa_cpl_1_buf));
  sg13g2_dfrbp_1 u_ro_fa_cpl_1_div0 (.CLK(ro_fa_cpl_1_buf), .D(ro_fa_cpl_1_qn[0]), .RESET_B(rst_n_c), .Q(ro_fa_cpl_1_q[0]), .Q_N(ro_fa_cpl_1_qn[0]));
  sg13g2_dfrbp_1 u_ro_fa_cpl_1_div1 (.CLK(ro_fa_cpl_1_q[0]), .D(ro_fa_cpl_1_qn[1]), .RESET_B(rst_n_c), .Q(ro_fa_cpl_1_q[1]), .Q_N(ro_fa_cpl_1_qn[1]));
  sg13g2_dfrbp_1 u_ro_fa_cpl_1_div2 (.CLK(ro_fa_cpl_1_q[1]), .D(ro_fa_cpl_1_qn[2]), .RESET_B(rst_n_c), .Q(ro_fa_cpl_1_q[2]), .Q_N(ro_fa_cpl_1_qn[2]));
  sg13g2_dfrbp_1 u_ro_fa_cpl_1_div3 (.CLK(ro_fa_cpl_1_q[2]), .D(ro_fa_cpl_1_qn[3]), .RESET_B(rst_n_c), .Q(ro_fa_cpl_1_q[3]), .Q_N(ro_fa_cpl_1_qn[3]));
  sg13g2_dfrbp_1 u_ro_fa_cpl_1_div4 (.CLK(ro_fa_cpl_1_q[3]), .D(ro_fa_cpl_1_qn[4]), .RESET_B(rst_n_c), .Q(ro_fa_cpl_1_q[4]), .Q_N(ro_fa_cpl_1_qn[4]));
  sg13g2_dfrbp_1 u_ro_fa_cpl_1_div5 (.CLK(ro_fa_cpl_1_q[4]), .D(ro_fa_cpl_1_qn[5]), .RESET_B(rst_n_c), .Q(ro_fa_cpl_1_q[5]), .Q_N(ro_fa_cpl_1_qn[5]));
  sg13g2_dfrbp_1 u_ro_fa_cpl_1_div6 (.CLK(ro_fa_cpl_1_q[5]), .D(ro_fa_cpl_1_qn[6]), .RESET_B(rst_n_c), .Q(ro_fa_cpl_1_q[6]), .Q_N(ro_fa_cpl_1_qn[6]));
  sg13g2_dfrbp_1 u_ro_fa_cpl_1_div7 (.CLK(ro_fa_cpl_1_q[6]), .D(ro_fa_cpl_1_qn[7]), .RESET_B(rst_n_c), .Q(ro_fa_cpl_1_q[7]), .Q_N(ro_fa_cpl_1_qn[7]));

  // ---- scan chain, 3-bit counter and adder array
  wire a, b, c, a_n, b_n, c_n, bc, b_next, a_next;
  wire [11:0] cap_d, res;
  wire c_d, b_d, a_d;
  sg13g2_xor2_1 u_cnt_bx (.A(b), .B(c), .X(b_next));
  sg13g2_and2_1 u_cnt_bc (.A(b), .B(c), .X(bc));
  sg13g2_xor2_1 u_cnt_ax (.A(a), .B(bc), .X(a_next));
  sg13g2_mux2_1 u_mux_c (.A0(c_n), .A1(si_c), .S(se_c), .X(c_d));
  sg13g2_dfrbp_1 u_ff_c (.CLK(clk_c), .D(c_d), .RESET_B(rst_n_c), .Q(c), .Q_N(c_n));
  sg13g2_mux2_1 u_mux_b (.A0(b_next), .A1(c), .S(se_c), .X(b_d));
  sg13g2_dfrbp_1 u_ff_b (.CLK(clk_c), .D(b_d), .RESET_B(rst_n_c), .Q(b), .Q_N(b_n));
  sg13g2_mux2_1 u_mux_a (.A0(a_next), .A1(b), .S(se_c), .X(a_d));
  sg13g2_dfrbp_1 u_ff_a (.CLK(clk_c), .D(a_d), .RESET_B(rst_n_c), .Q(a), .Q_N(a_n));
  sg13g2_mux2_1 u_mux_cap0 (.A0(res[0]), .A1(a), .S(se_c), .X(cap_d[0]));
  sg13g2_dfrbp_1 u_ff_cap0 (.CLK(clk_c), .D(cap_d[0]), .RESET_B(rst_n_c), .Q(cap[0]), .Q_N());
  sg13g2_mux2_1 u_mux_cap1 (.A0(res[1]), .A1(cap[0]), .S(se_c), .X(cap_d[1]));
  sg13g2_dfrbp_1 u_ff_cap1 (.CLK(clk_c), .D(cap_d[1]), .RESET_B(rst_n_c), .Q(cap[1]), .Q_N());
  sg13g2_mux2_1 u_mux_cap2 (.A0(res[2]), .A1(cap[1]), .S(se_c), .X(cap_d[2]));
  sg13g2_dfrbp_1 u_ff_cap2 (.CLK(clk_c), .D(cap_d[2]), .RESET_B(rst_n_c), .Q(cap[2]), .Q_N());
  sg13g2_mux2_1 u_mux_cap3 (.A0(res[3]), .A1(cap[2]), .S(se_c), .X(cap_d[3]));
  sg13g2_dfrbp_1 u_ff_cap3 (.CLK(clk_c), .D(cap_d[3]), .RESET_B(rst_n_c), .Q(cap[3]), .Q_N());
  sg13g2_mux2_1 u_mux_cap4 (.A0(res[4]), .A1(cap[3]), .S(se_c), .X(cap_d[4]));
  sg13g2_dfrbp_1 u_ff_cap4 (.CLK(clk_c), .D(cap_d[4]), .RESET_B(rst_n_c), .Q(cap[4]), .Q_N());
  sg13g2_mux2_1 u_mux_cap5 (.A0(res[5]), .A1(cap[4]), .S(se_c), .X(cap_d[5]));
  sg13g2_dfrbp_1 u_ff_cap5 (.CLK(clk_c), .D(cap_d[5]), .RESET_B(rst_n_c), .Q(cap[5]), .Q_N());
  sg13g2_mux2_1 u_mux_cap6 (.A0(res[6]), .A1(cap[5]), .S(se_c), .X(cap_d[6]));
  sg13g2_dfrbp_1 u_ff_cap6 (.CLK(clk_c), .D(cap_d[6]), .RESET_B(rst_n_c), .Q(cap[6]), .Q_N());
  sg13g2_mux2_1 u_mux_cap7 (.A0(res[7]), .A1(cap[6]), .S(se_c), .X(cap_d[7]));
  sg13g2_dfrbp_1 u_ff_cap7 (.CLK(clk_c), .D(cap_d[7]), .RESET_B(rst_n_c), .Q(cap[7]), .Q_N());
  sg13g2_mux2_1 u_mux_cap8 (.A0(res[8]), .A1(cap[7]), .S(se_c), .X(cap_d[8]));
  sg13g2_dfrbp_1 u_ff_cap8 (.CLK(clk_c), .D(cap_d[8]), .RESET_B(rst_n_c), .Q(cap[8]), .Q_N());
  sg13g2_mux2_1 u_mux_cap9 (.A0(res[9]), .A1(cap[8]), .S(se_c), .X(cap_d[9]));
  sg13g2_dfrbp_1 u_ff_cap9 (.CLK(clk_c), .D(cap_d[9]), .RESET_B(rst_n_c), .Q(cap[9]), .Q_N());
  sg13g2_mux2_1 u_mux_cap10 (.A0(res[10]), .A1(cap[9]), .S(se_c), .X(cap_d[10]));
  sg13g2_dfrbp_1 u_ff_cap10 (.CLK(clk_c), .D(cap_d[10]), .RESET_B(rst_n_c), .Q(cap[10]), .Q_N());
  sg13g2_mux2_1 u_mux_cap11 (.A0(res[11]), .A1(cap[10]), .S(se_c), .X(cap_d[11]));
  sg13g2_dfrbp_1 u_ff_cap11 (.CLK(clk_c), .D(cap_d[11]), .RESET_B(rst_n_c), .Q(cap[11]), .Q_N());
  cc_fa_mirror_1 u_arr_fa_mirror_1_0 (.A(a), .B(b), .CI(c), .S(res[0]), .CO(res[1]));
  cc_fa_mirror_1 u_arr_fa_mirror_1_1 (.A(a), .B(b), .CI(c), .S(res[2]), .CO(res[3]));
  cc_fa_pt10r_1 u_arr_fa_pt10r_1_0 (.A(a), .B(b), .CI(c), .S(res[4]), .CO(res[5]));
  cc_fa_pt10r_1 u_arr_fa_pt10r_1_1 (.A(a), .B(b), .CI(c), .S(res[6]), .CO(res[7]));
  cc_fa_cpl_1 u_arr_fa_cpl_1_0 (.A(a), .B(b), .CI(c), .S(res[8]), .CO(res[9]));
  cc_fa_cpl_1 u_arr_fa_cpl_1_1 (.A(a), .B(b), .CI(c), .S(res[10]), .CO(res[11]));
endmodule

// cc_ro_fa_mirror_1_11: 11-stage ring oscillator through the carry path of cc_fa_mirror_1
// (written by flow/ring/gen_ring.py).
module cc_ro_fa_mirror_1_11 (input EN, output OUT);
  wire lo, hi;
  wire [10:0] co, n;
  cc_tielo u_lo (.L(lo));
  cc_tiehi u_hi (.H(hi));
  cc_fa_mirror_1 u_fa0 (.A(EN), .B(lo), .CI(n[10]), .CO(co[0]), .S());
  cc_inv_1 u_inv0 (.A(co[0]), .Y(n[0]));
  cc_fa_mirror_1 u_fa1 (.A(hi), .B(lo), .CI(n[0]), .CO(co[1]), .S());
  cc_inv_1 u_inv1 (.A(co[1]), .Y(n[1]));
  cc_fa_mirror_1 u_fa2 (.A(hi), .B(lo), .CI(n[1]), .CO(co[2]), .S());
  cc_inv_1 u_inv2 (.A(co[2]), .Y(n[2]));
  cc_fa_mirror_1 u_fa3 (.A(hi), .B(lo), .CI(n[2]), .CO(co[3]), .S());
  cc_inv_1 u_inv3 (.A(co[3]), .Y(n[3]));
  cc_fa_mirror_1 u_fa4 (.A(hi), .B(lo), .CI(n[3]), .CO(co[4]), .S());
  cc_inv_1 u_inv4 (.A(co[4]), .Y(n[4]));
  cc_fa_mirror_1 u_fa5 (.A(hi), .B(lo), .CI(n[4]), .CO(co[5]), .S());
  cc_inv_1 u_inv5 (.A(co[5]), .Y(n[5]));
  cc_fa_mirror_1 u_fa6 (.A(hi), .B(lo), .CI(n[5]), .CO(co[6]), .S());
  cc_inv_1 u_inv6 (.A(co[6]), .Y(n[6]));
  cc_fa_mirror_1 u_fa7 (.A(hi), .B(lo), .CI(n[6]), .CO(co[7]), .S());
  cc_inv_1 u_inv7 (.A(co[7]), .Y(n[7]));
  cc_fa_mirror_1 u_fa8 (.A(hi), .B(lo), .CI(n[7]), .CO(co[8]), .S());
  cc_inv_1 u_inv8 (.A(co[8]), .Y(n[8]));
  cc_fa_mirror_1 u_fa9 (.A(hi), .B(lo), .CI(n[8]), .CO(co[9]), .S());
  cc_inv_1 u_inv9 (.A(co[9]), .Y(n[9]));
  cc_fa_mirror_1 u_fa10 (.A(hi), .B(lo), .CI(n[9]), .CO(co[10]), .S());
  cc_inv_1 u_inv10 (.A(co[10]), .Y(n[10]));
  assign OUT = n[10];
endmodule

// cc_ro_fa_pt10r_1_11: 11-stage ring oscillator through the carry path of cc_fa_pt10r_1
// (written by flow/ring/gen_ring.py).
module cc_ro_fa_pt10r_1_11 (input EN, output OUT);
  wire lo, hi;
  wire [10:0] co, n;
  cc_tielo u_lo (.L(lo));
  cc_tiehi u_hi (.H(hi));
  cc_fa_pt10r_1 u_fa0 (.A(EN), .B(lo), .CI(n[10]), .CO(co[0]), .S());
  cc_inv_1 u_inv0 (.A(co[0]), .Y(n[0]));
  cc_fa_pt10r_1 u_fa1 (.A(hi), .B(lo), .CI(n[0]), .CO(co[1]), .S());
  cc_inv_1 u_inv1 (.A(co[1]), .Y(n[1]));
  cc_fa_pt10r_1 u_fa2 (.A(hi), .B(lo), .CI(n[1]), .CO(co[2]), .S());
  cc_inv_1 u_inv2 (.A(co[2]), .Y(n[2]));
  cc_fa_pt10r_1 u_fa3 (.A(hi), .B(lo), .CI(n[2]), .CO(co[3]), .S());
  cc_inv_1 u_inv3 (.A(co[3]), .Y(n[3]));
  cc_fa_pt10r_1 u_fa4 (.A(hi), .B(lo), .CI(n[3]), .CO(co[4]), .S());
  cc_inv_1 u_inv4 (.A(co[4]), .Y(n[4]));
  cc_fa_pt10r_1 u_fa5 (.A(hi), .B(lo), .CI(n[4]), .CO(co[5]), .S());
  cc_inv_1 u_inv5 (.A(co[5]), .Y(n[5]));
  cc_fa_pt10r_1 u_fa6 (.A(hi), .B(lo), .CI(n[5]), .CO(co[6]), .S());
  cc_inv_1 u_inv6 (.A(co[6]), .Y(n[6]));
  cc_fa_pt10r_1 u_fa7 (.A(hi), .B(lo), .CI(n[6]), .CO(co[7]), .S());
  cc_inv_1 u_inv7 (.A(co[7]), .Y(n[7]));
  cc_fa_pt10r_1 u_fa8 (.A(hi), .B(lo), .CI(n[7]), .CO(co[8]), .S());
  cc_inv_1 u_inv8 (.A(co[8]), .Y(n[8]));
  cc_fa_pt10r_1 u_fa9 (.A(hi), .B(lo), .CI(n[8]), .CO(co[9]), .S());
  cc_inv_1 u_inv9 (.A(co[9]), .Y(n[9]));
  cc_fa_pt10r_1 u_fa10 (.A(hi), .B(lo), .CI(n[9]), .CO(co[10]), .S());
  cc_inv_1 u_inv10 (.A(co[10]), .Y(n[10]));
  assign OUT = n[10];
endmodule

// cc_ro_fa_cpl_1_11: 11-stage ring oscillator through the carry path of cc_fa_cpl_1
// (written by flow/ring/gen_ring.py).
module cc_ro_fa_cpl_1_11 (input EN, output OUT);
  wire lo, hi;
  wire [10:0] co, n;
  cc_tielo u_lo (.L(lo));
  cc_tiehi u_hi (.H(hi));
  cc_fa_cpl_1 u_fa0 (.A(EN), .B(lo), .CI(n[10]), .CO(co[0]), .S());
  cc_inv_1 u_inv0 (.A(co[0]), .Y(n[0]));
  cc_fa_cpl_1 u_fa1 (.A(hi), .B(lo), .CI(n[0]), .CO(co[1]), .S());
  cc_inv_1 u_inv1 (.A(co[1]), .Y(n[1]));
  cc_fa_cpl_1 u_fa2 (.A(hi), .B(lo), .CI(n[1]), .CO(co[2]), .S());
  cc_inv_1 u_inv2 (.A(co[2]), .Y(n[2]));
  cc_fa_cpl_1 u_fa3 (.A(hi), .B(lo), .CI(n[2]), .CO(co[3]), .S());
  cc_inv_1 u_inv3 (.A(co[3]), .Y(n[3]));
  cc_fa_cpl_1 u_fa4 (.A(hi), .B(lo), .CI(n[3]), .CO(co[4]), .S());
  cc_inv_1 u_inv4 (.A(co[4]), .Y(n[4]));
  cc_fa_cpl_1 u_fa5 (.A(hi), .B(lo), .CI(n[4]), .CO(co[5]), .S());
  cc_inv_1 u_inv5 (.A(co[5]), .Y(n[5]));
  cc_fa_cpl_1 u_fa6 (.A(hi), .B(lo), .CI(n[5]), .CO(co[6]), .S());
  cc_inv_1 u_inv6 (.A(co[6]), .Y(n[6]));
  cc_fa_cpl_1 u_fa7 (.A(hi), .B(lo), .CI(n[6]), .CO(co[7]), .S());
  cc_inv_1 u_inv7 (.A(co[7]), .Y(n[7]));
  cc_fa_cpl_1 u_fa8 (.A(hi), .B(lo), .CI(n[7]), .CO(co[8]), .S());
  cc_inv_1 u_inv8 (.A(co[8]), .Y(n[8]));
  cc_fa_cpl_1 u_fa9 (.A(hi), .B(lo), .CI(n[8]), .CO(co[9]), .S());
  cc_inv_1 u_inv9 (.A(co[9]), .Y(n[9]));
  cc_fa_cpl_1 u_fa10 (.A(hi), .B(lo), .CI(n[9]), .CO(co[10]), .S());
  cc_inv_1 u_inv10 (.A(co[10]), .Y(n[10]));
  assign OUT = n[10];
endmodule
