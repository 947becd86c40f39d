`timescale 1ns/1ps
// Equivalence bench of the gain table: rtl/sustep_gains.sv (three quotient bits a FREF period) against
// gains_radix2_reference.sv (the former unit, one bit a period), run side by side on the same register writes.
//
//   make -C benches/logic/gains          (iverilog -g2012, vvp; the run folder is build/logic_gains/)
//
// Fixed seed and a fixed count of write sequences (CASES). After each sequence both units must come back to
// ready, and every entry of both tables (ok, P, I, FF, LO of all four set points, the unprogrammed ones' kept
// entries included) must be equal. Each entry of a programmed set point is also checked against the header's
// integer arithmetic (model() below, 64-bit). On both units, every cycle: no entry changes while ready is high,
// nor before the fifth FREF edge after ready fell. The bench prints the FREF edges from wr_tog's toggle to ready
// (one, four and no programmed set points), how often the corners were met, and `mismatches = 0` when all held.
//
// Write sequences (the kind drawn at random for each one):
//   0  every field over its whole register range, sp_valid at random
//   1  near the working point: N 18..32, C_mid = 64 N +/- 400, dC 1..300
//   2  C_mid within a few counts of Q's saturation (C_mid = N sqrt(3072 dC))
//   3  corner values of every field (0, 1, the ends of the range, C_mid = 64 N, dC = 2 C_mid ...)
//   4  as 1 with all four set points programmed; 5  as 0 with all four
//   6  a second write (other operands, same sp_valid) at a random edge while the first is still being computed
//   7  RESET_N pulsed at a random edge during the computation
//   8  each set point searched (model(), bisection on C_mid) for Q2 within 8188..8195, where FF meets its clamps
module gains_tb;
    localparam int CASES = 6000;
    localparam int MAX_EDGES = 600;             // edges allowed from a write to ready, either unit

    logic clk = 1'b0, rst_n = 1'b0, wr_tog = 1'b0;
    always #5 clk = ~clk;                       // FREF, 100 MHz

    logic [7:0]  alpha, rho;
    logic [3:0]  sp_valid;
    logic [5:0]  sp_n    [4];
    logic [12:0] sp_cmid [4];
    logic [9:0]  sp_dk   [4];

    logic        r_ready, d_ready;
    logic [3:0]  r_ok, d_ok;
    logic [25:0] r_p [4], d_p [4], r_i [4], d_i [4];
    logic [13:0] r_ff [4], d_ff [4], r_lo [4], d_lo [4];

    gains_radix2_reference u_ref (.clk(clk), .rst_n(rst_n), .wr_tog(wr_tog), .alpha(alpha), .rho(rho),
        .sp_valid(sp_valid), .sp_n(sp_n), .sp_cmid(sp_cmid), .sp_dk(sp_dk),
        .ready(r_ready), .tb_ok(r_ok), .tb_p(r_p), .tb_i(r_i), .tb_ff(r_ff), .tb_lo(r_lo));
    sustep_gains u_dut (.clk(clk), .rst_n(rst_n), .wr_tog(wr_tog), .alpha(alpha), .rho(rho),
        .sp_valid(sp_valid), .sp_n(sp_n), .sp_cmid(sp_cmid), .sp_dk(sp_dk),
        .ready(d_ready), .tb_ok(d_ok), .tb_p(d_p), .tb_i(d_i), .tb_ff(d_ff), .tb_lo(d_lo));

    // ---- the tables as one word each, and the timing contract on every FREF edge
    logic [323:0] r_tab, d_tab;
    assign r_tab = {r_ok, r_p[0], r_p[1], r_p[2], r_p[3], r_i[0], r_i[1], r_i[2], r_i[3],
                    r_ff[0], r_ff[1], r_ff[2], r_ff[3], r_lo[0], r_lo[1], r_lo[2], r_lo[3]};
    assign d_tab = {d_ok, d_p[0], d_p[1], d_p[2], d_p[3], d_i[0], d_i[1], d_i[2], d_i[3],
                    d_ff[0], d_ff[1], d_ff[2], d_ff[3], d_lo[0], d_lo[1], d_lo[2], d_lo[3]};

    int unsigned edge_n = 0;
    int          contract_fail [2] = '{0, 0};
    task automatic watch(input int u, input logic rdy_before, input logic rdy_after,
                         input logic [323:0] tab_before, input logic [323:0] tab_after, inout int unsigned fell);
        if (rdy_before && !rdy_after) fell = edge_n;
        if (tab_before != tab_after && rst_n) begin
            if (rdy_before || edge_n < fell + 5) begin
                contract_fail[u]++;
                if (contract_fail[u] <= 5)
                    $display("FAIL contract: %s rewrote an entry at edge %0d (ready before %b, fell at %0d)",
                             u ? "sustep_gains" : "reference", edge_n, rdy_before, fell);
            end
        end
    endtask
    int unsigned r_fell = 0, d_fell = 0;
    always @(posedge clk) begin
        logic rb, db;
        logic [323:0] rt, dt;
        rb = r_ready; db = d_ready; rt = r_tab; dt = d_tab;
        edge_n++;
        #1;
        watch(0, rb, r_ready, rt, r_tab, r_fell);
        watch(1, db, d_ready, dt, d_tab, d_fell);
    end

    // ---- the header's arithmetic, in 64 bits
    task automatic model(input int s, output logic ok, output logic [25:0] p, output logic [25:0] i,
                         output logic [13:0] ff, output logic [13:0] lo, output logic sat1, output logic sat2,
                         output longint q1, output longint q2);
        longint cm, dk, nn, num1, den1, dev, num2, den2;
        cm = sp_cmid[s]; dk = sp_dk[s]; nn = sp_n[s];
        num1 = ((4 * cm * cm - dk * dk) & ((64'd1 << 33) - 1)) << 8;
        den1 = (12 * nn * nn * dk) & ((64'd1 << 24) - 1);
        sat1 = den1 == 0 || (num1 >> 18) >= den1;
        q1   = sat1 ? 262143 : num1 / den1;
        dev  = (cm >= 64 * nn) ? cm - 64 * nn : 64 * nn - cm;
        num2 = 3 * q1 * nn * dev + cm;
        den2 = 2 * cm;
        sat2 = den2 == 0 || (num2 >> 18) >= den2;
        q2   = sat2 ? 262143 : num2 / den2;
        ok   = !(dk == 0 || nn < 18 || nn > 32 || cm == 0);
        p    = 26'(q1 * alpha);
        i    = 26'(q1 * rho);
        lo   = ((q1 >> 3) > 16383) ? 14'd16383 : 14'(q1 >> 3);
        if (cm > 64 * nn) ff = (q2 >= 8192) ? 14'd0 : 14'(8192 - q2);
        else              ff = (q2 >= 8191) ? 14'd16383 : 14'(8192 + q2);
    endtask

    // ---- random register contents
    integer seed = 32'd20240611;
    function automatic int rnd(input int lo, input int hi);     // uniform in lo..hi
        rnd = lo + int'({$random(seed)} % (hi - lo + 1));
    endfunction

    task automatic draw_sp(input int kind, input int s);
        int n, c, d, k;
        logic ok, sat1, sat2;
        logic [25:0] p, i;
        logic [13:0] ff, lo;
        longint q1, q2;
        if (kind == 8) begin
            // FF at or next to either clamp: for N and dC drawn at random, C_mid is bisected (above 64 N, or
            // below 32 N, where Q2 grows with C_mid) to the first Q2 of 8191 or more, then the 13 values of C_mid
            // round it are tried; up to 20 draws of N and dC
            for (int t = 0; t < 20; t++) begin
                int lo_c, hi_c, mid;
                n = rnd(18, 32); d = rnd(1, 1023);
                sp_n[s] = 6'(n); sp_dk[s] = 10'(d);
                if (rnd(0, 1) == 1) begin lo_c = 64 * n + 1; hi_c = 8191; end
                else                begin lo_c = 1;          hi_c = 32 * n; end
                while (lo_c < hi_c) begin
                    mid = (lo_c + hi_c) / 2;
                    sp_cmid[s] = 13'(mid);
                    model(s, ok, p, i, ff, lo, sat1, sat2, q1, q2);
                    if (q2 < 8191) lo_c = mid + 1; else hi_c = mid;
                end
                for (c = lo_c - 6; c <= lo_c + 6; c++) if (c >= 1 && c <= 8191) begin
                    sp_cmid[s] = 13'(c);
                    model(s, ok, p, i, ff, lo, sat1, sat2, q1, q2);
                    if (q2 >= 8188 && q2 <= 8195) return;
                end
            end
            return;
        end
        unique case (kind)
            0, 5: begin
                sp_n[s] = 6'(rnd(0, 63)); sp_cmid[s] = 13'(rnd(0, 8191)); sp_dk[s] = 10'(rnd(0, 1023));
            end
            1, 4: begin
                n = rnd(18, 32); sp_n[s] = 6'(n);
                c = 64 * n + rnd(-400, 400); sp_cmid[s] = 13'(c);
                sp_dk[s] = 10'(rnd(1, 300));
            end
            2: begin
                n = rnd(18, 32); d = rnd(1, 1023);
                c = int'($sqrt(3072.0 * d)) * n + rnd(-3, 3);
                if (c > 8191) begin d = rnd(1, 40); c = int'($sqrt(3072.0 * d) * n) + rnd(-3, 3); end
                if (c > 8191) c = 8191;
                sp_n[s] = 6'(n); sp_dk[s] = 10'(d); sp_cmid[s] = 13'(c);
            end
            default: begin
                k = rnd(0, 7);
                n = (k == 0) ? 0 : (k == 1) ? 1 : (k == 2) ? 17 : (k == 3) ? 18 : (k == 4) ? 32 : (k == 5) ? 33
                  : (k == 6) ? 62 : 63;
                k = rnd(0, 7);
                c = (k == 0) ? 0 : (k == 1) ? 1 : (k == 2) ? 2 : (k == 3) ? 64 * n - 1 : (k == 4) ? 64 * n
                  : (k == 5) ? 64 * n + 1 : (k == 6) ? 8190 : 8191;
                if (c < 0) c = 0;
                k = rnd(0, 9);
                d = (k == 0) ? 0 : (k == 1) ? 1 : (k == 2) ? 2 : (k == 3) ? 511 : (k == 4) ? 512 : (k == 5) ? 1022
                  : (k == 6) ? 1023 : 2 * c + (k - 8);          // 2C_mid - 1, 2C_mid, 2C_mid + 1: 4C^2 - dC^2 at 0
                if (d < 0) d = 0;
                if (d > 1023) d = 1023;
                sp_n[s] = 6'(n); sp_cmid[s] = 13'(c); sp_dk[s] = 10'(d);
            end
        endcase
    endtask

    task automatic draw(input int kind);
        int k;
        if (kind == 3) begin
            k = rnd(0, 3); alpha = (k == 0) ? 8'd0 : (k == 1) ? 8'd1 : (k == 2) ? 8'd255 : 8'(rnd(0, 255));
            k = rnd(0, 3); rho   = (k == 0) ? 8'd0 : (k == 1) ? 8'd1 : (k == 2) ? 8'd255 : 8'(rnd(0, 255));
        end else begin
            alpha = 8'(rnd(0, 255)); rho = 8'(rnd(0, 255));
        end
        sp_valid = (kind == 4 || kind == 5) ? 4'hf : 4'(rnd(0, 15));
        for (int s = 0; s < 4; s++) draw_sp(kind == 6 || kind == 7 ? rnd(0, 3) : kind, s);
    endtask

    // A write: the registers change and wr_tog toggles at a random point of a FREF period, as the SPI does.
    task automatic write_regs(input int kind, input logic keep_valid);
        logic [3:0] v;
        v = sp_valid;
        #(0.3 + 9.4 * real'(rnd(0, 1000)) / 1000.0);
        draw(kind);
        if (keep_valid) sp_valid = v;
        wr_tog = ~wr_tog;
    endtask

    // ---- the cases
    int mismatches = 0, model_fail = 0, timeouts = 0;
    int n_edges_min [3] = '{9999, 9999, 9999}, n_edges_max [3] = '{0, 0, 0};   // dut: one, four, none programmed
    int r_edges_min [3] = '{9999, 9999, 9999}, r_edges_max [3] = '{0, 0, 0};   // reference
    int cov_all = 0, cov_ffin = 0, cov_border = 0, cov_ok = 0, cov_sat1 = 0, cov_sat2 = 0, cov_ff0 = 0, cov_ffmax = 0, cov_lomax = 0, cov_neg1 = 0;
    int cov_kind [9] = '{0, 0, 0, 0, 0, 0, 0, 0, 0};

    initial begin
        int kind, e, r_at, d_at, cls, nv;
        logic ok, sat1, sat2;
        logic [25:0] p, i;
        logic [13:0] ff, lo;
        longint q1, q2;
        alpha = 8'd36; rho = 8'd23; sp_valid = '0;
        for (int s = 0; s < 4; s++) begin sp_n[s] = '0; sp_cmid[s] = '0; sp_dk[s] = '0; end
        #12 rst_n = 1'b1;
        repeat (40) @(posedge clk);
        for (int c = 0; c < CASES; c++) begin
            kind = rnd(0, 8);
            cov_kind[kind]++;
            @(posedge clk);
            write_regs(kind, 1'b0);
            e = 0;
            if (kind == 6) begin
                // a second write while the first is computed: same set points programmed, other operands
                repeat (rnd(1, 160)) begin @(posedge clk); e++; end
                write_regs(kind, 1'b1);
                e = 0;
            end else if (kind == 7) begin
                repeat (rnd(1, 160)) begin @(posedge clk); e++; end
                #(2.0 + 6.0 * real'(rnd(0, 1000)) / 1000.0);
                rst_n = 1'b0;
                @(negedge clk); @(negedge clk);
                rst_n = 1'b1;
                e = 0;
            end
            // Both units see the write within three edges and then need more than four to finish.
            r_at = 0; d_at = 0;
            while ((r_at == 0 || d_at == 0) && e < MAX_EDGES) begin
                @(posedge clk); #2; e++;
                if (e == 4 && kind != 7 && (r_ready || d_ready)) begin
                    $display("FAIL case %0d: ready still high four edges after the write (ref %b, dut %b)",
                             c, r_ready, d_ready);
                    mismatches++;
                end
                if (e > 4 && r_ready && r_at == 0) r_at = e;
                if (e > 4 && d_ready && d_at == 0) d_at = e;
            end
            if (r_at == 0 || d_at == 0) begin
                timeouts++;
                $display("FAIL case %0d (kind %0d): not ready after %0d edges (ref %0d, dut %0d)", c, kind, e, r_at, d_at);
                continue;
            end
            // edges from the toggle to ready, for the plain writes
            nv = $countones(sp_valid);
            cls = (nv == 1) ? 0 : (nv == 4) ? 1 : (nv == 0) ? 2 : -1;
            if (cls >= 0 && kind <= 5) begin
                if (d_at < n_edges_min[cls]) n_edges_min[cls] = d_at;
                if (d_at > n_edges_max[cls]) n_edges_max[cls] = d_at;
                if (r_at < r_edges_min[cls]) r_edges_min[cls] = r_at;
                if (r_at > r_edges_max[cls]) r_edges_max[cls] = r_at;
            end
            if (r_tab !== d_tab) begin
                mismatches++;
                if (mismatches <= 10) begin
                    $display("FAIL case %0d (kind %0d): tables differ; alpha %0d rho %0d valid %b", c, kind, alpha, rho, sp_valid);
                    for (int s = 0; s < 4; s++)
                        $display("  sp%0d N %0d C %0d dC %0d | ref ok %b P %0d I %0d FF %0d LO %0d | dut ok %b P %0d I %0d FF %0d LO %0d",
                                 s, sp_n[s], sp_cmid[s], sp_dk[s], r_ok[s], r_p[s], r_i[s], r_ff[s], r_lo[s],
                                 d_ok[s], d_p[s], d_i[s], d_ff[s], d_lo[s]);
                end
            end
            for (int s = 0; s < 4; s++) if (sp_valid[s]) begin
                model(s, ok, p, i, ff, lo, sat1, sat2, q1, q2);
                if ({ok, p, i, ff, lo} !== {r_ok[s], r_p[s], r_i[s], r_ff[s], r_lo[s]}) begin
                    model_fail++;
                    if (model_fail <= 5)
                        $display("FAIL case %0d sp%0d: the reference differs from the header's arithmetic (N %0d C %0d dC %0d)",
                                 c, s, sp_n[s], sp_cmid[s], sp_dk[s]);
                end
                cov_all++; cov_ok += ok; cov_sat1 += sat1; cov_sat2 += sat2;
                cov_ffin += (ff != 0 && ff != 16383); cov_border += (q2 >= 8188 && q2 <= 8195);
                cov_ff0 += (ff == 0); cov_ffmax += (ff == 16383); cov_lomax += (lo == 16383);
                cov_neg1 += (4 * longint'(sp_cmid[s]) * sp_cmid[s] < longint'(sp_dk[s]) * sp_dk[s]);
            end
        end
        $display("cases = %0d (kinds 0..8: %0d %0d %0d %0d %0d %0d %0d %0d %0d), seed 20240611",
                 CASES, cov_kind[0], cov_kind[1], cov_kind[2], cov_kind[3], cov_kind[4], cov_kind[5], cov_kind[6], cov_kind[7],
                 cov_kind[8]);
        $display("programmed entries checked: %0d (%0d ok), Q saturated %0d, Q2 saturated %0d, FF at 0 %0d, FF at 16383 %0d, FF inside %0d, Q2 in 8188..8195 %0d, LO at 16383 %0d, 4C^2 < dC^2 %0d",
                 cov_all, cov_ok, cov_sat1, cov_sat2, cov_ff0, cov_ffmax, cov_ffin, cov_border, cov_lomax, cov_neg1);
        $display("edges from wr_tog to ready, sustep_gains: one set point %0d..%0d, four %0d..%0d, none %0d..%0d",
                 n_edges_min[0], n_edges_max[0], n_edges_min[1], n_edges_max[1], n_edges_min[2], n_edges_max[2]);
        $display("edges from wr_tog to ready, reference:    one set point %0d..%0d, four %0d..%0d, none %0d..%0d",
                 r_edges_min[0], r_edges_max[0], r_edges_min[1], r_edges_max[1], r_edges_min[2], r_edges_max[2]);
        $display("contract failures: reference %0d, sustep_gains %0d", contract_fail[0], contract_fail[1]);
        $display("model_failures = %0d", model_fail);
        $display("timeouts = %0d", timeouts);
        $display("mismatches = %0d", mismatches + timeouts + contract_fail[1] + model_fail);
        $finish;
    end
endmodule
