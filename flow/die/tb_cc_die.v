// Gate-level testbench of the test die (written by flow/die/gen_die.py; do not edit).
// 1. scan: for every (a, b, c): shift it in (se = 1), one capture clock (se = 0), shift out and
//    compare every adder's S and CO and the counter's next state;
// 2. counter mode: se = 0 at a 5 ns clock; a, b, c (read at the adders' pins) must toggle with
//    periods 40, 20, 10 ns and run through all 8 states; the last capture is shifted out and checked;
// 3. rings: with en = 0 the ring rests (OUT high) and the pad holds; with en = 1 and the ring's
//    output forced to a 2 ns clock (zero-delay models cannot oscillate), the pad toggles every
//    2^8 input periods.
// The ring's last inverter, forced: its hierarchical name in the generated netlist, or with
// -DFLAT in the netlist OpenROAD writes (hierarchy flattened into escaped names).
`timescale 1ns/1ps
`ifdef FLAT
`define RING_FA_MIRROR_1_LAST dut.\u_ro_fa_mirror_1/u_inv10 .Y
`else
`define RING_FA_MIRROR_1_LAST dut.u_ro_fa_mirror_1.u_inv10.Y
`endif
`ifdef FLAT
`define RING_FA_PT10R_1_LAST dut.\u_ro_fa_pt10r_1/u_inv10 .Y
`else
`define RING_FA_PT10R_1_LAST dut.u_ro_fa_pt10r_1.u_inv10.Y
`endif
`ifdef FLAT
`define RING_FA_CPL_1_LAST dut.\u_ro_fa_cpl_1/u_inv10 .Y
`else
`define RING_FA_CPL_1_LAST dut.u_ro_fa_cpl_1.u_inv10.Y
`endif
module tb_cc_die;
  reg clk = 0, rst_n = 0, se = 0, si = 0;
  reg en_fa_mirror_1 = 0;
  reg en_fa_pt10r_1 = 0;
  reg en_fa_cpl_1 = 0;
  wire so, ro_fa_mirror_1, ro_fa_pt10r_1, ro_fa_cpl_1;
  cc_die dut (.clk(clk), .rst_n(rst_n), .se(se), .si(si), .en_fa_mirror_1(en_fa_mirror_1), .en_fa_pt10r_1(en_fa_pt10r_1), .en_fa_cpl_1(en_fa_cpl_1), .so(so), .ro_fa_mirror_1(ro_fa_mirror_1), .ro_fa_pt10r_1(ro_fa_pt10r_1), .ro_fa_cpl_1(ro_fa_cpl_1));
  integer errors = 0, v, i, k, n;
  reg [14:0] out;
  always #2.5 clk = ~clk;   // 5 ns clock

  // the chain in shift order: out[0] is the bit that left first (the last flop, cap[last])
  task shift(input [2:0] abc);
    begin
      se = 1;
      for (i = 0; i < 15; i = i + 1) begin
        // after the last shift, c holds the bit sent first: send a, b, c last (c first of them)
        si = (i == 12) ? abc[2] : (i == 13) ? abc[1] : (i == 14) ? abc[0] : 1'b0;
        out[i] = so;
        @(posedge clk); #1;
      end
    end
  endtask

  task check_capture(input [2:0] abc, input [2:0] next, input [255:0] what);
    reg s, co; reg [2:0] cnt;
    begin
      s = abc[2] ^ abc[1] ^ abc[0];
      co = (abc[2] & abc[1]) | (abc[0] & (abc[2] | abc[1]));
      for (k = 0; k < 6; k = k + 1) begin
        // cap[2k] = S, cap[2k+1] = CO; cap[j] leaves after (last - j) shifts
        if (out[11 - 2*k] !== s || out[11 - (2*k+1)] !== co) begin
          $display("TB FAIL %0s: a b c = %b: adder %0d S %b CO %b, expected %b %b", what, abc, k,
                   out[11 - 2*k], out[11 - (2*k+1)], s, co);
          errors = errors + 1;
        end
      end
      cnt = {out[12], out[13], out[14]};   // a, b, c
      if (cnt !== next) begin
        $display("TB FAIL %0s: counter after %b is %b, expected %b", what, abc, cnt, next);
        errors = errors + 1;
      end
    end
  endtask

  // counter-mode edge times, read at the first adder's pins
  real ta[0:31], tb_[0:31], tc[0:31];
  integer na = 0, nb = 0, nc = 0, counting = 0;
  wire pa = dut.u_arr_fa_mirror_1_0.A, pb = dut.u_arr_fa_mirror_1_0.B, pc = dut.u_arr_fa_mirror_1_0.CI;
  always @(pa) if (counting && na < 32) begin ta[na] = $realtime; na = na + 1; end
  always @(pb) if (counting && nb < 32) begin tb_[nb] = $realtime; nb = nb + 1; end
  always @(pc) if (counting && nc < 32) begin tc[nc] = $realtime; nc = nc + 1; end
  reg [7:0] seen;
  always @(posedge clk) if (counting) seen[{pa, pb, pc}] = 1'b1;

  task check_period(input [255:0] what, input integer n, input real t0, input real t1, input real want);
    begin
      if (n < 4 || (t1 - t0) != want / 2.0) begin
        $display("TB FAIL counter: %0s half period %0.3f ns (%0d edges), expected %0.3f", what, t1 - t0, n, want / 2.0);
        errors = errors + 1;
      end else $display("TB INFO counter: %0s period %0.1f ns over %0d edges", what, 2.0 * (t1 - t0), n);
    end
  endtask

  real t_first, t_last; integer edges;
  reg ring_clk = 0, forcing = 0;
  always #1 if (forcing) ring_clk = ~ring_clk;   // 2 ns period
  integer ro_fa_mirror_1_edges = 0; real ro_fa_mirror_1_t0 = 0, ro_fa_mirror_1_t1 = 0;
  always @(ro_fa_mirror_1) begin if (ro_fa_mirror_1_edges == 0) ro_fa_mirror_1_t0 = $realtime; ro_fa_mirror_1_t1 = $realtime; ro_fa_mirror_1_edges = ro_fa_mirror_1_edges + 1; end
  integer ro_fa_pt10r_1_edges = 0; real ro_fa_pt10r_1_t0 = 0, ro_fa_pt10r_1_t1 = 0;
  always @(ro_fa_pt10r_1) begin if (ro_fa_pt10r_1_edges == 0) ro_fa_pt10r_1_t0 = $realtime; ro_fa_pt10r_1_t1 = $realtime; ro_fa_pt10r_1_edges = ro_fa_pt10r_1_edges + 1; end
  integer ro_fa_cpl_1_edges = 0; real ro_fa_cpl_1_t0 = 0, ro_fa_cpl_1_t1 = 0;
  always @(ro_fa_cpl_1) begin if (ro_fa_cpl_1_edges == 0) ro_fa_cpl_1_t0 = $realtime; ro_fa_cpl_1_t1 = $realtime; ro_fa_cpl_1_edges = ro_fa_cpl_1_edges + 1; end

  initial begin
    #12 rst_n = 1; #3;
    @(posedge clk); #1;
    // 1. scan every vector
    for (v = 0; v < 8; v = v + 1) begin
      shift(v[2:0]);
      se = 0; @(posedge clk); #1;         // capture the adders, count once
      shift(3'b000);
      check_capture(v[2:0], v[2:0] + 3'd1, "scan");
    end
    $display("TB INFO scan: 8 vectors shifted in, captured and shifted out");
    // 2. counter mode
    shift(3'b000);
    se = 0; seen = 0; counting = 1;
    repeat (20) @(posedge clk);
    #1 counting = 0;
    check_period("a", na, ta[1], ta[2], 40.0);
    check_period("b", nb, tb_[1], tb_[2], 20.0);
    check_period("c", nc, tc[1], tc[2], 10.0);
    if (seen !== 8'hff) begin $display("TB FAIL counter: states seen %b", seen); errors = errors + 1; end
    n = {pa, pb, pc};
    @(posedge clk); #1;   // one more count+capture: capture holds the adders on state n
    shift(3'b000);
    check_capture(n[2:0], n[2:0] + 3'd1, "counter mode");
    // 3. rings
    // cc_fa_mirror_1: at rest
    en_fa_mirror_1 = 0; #20;
    if (dut.u_ro_fa_mirror_1_buf.A !== 1'b1) begin
      $display("TB FAIL ring fa_mirror_1: disabled ring output %b, expected 1", dut.u_ro_fa_mirror_1_buf.A); errors = errors + 1; end
    ro_fa_mirror_1_edges = 0; #200;
    if (ro_fa_mirror_1_edges != 0) begin $display("TB FAIL ring fa_mirror_1: pad moved while disabled"); errors = errors + 1; end
    // enabled, ring output forced to a 2 ns clock
    en_fa_mirror_1 = 1; forcing = 1; force `RING_FA_MIRROR_1_LAST = ring_clk;
    #(2048 + 1);
    en_fa_mirror_1 = 0; #1 forcing = 0; release `RING_FA_MIRROR_1_LAST; #20;
    if (ro_fa_mirror_1_edges < 3 || (ro_fa_mirror_1_t1 - ro_fa_mirror_1_t0) / (ro_fa_mirror_1_edges - 1) != 256.0) begin
      $display("TB FAIL ring fa_mirror_1: %0d pad edges, %0.1f ns apart, expected 256 ns", ro_fa_mirror_1_edges,
               (ro_fa_mirror_1_t1 - ro_fa_mirror_1_t0) / (ro_fa_mirror_1_edges > 1 ? ro_fa_mirror_1_edges - 1 : 1)); errors = errors + 1;
    end else $display("TB INFO ring fa_mirror_1: pad toggles every %0.1f ns (input 2 ns period: / 2^8)",
                      (ro_fa_mirror_1_t1 - ro_fa_mirror_1_t0) / (ro_fa_mirror_1_edges - 1));
    // cc_fa_pt10r_1: at rest
    en_fa_pt10r_1 = 0; #20;
    if (dut.u_ro_fa_pt10r_1_buf.A !== 1'b1) begin
      $display("TB FAIL ring fa_pt10r_1: disabled ring output %b, expected 1", dut.u_ro_fa_pt10r_1_buf.A); errors = errors + 1; end
    ro_fa_pt10r_1_edges = 0; #200;
    if (ro_fa_pt10r_1_edges != 0) begin $display("TB FAIL ring fa_pt10r_1: pad moved while disabled"); errors = errors + 1; end
    // enabled, ring output forced to a 2 ns clock
    en_fa_pt10r_1 = 1; forcing = 1; force `RING_FA_PT10R_1_LAST = ring_clk;
    #(2048 + 1);
    en_fa_pt10r_1 = 0; #1 forcing = 0; release `RING_FA_PT10R_1_LAST; #20;
    if (ro_fa_pt10r_1_edges < 3 || (ro_fa_pt10r_1_t1 - ro_fa_pt10r_1_t0) / (ro_fa_pt10r_1_edges - 1) != 256.0) begin
      $display("TB FAIL ring fa_pt10r_1: %0d pad edges, %0.1f ns apart, expected 256 ns", ro_fa_pt10r_1_edges,
               (ro_fa_pt10r_1_t1 - ro_fa_pt10r_1_t0) / (ro_fa_pt10r_1_edges > 1 ? ro_fa_pt10r_1_edges - 1 : 1)); errors = errors + 1;
    end else $display("TB INFO ring fa_pt10r_1: pad toggles every %0.1f ns (input 2 ns period: / 2^8)",
                      (ro_fa_pt10r_1_t1 - ro_fa_pt10r_1_t0) / (ro_fa_pt10r_1_edges - 1));
    // cc_fa_cpl_1: at rest
    en_fa_cpl_1 = 0; #20;
    if (dut.u_ro_fa_cpl_1_buf.A !== 1'b1) begin
      $display("TB FAIL ring fa_cpl_1: disabled ring output %b, expected 1", dut.u_ro_fa_cpl_1_buf.A); errors = errors + 1; end
    ro_fa_cpl_1_edges = 0; #200;
    if (ro_fa_cpl_1_edges != 0) begin $display("TB FAIL ring fa_cpl_1: pad moved while disabled"); errors = errors + 1; end
    // enabled, ring output forced to a 2 ns clock
    en_fa_cpl_1 = 1; forcing = 1; force `RING_FA_CPL_1_LAST = ring_clk;
    #(2048 + 1);
    en_fa_cpl_1 = 0; #1 forcing = 0; release `RING_FA_CPL_1_LAST; #20;
    if (ro_fa_cpl_1_edges < 3 || (ro_fa_cpl_1_t1 - ro_fa_cpl_1_t0) / (ro_fa_cpl_1_edges - 1) != 256.0) begin
      $display("TB FAIL ring fa_cpl_1: %0d pad edges, %0.1f ns apart, expected 256 ns", ro_fa_cpl_1_edges,
               (ro_fa_cpl_1_t1 - ro_fa_cpl_1_t0) / (ro_fa_cpl_1_edges > 1 ? ro_fa_cpl_1_edges - 1 : 1)); errors = errors + 1;
    end else $display("TB INFO ring fa_cpl_1: pad toggles every %0.1f ns (input 2 ns period: / 2^8)",
                      (ro_fa_cpl_1_t1 - ro_fa_cpl_1_t0) / (ro_fa_cpl_1_edges - 1));
    if (errors == 0) $display("TB PASS scan 8 vectors, counter 40/20/10 ns, rings / 2^%0d", 8);
    else $display("TB FAIL %0d errors", errors);
    $finish;
  end
endmodule
