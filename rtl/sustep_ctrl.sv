`timescale 1ns/1ps
// SUSTEP control logic, the top of the SystemVerilog (architecture, "Blocks": sustep_ctrl).
// Clock domains:
//   CKRD (CKR + 2 ns): read-out, loop filter, sequences       sustep_loop
//   ckv8 (DCO/8):      fine-code sigma-delta, FREF watchdog   sustep_sdm, sustep_dcowatch
//   FREF:              per-set-point gains, CKR watchdog      sustep_gains, sustep_watchdog
//   SCLK:              register port                          sustep_spi
// Each domain's reset is asserted by RESET_N and released on its own clock.
module sustep_ctrl (
    input  logic       fref,        // buffered reference (the TDC's fref_buf)
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic       ckr,         // retimed reference: a pin of the block; CKRD is the loop's clock
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic       ckrd,
    input  logic       ckv8,
    input  logic [5:0] th,
    input  logic       q0s,
    input  logic       q0bs,
    input  logic       q1s,
    input  logic [6:1] cnt,
    input  logic [5:0] n_pin,
    input  logic       standby,
    input  logic       reset_n,
    input  logic       sclk,
    input  logic       csn,
    input  logic       mosi,
    input  logic       bias_ok,
    output logic [4:0] band,
    output logic [7:0] fine,
    output logic       toff,
    output logic       lock,
    output logic       lol,
    output logic       miso,
    output logic [7:0] phe,
    output logic       closed
);
    logic rst_ckr, rst_v8, rst_ref;
    sustep_rstsync u_r1 (.clk(~ckrd), .rst_n_pin(reset_n), .rst_n(rst_ckr));
    sustep_rstsync u_r2 (.clk(ckv8),  .rst_n_pin(reset_n), .rst_n(rst_v8));
    sustep_rstsync u_r3 (.clk(fref),  .rst_n_pin(reset_n), .rst_n(rst_ref));

    logic        run, ff_en, wr_tog;
    logic [2:0]  qoff, st;
    logic        qvalid;
    logic [7:0]  alpha, rho;
    logic [3:0]  sp_valid;
    logic [5:0]  sp_n    [4];
    logic [4:0]  sp_band [4];
    logic [12:0] sp_cmid [4];
    logic [9:0]  sp_dk   [4];
    logic [3:0]  rs_valid, kept_v;
    logic [13:0] rs_w [4], kept_w [4];
    logic [2:0]  rs_q [4], kept_q [4];
    logic        tb_ready;
    logic [3:0]  tb_ok;
    logic [25:0] tb_p [4];
    logic [25:0] tb_i [4];
    logic [13:0] tb_ff [4];
    logic [13:0] tb_lo [4];
    logic        wd_fire, wv_fire, ckr_tog, lol_loop, nosp;
    logic [13:0] w;

    sustep_spi u_spi (
        .sclk(sclk), .csn(csn), .mosi(mosi), .rst_n(reset_n), .miso(miso),
        .st_lock(lock), .st_lol(lol), .st_nosp(nosp), .st_state(st), .st_qoff(qoff), .st_qvalid(qvalid),
        .kept_w(kept_w), .kept_q(kept_q), .kept_v(kept_v),
        .run(run), .ff_en(ff_en), .alpha(alpha), .rho(rho),
        .sp_valid(sp_valid), .sp_n(sp_n), .sp_band(sp_band), .sp_cmid(sp_cmid), .sp_dk(sp_dk),
        .rs_valid(rs_valid), .rs_w(rs_w), .rs_q(rs_q), .wr_tog(wr_tog));

    sustep_gains u_gains (
        .clk(fref), .rst_n(rst_ref), .wr_tog(wr_tog), .alpha(alpha), .rho(rho),
        .sp_valid(sp_valid), .sp_n(sp_n), .sp_cmid(sp_cmid), .sp_dk(sp_dk),
        .ready(tb_ready), .tb_ok(tb_ok), .tb_p(tb_p), .tb_i(tb_i), .tb_ff(tb_ff), .tb_lo(tb_lo));

    sustep_watchdog u_wd (.clk(fref), .rst_n(rst_ref), .ckr_tog(ckr_tog), .standby_pin(standby), .wd_fire(wd_fire));

    sustep_dcowatch u_wv (.clk(ckv8), .rst_n(rst_v8), .ckr_tog(ckr_tog), .standby_pin(standby), .wv_fire(wv_fire));

    sustep_loop u_loop (
        .ckrd(ckrd), .rst_n(rst_ckr), .standby_pin(standby),
        .th(th), .q0s(q0s), .q0bs(q0bs), .q1s(q1s), .cnt(cnt), .n_pin(n_pin), .bias_ok(bias_ok),
        .run(run), .ff_en(ff_en), .sp_n(sp_n), .sp_band(sp_band),
        .tb_ready(tb_ready), .tb_ok(tb_ok), .tb_p(tb_p), .tb_i(tb_i), .tb_ff(tb_ff), .tb_lo(tb_lo),
        .rs_valid(rs_valid), .rs_w(rs_w), .rs_q(rs_q), .wd_fire(wd_fire), .wv_fire(wv_fire),
        .band(band), .w(w), .toff(toff), .lock(lock), .lol(lol_loop), .nosp(nosp), .state(st),
        .phe_out(phe), .closed(closed), .ckr_tog(ckr_tog), .qoff(qoff), .qvalid(qvalid),
        .kept_w(kept_w), .kept_q(kept_q), .kept_v(kept_v));

    // LOL also while a watchdog fires, before the CKR domain (stopped) can take it.
    assign lol = lol_loop | wd_fire | wv_fire;

    sustep_sdm u_sdm (.clk(ckv8), .rst_n(rst_v8), .ckrd(ckrd), .w(w), .fine(fine));
endmodule
