`timescale 1ns/1fs
// SUSTEP logic bench: sustep_ctrl against an event model of the analog blocks (docs/blocks.md).
//   DCO: period linear in band and fine code, T = T0 - KB*band - KF*fine (plus a drift), so frequency is not.
//   Counter: q[6:0] counts rising DCO edges; q0b is q0's master latch; the TDC sees q0 and q0b dq6 sixths of
//   the DCO period after the DCO's edge, q1 20 ps later than q0.
//   TDC: th(k) = ph(k) > ph(k+3) at FREF's rise, valid 1 ns later; retimer: CKR at the first q0 rise after
//   FREF (plus DR), CKRD = CKR + 2 ns; cnt = q[6:1] at CKR's q0 rise; ckv8 = q2.
//
// Plan (review R27). One main sequence (power-up, lock, every case of review R22 to R25 and case 4) is run for
// each q0 delay dq6 = 0, 0.5, 1.0, 1.5 sixths and each FREF phase fph6 = 0, 0.5, 1.0, 1.5 sixths at the wake
// (16 runs, each from RESET_N). Then each of five sequences is run three times with RESET_N pulled at a random
// point of it (fixed seeds), and the logic must come back to its reset state and lock again after it is
// programmed. Four acquisition runs (the DCO 1% and 0.5% slow and fast of the table its set points were
// programmed from) check that LEARN's feed-forward correction closes the loop without a slip. Every check
// states its precondition (LOCK high before a clear, LOCK low before a relock) inside the check; LOL is
// watched throughout (its rises are counted by a monitor); every check prints one line, "pass ..." or
// "FAIL ...". The last lines give checks_expected (from this plan, not from the run) and
// failures; benches/logic.py counts the lines and fails when fewer checks ran than expected.
// A warm-start run reads the kept word and QOFF of a lock, restores them after a reset and must close without
// LEARN; a table written after the restore must cancel it.
// Reset (review R38): the first run powers up with STANDBY and CSN high from time 0 and RESET_N pulsed; from
// RESET_N's fall to the first lock (the first register frames, the first wake) every output is compared with X
// at each of its changes and every 0.5 ns. Its first frame writes a value other than the reset value (R42).
// STANDBY pulses (review R41): 5 to 60 ns long, each at ten FREF phases, while locked at N = 32: LOL low
// throughout and LOCK again after each.
module sustep_tb;
    // ---- DCO law, fitted to the first-cut tuning plan: about 1.2 MHz a fine code at 3.2 GHz
    real T0  = 0.8500;      // ns, band 0 fine 0
    real KB  = 0.02000;     // ns a band code
    real KF  = 0.000120;    // ns a fine code
    real DR  = 0.060;       // ns, q0 rise to CKR
    real dq6 = 0.0;         // q0 as the TDC sees it, after the DCO's rising edge, in sixths of the period
    real drift = 0.0;       // ns added to the period (temperature)
    real ffe_drift = 0.0;   // drift applied once the set points are programmed: a feed-forward error
    real fscale = 1.0;      // the DCO's frequency against its law (the set points' table): 0.99 is 1% slow
    real acq_scale = 1.0;   // fscale applied once the set points are programmed (the acquisition cases)
    bit  dco_run = 1;       // the ring runs (while the tails are on)
    bit  ckr_run = 1;       // the retimer gives CKR
    int  fref_skip = 0;     // FREF pulses to leave out
    real fref_shift = 0.0;  // one-time delay of FREF's next rise (a reference phase step)

    // Plan: checks in one main run and in one reset run (count the check() calls below).
    localparam int DQ_N = 4, FPH_N = 4, SEQ_N = 5, RST_PER_SEQ = 3, FFE_N = 4, ACQ_N = 4, SBP_N = 12, SBPH_N = 10;
    localparam int CHECKS_MAIN = 36, CHECKS_RESET = 2, CHECKS_FFE = 1, CHECKS_ACQ = 5, CHECKS_WARM = 4;
    localparam int OUTS_N = 8;              // sustep_ctrl's outputs, each checked for X after the first reset
    localparam int CHECKS_EXPECTED = DQ_N * FPH_N * CHECKS_MAIN + FFE_N * CHECKS_FFE
                                     + ACQ_N * CHECKS_ACQ + SEQ_N * RST_PER_SEQ * CHECKS_RESET + CHECKS_WARM
                                     + OUTS_N + SBP_N;
    localparam int CASE4_EXPECTED = DQ_N * FPH_N * 3;      // the main run's checks named "case 4" 

    logic fref = 0, standby = 1, reset_n = 1, sclk = 0, csn = 1, mosi = 0;
    logic [5:0] n_pin = 6'd32;
    logic bias_ok = 0;
    logic [4:0] band;
    logic [7:0] fine;
    logic toff, lock, lol, miso, closed;
    logic [7:0] phe;

    logic dco = 0;
    logic [6:0] q = 0;          // counter, rising edges
    logic q0m = 0;              // master latch of stage 0
    logic q0_t = 0, q0b_t = 0, q1_t = 0;    // as the TDC sees them
    logic [5:0] th = 0;
    logic q0s = 0, q0bs = 0, q1s = 0;
    logic [6:1] cnt = 0;
    logic ckr = 0, ckrd = 0, ckv8 = 0;
    real  t_rise = 0, period = 1.0;
    int   failures = 0, checks_run = 0;
    bit   quiet = 0;            // sequences run only to be cut by a reset: their checks are not part of the plan
    string run_tag = "";

    sustep_ctrl dut (.fref(fref), .ckr(ckr), .ckrd(ckrd), .ckv8(ckv8), .th(th), .q0s(q0s), .q0bs(q0bs),
                     .q1s(q1s), .cnt(cnt), .n_pin(n_pin), .standby(standby), .reset_n(reset_n), .sclk(sclk),
                     .csn(csn), .mosi(mosi), .bias_ok(bias_ok), .band(band), .fine(fine), .toff(toff),
                     .lock(lock), .lol(lol), .miso(miso), .phe(phe), .closed(closed));

    // Tails: ten = !(standby & toff); the ring runs while ten is high and it is not stopped by a case.
    wire ten = !(standby && toff);
    always @(ten) begin
        if (ten) #40 bias_ok = 1; else bias_ok = 0;
    end

    function automatic real per(input logic [4:0] b, input logic [7:0] f);
        return (T0 - KB * b - KF * f + drift) / fscale;
    endfunction
    // the period at a fractional fine code (a feed-forward word / 64)
    function automatic real per_r(input int b, input real f);
        return (T0 - KB * b - KF * f + drift) / fscale;
    endfunction

    // ---- DCO and counter
    initial forever begin
        if (ten && dco_run) begin
            period = per(band, fine);
            #(period / 2) dco = 1;
            t_rise = $realtime;
            q = q + 7'd1;
            #(period / 2) dco = 0;
        end else wait (ten && dco_run);
    end
    always @(negedge dco) q0m <= ~q[0];
    always @(q[0]) q0_t  <= #(dq6 * period / 6.0) q[0];
    always @(q0m)  q0b_t <= #(dq6 * period / 6.0) q0m;
    always @(q[1]) q1_t  <= #(dq6 * period / 6.0 + 0.02) q[1];
    always @(q[2]) ckv8  <= #(0.05) q[2];

    // ---- FREF, 100 MHz, with pulses left out and one-time phase steps on demand (a shift set while FREF is
    // high delays its next rise)
    real sh;
    initial begin
        #3;
        forever begin
            if (fref_skip > 0) begin fref_skip--; #10.0; end
            else begin sh = fref_shift; fref_shift = 0.0; #(5.0 + sh) fref = 1; #(5.0) fref = 0; end
        end
    end

    // ---- TDC at FREF's rise
    real frac;
    int  k;
    logic [5:0] t;
    always @(posedge fref) begin
        frac = ($realtime - t_rise) / period;
        if (frac >= 1.0) frac = frac - 1.0;
        if (frac < 0.0) frac = 0.0;
        k = $floor(6.0 * frac);
        if (k > 5) k = 5;
        for (int i = 0; i < 6; i++) t[i] = (((k - i + 6) % 6) <= 2);
        th   <= #1 t;
        q0s  <= #1 q0_t;
        q0bs <= #1 q0b_t;
        q1s  <= #1 q1_t;
    end

    // ---- retimer and count register
    always @(posedge q[0]) begin
        if (bias_ok && ckr_run && fref !== ckr) begin
            if (fref) begin
                ckr  <= #(DR) 1'b1;
                cnt  <= #(DR + 1.0) q[6:1];
                ckrd <= #(DR + 2.0) 1'b1;
            end else begin
                ckr  <= #(DR) 1'b0;
                ckrd <= #(DR + 2.0) 1'b0;
            end
        end
    end

    // ---- fine-code monitor (review R21): the code the DCO takes each cycle, averaged over each stretch in which
    // the sigma-delta's codes come from one word, against that word / 64. rtl/sustep_sdm.sv loads the word at a
    // rise of ckv8; the codes of the new word are shown from the fall one and a half ckv8 periods later.
    real fsum = 0.0, ferr_h = 0.0, halves_sum = 0.0;
    int  fcnt = 0, fwin = 0;
    bit  fmon = 0, f_pend1 = 0, f_pend2 = 0;
    logic [13:0] w_load = 0, w_shown = 0;
    always @(posedge dco) if (fmon) begin fsum += fine; fcnt++; end
    always @(posedge ckv8) begin
        f_pend2 = f_pend1; f_pend1 = 0;
        if (dut.u_sdm.s2 && !dut.u_sdm.s1) begin f_pend1 = 1; w_load = dut.w; end   // the sigma-delta loads
    end
    always @(negedge ckv8) if (f_pend2) begin
        f_pend2 = 0;
        if (fmon && fcnt >= 8) begin
            // fcnt DCO cycles are fcnt / 4 halves of ckv8; the mean must be within 1 / halves of the word
            if ((fsum / fcnt - w_shown / 64.0) * (fcnt / 4.0) > ferr_h) ferr_h = (fsum / fcnt - w_shown / 64.0) * (fcnt / 4.0);
            if ((w_shown / 64.0 - fsum / fcnt) * (fcnt / 4.0) > ferr_h) ferr_h = (w_shown / 64.0 - fsum / fcnt) * (fcnt / 4.0);
            halves_sum += fcnt / 4.0;
            fwin++;
        end
        fsum = 0.0; fcnt = 0;
        w_shown = w_load;
    end

    // ---- phase-error monitor: the largest |phe| while the loop is closed (a slip reads more than 6 sixths)
    int  phe_mon = 0;
    bit  phe_mon_on = 0;
    always @(negedge ckrd) if (phe_mon_on) begin
        #1;
        if (closed && $signed(phe) > phe_mon) phe_mon = $signed(phe);
        if (closed && -$signed(phe) > phe_mon) phe_mon = -$signed(phe);
    end

    // ---- unknown outputs (review R38), from the first RESET_N fall to the first lock; (^bus) === 1'bx per output,
    // since Icarus 13's $isunknown on a concatenation reported known outputs as unknown
    bit  xwatch = 0, xfirst = 1;
    int  xseen [OUTS_N];
    string xname [OUTS_N] = '{"band", "fine", "toff", "lock", "lol", "miso", "phe", "closed"};
    function automatic void xcheck();
        logic [OUTS_N-1:0] u;
        u = {(^closed) === 1'bx, (^phe) === 1'bx, (^miso) === 1'bx, (^lol) === 1'bx,
             (^lock) === 1'bx, (^toff) === 1'bx, (^fine) === 1'bx, (^band) === 1'bx};
        for (int i = 0; i < OUTS_N; i++) if (u[i]) xseen[i]++;
    endfunction
    always @(band or fine or toff or lock or lol or miso or phe or closed) if (xwatch) xcheck();
    initial forever begin
        wait (xwatch);
        xcheck();
        #0.5;
    end
    int xouts = 0;
    task automatic x_report();
        xwatch = 0;
        xouts = 0;
        for (int i = 0; i < OUTS_N; i++) begin
            if (xseen[i] != 0) xouts++;
            check(xseen[i] == 0, $sformatf("R38: %s known from RESET_N's fall through the first frames and the first lock, STANDBY and CSN high from time 0 (unknown at %0d samples)", xname[i], xseen[i]));
        end
    endtask

    // ---- LOL monitor: every rise is counted (LOL is watched throughout, not only when a check reads it)
    int lol_rises = 0;
    bit learn_seen = 0;
    always @(dut.u_loop.st) if (dut.u_loop.st == 3'd5) learn_seen = 1;
    always @(posedge lol) if (reset_n) lol_rises++;

    // ---- SPI master
    task automatic spi_write(input logic [6:0] a, input logic [15:0] d);
        logic [23:0] f;
        f = {1'b1, a, d};
        csn = 0; #20;
        for (int i = 23; i >= 0; i--) begin mosi = f[i]; #10 sclk = 1; #10 sclk = 0; end
        #10 csn = 1; #20;
    endtask
    // a read frame cut after `bits` SCLK rises (CSN raised early)
    task automatic spi_cut(input logic [6:0] a, input int bits);
        logic [23:0] f;
        f = {1'b0, a, 16'd0};
        csn = 0; #20;
        for (int i = 23; i > 23 - bits; i--) begin mosi = f[i]; #10 sclk = 1; #10 sclk = 0; end
        #10 csn = 1; #20;
    endtask
    // a write frame with `extra` SCLK rises after its 24th (MOSI low)
    task automatic spi_long(input logic [6:0] a, input logic [15:0] d, input int extra);
        logic [23:0] f;
        f = {1'b1, a, d};
        csn = 0; #20;
        for (int i = 23; i >= -extra; i--) begin mosi = (i >= 0) ? f[i] : 1'b0; #10 sclk = 1; #10 sclk = 0; end
        #10 csn = 1; #20;
    endtask
    task automatic spi_read(input logic [6:0] a, output logic [15:0] d);
        logic [23:0] f;
        f = {1'b0, a, 16'd0};
        csn = 0; #20;
        for (int i = 23; i >= 0; i--) begin
            mosi = f[i]; #10 sclk = 1;
            if (i < 16) d[i] = miso;
            #10 sclk = 0;
        end
        #10 csn = 1; #20;
    endtask

    // ---- set points: the counts that start-up calibration would have stored
    function automatic int count64(input int b, input int f);
        return $rtoi(640.0 / per(b[4:0], f[7:0]) + 0.5);
    endfunction
    function automatic int band_for(input int n);
        int best = 0; real err = 1e9;
        for (int b = 0; b < 32; b++) begin
            real e = (1.0 / per(b[4:0], 8'd128) - n / 10.0);
            if (e < 0) e = -e;
            if (e < err) begin err = e; best = b; end
        end
        return best;
    endfunction
    task automatic program_sp(input int s, input int n);
        int b, cm, dk;
        b  = band_for(n);
        cm = count64(b, 128);
        dk = count64(b, 192) - count64(b, 64);
        spi_write(7'h10 + 7'(4 * s), 16'h8000 | 16'(n));
        spi_write(7'h11 + 7'(4 * s), 16'(b));
        spi_write(7'h12 + 7'(4 * s), 16'(cm));
        spi_write(7'h13 + 7'(4 * s), 16'(dk));
    endtask

    // A learned QOFF c is right when q0's toggle, dq6 sixths after the DCO's edge, lies in [c - 0.5, c + 1):
    // sixth c itself, or within half a sixth before it (at least half a sixth inside the read-out's range
    // [c - 1, c + 2), rtl/sustep_loop.sv's header).
    function automatic bit qoff_ok(input logic [15:0] r);
        return r[15] && (r[2:0] == 3'($rtoi(dq6) % 6) || r[2:0] == 3'($rtoi(dq6 + 0.5) % 6));
    endfunction

    task automatic check(input bit ok, input string what);
        if (quiet) return;
        checks_run++;
        if (!ok) begin failures++; $display("FAIL %s%s (t = %0.1f ns)", run_tag, what, $realtime); end
        else $display("pass %s%s", run_tag, what);
    endtask

    // Wait for LOCK, at most `limit` reference periods (counted in 10 ns steps, so a stopped FREF does not
    // stop the count); returns the periods waited, or -1.
    task automatic wait_lock(input int limit, output int waited);
        waited = -1;
        for (int i = 0; i < limit; i++) begin
            #10;
            if (lock) begin waited = i + 1; break; end
        end
    endtask

    // Wait, in 1 ns steps up to `limit` ns, for LOCK low and LOL high; returns the ns waited, or -1.
    task automatic wait_lol(input int limit, output int waited);
        waited = -1;
        for (int i = 0; i <= limit; i++) begin
            if (!lock && lol) begin waited = i; break; end
            #1;
        end
    endtask

    // |phe| over the next `periods` reference periods, and whether LOCK stayed high
    task automatic phe_max(input int periods, output int m, output bit held);
        m = 0; held = 1;
        for (int i = 0; i < periods; i++) begin
            @(negedge ckrd); #1;
            if ($signed(phe) > m) m = $signed(phe);
            if (-$signed(phe) > m) m = -$signed(phe);
            if (!lock) held = 0;
        end
    endtask

    initial if ($test$plusargs("trace"))
        forever begin
            @(negedge ckrd); #1;
            $display("TR t=%0.1f st=%0d band=%0d w=%0d fine=%0d phe=%0d lock=%0d lol=%0d T=%0.5f", $realtime,
                     dut.u_loop.st, band, dut.w, fine, $signed(phe), lock, lol, period);
        end

    // ---- sequences

    // RESET_N pulse; the model back to normal; STANDBY high, N = 32.
    task automatic do_reset();
        standby = 1; n_pin = 6'd32;
        dco_run = 1; ckr_run = 1; fref_skip = 0; fref_shift = 0.0; drift = 0.0; fscale = 1.0;
        csn = 1; sclk = 0; mosi = 0;
        #1 reset_n = 0;
        if (xfirst) begin
            xfirst = 0;
            #0.1 xwatch = 1;
            #48.9 reset_n = 1;
        end else #49 reset_n = 1;
        #50;
    endtask

    // Set points N = 32 (0), N = 24 (1) and N = 18 (3), RUN and FF_EN.
    task automatic program_all();
        program_sp(0, 32);
        program_sp(1, 24);
        program_sp(3, 18);
        spi_write(7'h00, 16'h0003);
    endtask

    // Wake at FREF phase fph (sixths of the period at N = 32 after a FREF rise + 3 ns) and wait for LOCK.
    task automatic wake(input real fph, input int limit, output int waited);
        @(posedge fref);
        #(3.0 + fph * 0.3125 / 6.0);
        standby = 0;
        wait_lock(limit, waited);
    endtask

    int bad_n[3] = '{17, 33, 20};
    int waited, m, lr, lw;
    bit held, pre;
    logic [15:0] rdv, rdv2, q32;
    logic [4:0] band_was;

    task automatic seq_powerup(input real fph);
        // A: register port, power-up in standby. The first frame after reset writes ALPHA to a value other than
        // its reset value (36), then it is written back.
        spi_write(7'h03, 16'h00a5);
        spi_read(7'h03, rdv);
        spi_write(7'h03, 16'd36);
        spi_read(7'h03, rdv2);
        check(rdv == 16'h00a5 && rdv2 == 16'd36, $sformatf("R42: the first frame after reset writes ALPHA a5, read back %h; written back to 36, read back %0d", rdv, rdv2));
        spi_write(7'h05, 16'h1234);             // no register at 0x05
        spi_read(7'h01, rdv);
        spi_read(7'h01, rdv2);
        check(rdv[6] && !rdv2[6], $sformatf("spi: a write to 0x05 is refused and flagged in STATUS, and the read clears the flag (STATUS %h then %h)", rdv, rdv2));
        spi_write(7'h05, 16'h1234);
        spi_cut(7'h01, 9);                      // STATUS's first data bit is out
        spi_cut(7'h01, 23);                     // all but its last
        spi_read(7'h01, rdv);
        spi_read(7'h01, rdv2);
        check(rdv[6] && !rdv2[6], $sformatf("R42: STATUS reads cut after 9 and 23 bits leave WR_ERR set; the whole read returns it and clears it (STATUS %h then %h)", rdv, rdv2));
        spi_long(7'h20, 16'h0000, 8);           // SP_WORD(0) = 0 with 32 rises: the 26th would name CTRL
        spi_read(7'h00, rdv);
        spi_read(7'h01, rdv2);
        check(rdv == 16'h0002 && !rdv2[6], $sformatf("spi: rises after a frame's 24th are ignored (a 32-rise write leaves CTRL at %h, STATUS %h)", rdv, rdv2));
        spi_write(7'h18, 16'h8000 | 16'd33);    // set point 2 with N = 33: refused
        spi_read(7'h18, rdv);
        spi_read(7'h01, rdv2);
        check(rdv == 16'd0 && rdv2[6], $sformatf("spi: set point N = 33 refused, flagged, not applied (SP_N %h, STATUS %h)", rdv, rdv2));
        spi_write(7'h18, 16'h8000 | 16'd17);    // and N = 17
        spi_read(7'h18, rdv);
        spi_read(7'h01, rdv2);
        check(rdv == 16'd0 && rdv2[6], $sformatf("spi: set point N = 17 refused, flagged, not applied (SP_N %h, STATUS %h)", rdv, rdv2));
        program_all();
        drift = ffe_drift;
        check(lock === 1'b0 && closed === 1'b0 && lol === 1'b0,
              $sformatf("standby at power-up: loop open, LOCK and LOL low (lock %b closed %b lol %b)", lock, closed, lol));
        #600;
        lr = lol_rises;
        wake(fph, 100, waited);
        check(waited >= 0 && lol_rises == lr, $sformatf("lock at N = 32 within 1 us of wake, LOL low throughout (%0d periods, LOL rises %0d)", waited, lol_rises - lr));
        if (xwatch) x_report();
    endtask

    task automatic seq_main(input real fph);
        seq_powerup(fph);
        // B: quiet lock
        phe_max(50, m, held);
        check(m <= 1 && held, $sformatf("N = 32: |phe| <= 1 step over 50 periods with LOCK held (max %0d)", m));
        // QOFF: the sixth in which q0 toggles, dq6; at a sixth's boundary either side is right
        spi_read(7'h02, rdv);
        q32 = rdv;
        check(qoff_ok(rdv), $sformatf("R19: QOFF learned at N = 32 (%0d, learned %b, q0 delay %0.1f sixths)", rdv[2:0], rdv[15], dq6));

        // C: a reference phase step of half a DCO period (3 sixths): LOCK falls, LOL does not rise, LOCK again
        pre = lock; lr = lol_rises;
        @(posedge fref); #1 fref_shift = period / 2.0;
        wait_lol(60, lw);                       // not expected: the step is under a cycle
        m = lock;
        wait_lock(100, waited);
        check(pre && !m && waited >= 0 && lol_rises == lr,
              $sformatf("3-sixth reference step: LOCK was high, fell, rose again within 1 us (%0d periods), LOL low throughout (rises %0d)", waited, lol_rises - lr));

        // D: CKR stopped for 8 periods at N = 32 (review R23: 9 x 32 = 32 mod 128 hides it from the count)
        pre = lock;
        @(posedge fref); #0.5 ckr_run = 0;
        wait_lol(80, lw);
        #(80 - (lw < 0 ? 80 : lw));
        ckr_run = 1;
        check(pre && lw >= 0, $sformatf("R23: CKR stopped 8 periods: LOCK was high, LOCK low and LOL high within 8 periods (%0d ns)", lw));
        wait_lock(100, waited);
        #1;
        check(waited >= 0 && !lol, $sformatf("R23: after CKR returns, LOCK again within 1 us (%0d periods) and LOL cleared", waited));

        // E: FREF stopped for 8 periods (review R22): only the DCO's watchdog sees it
        pre = lock;
        @(posedge fref); #1 fref_skip = 8;
        #4;                                     // the first missing rise
        wait_lol(80, lw);
        wait (fref_skip == 0);
        check(pre && lw >= 0, $sformatf("R22: FREF stopped 8 periods: LOCK was high, LOCK low and LOL high within 8 periods (%0d ns)", lw));
        wait_lock(100, waited);
        #1;
        check(waited >= 0 && !lol, $sformatf("R22: after FREF returns, LOCK again within 1 us (%0d periods) and LOL cleared", waited));

        // F: a 2 ns STANDBY pulse between two CKRD edges (review R23): LOCK cleared at once, then again
        pre = lock; lr = lol_rises;
        @(negedge ckrd); #3 standby = 1;
        #0.5 m = lock;
        #1.5 standby = 0;
        check(pre && !m, "case 4: a 2 ns STANDBY pulse: LOCK was high and is cleared at once");
        wait_lock(100, waited);
        check(waited >= 0 && lol_rises == lr, $sformatf("R23: after the 2 ns STANDBY pulse, LOCK again within 1 us (%0d periods), LOL low", waited));

        // G: set-point change 32 -> 24: LOCK falls, LOL stays low, LOCK again within 1 us
        pre = lock; lr = lol_rises;
        n_pin = 6'd24;
        #80;
        m = lock;
        wait_lock(92, waited);
        if (waited >= 0) waited += 8;
        check(pre && !m && waited >= 0 && lol_rises == lr && band == 5'(band_for(24)),
              $sformatf("set-point change 32 -> 24: LOCK was high, fell within 8 periods, rose within 1 us (%0d periods), LOL low throughout", waited));
        phe_max(50, m, held);
        check(m <= 1 && held, $sformatf("N = 24: |phe| <= 1 step over 50 periods with LOCK held (max %0d)", m));
        // R21: over 50 periods the fine code's mean between two loads of the word is within 1/h of a code of
        // word / 64, h being the half periods of ckv8 between the loads (about 6 a reference period at N = 24)
        ferr_h = 0.0; halves_sum = 0.0; fwin = 0; fcnt = 0; fsum = 0.0;
        fmon = 1; #500; fmon = 0;
        check(fwin >= 40 && ferr_h <= 1.001 && halves_sum / fwin >= 5.9,
              $sformatf("R21: N = 24: the fine code's mean over each word (%0d) within 1/h of a code of word/64 (largest error x h %0.3f), h = %0.2f updates a word", fwin, ferr_h, halves_sum / (fwin > 0 ? fwin : 1)));

        // H: N naming no set point (review R25): NO_SP, the loop keeps tracking N = 24, LOCK and LOL unmoved
        foreach (bad_n[i]) begin
            pre = lock; lr = lol_rises; band_was = band;
            n_pin = 6'(bad_n[i]);
            phe_max(10, m, held);
            spi_read(7'h01, rdv);
            check(pre && held && rdv[2] && closed && band == band_was && lol_rises == lr && m <= 1,
                  $sformatf("R25: N = %0d names no set point: NO_SP set (STATUS %h), the loop tracks N = 24 with LOCK held, LOL low", bad_n[i], rdv));
        end
        n_pin = 6'd24;
        phe_max(10, m, held);
        spi_read(7'h01, rdv);
        check(held && !rdv[2] && lock, $sformatf("R25: N = 24 again: NO_SP clears, LOCK held (STATUS %h)", rdv));

        // I: 5 FREF pulses missing at N = 24 (review R24: +48 sixths): LOL, re-alignment, LOCK within 1 us
        pre = lock; lr = lol_rises;
        @(posedge fref); #1 fref_skip = 5;
        wait (fref_skip == 0);
        #10;                                    // FREF is back
        for (lw = 0; lw < 50 && lock; lw++) #1;
        m = lock;
        wait_lock(100, waited);
        check(pre && !m && lol_rises > lr && waited >= 0,
              $sformatf("R24: 5 FREF pulses missing at N = 24: LOCK was high, fell, LOL rose, LOCK again within 1 us of FREF's return (%0d periods)", waited));

        // J: standby, N changed to 32 while in standby: LOCK cleared at once, wake reads N and loads N = 32
        pre = lock; lr = lol_rises;
        @(negedge ckrd);
        #3.3 standby = 1;
        #0.5;
        check(pre && !lock, "case 4: LOCK was high and is cleared at once by STANDBY");
        n_pin = 6'd32;
        #500;
        check(!lock && !ten && !closed, "standby: tails off, LOCK low, loop open");
        wake(fph, 100, waited);
        spi_read(7'h02, rdv);
        check(waited >= 0 && band == 5'(band_for(32)) && lol_rises == lr && rdv == q32,
              $sformatf("R25, R19: N changed in standby: wake loads N = 32 (band %0d), LOCK within 1 us (%0d periods), LOL low (rises %0d), N = 32's learned QOFF kept (%h, learned %h)", band, waited, lol_rises - lr, rdv, q32));

        // K: standby, N changed to an unprogrammed 20: wake keeps N = 32's set point with NO_SP and locks
        lr = lol_rises;
        @(negedge ckrd); #3.3 standby = 1;
        n_pin = 6'd20;
        #500;
        wake(fph, 100, waited);
        spi_read(7'h01, rdv);
        n_pin = 6'd32;
        phe_max(10, m, held);
        spi_read(7'h01, rdv2);
        check(waited >= 0 && rdv[2] && !rdv2[2] && held && band == 5'(band_for(32)) && lol_rises == lr,
              $sformatf("R25: N = 20 (unprogrammed) at wake: NO_SP (STATUS %h), the loop locks on N = 32 (band %0d) within 1 us (%0d periods), NO_SP clears when N = 32 (%h), LOCK held %b, LOL rises %0d", rdv, band, waited, rdv2, held, lol_rises - lr));

        // K2: N = 18, the lowest ckv8 rate: FREF stopped 8 periods (review R22), LOCK low and LOL high within 8
        // periods; then back to N = 32
        pre = lock;
        n_pin = 6'd18;
        #80;
        m = lock;
        wait_lock(92, waited);
        check(pre && !m && waited >= 0 && band == 5'(band_for(18)), $sformatf("set-point change 32 -> 18: LOCK fell, LOCK within 1 us (%0d periods)", waited + 8));
        pre = lock;
        @(posedge fref); #1 fref_skip = 8;
        #4;
        wait_lol(80, lw);
        wait (fref_skip == 0);
        check(pre && lw >= 0, $sformatf("R22: FREF stopped 8 periods at N = 18: LOCK was high, LOCK low and LOL high within 8 periods (%0d ns)", lw));
        #10;
        n_pin = 6'd32;
        wait_lock(100, waited);
        #1;
        check(waited >= 0 && !lol && band == 5'(band_for(32)), $sformatf("after FREF returns, N = 32 again: LOCK within 1 us (%0d periods), LOL cleared", waited));

        // L: the ring stops outside standby (review case 4): LOCK falls and LOL rises within 8 periods; relock
        pre = lock;
        dco_run = 0;
        wait_lol(80, lw);
        check(pre && lw >= 0, $sformatf("case 4: the ring stops: LOCK was high, the watchdog clears LOCK and raises LOL within 8 periods (%0d ns)", lw));
        #(80 - (lw < 0 ? 80 : lw));
        dco_run = 1;
        wait_lock(100, waited);
        #1;
        check(waited >= 0 && !lol, $sformatf("after the ring runs again, LOCK within 1 us (%0d periods) and LOL cleared", waited));

        // M: the fine word pinned by a slow drift past its range (review R24): LOL; then the drift steps back to
        // where the word wants 250, and LOCK must come within 1 us: an integrator that wound up while the word was
        // clamped would hold it at the end for longer
        pre = lock; lr = lol_rises;
        for (int i = 1; i <= 500; i++) begin drift = 0.0135 * i / 500.0; #10; end    // the word would want 258
        #3000;
        m = (lol_rises > lr) && lol;
        drift = 0.0135 - 8 * KF;                // 250
        wait_lock(100, waited);
        check(pre && m, "R24: the fine word pinned by a slow drift: LOCK was high, LOL rose and is high after 3 us pinned");
        check(waited >= 0, $sformatf("R24: the drift 8 codes back inside the range, LOCK within 1 us (%0d periods): no wind-up", waited));
    endtask

    // Sequences cut by a reset (0 set-point change, 1 standby and wake, 2 ring stop, 3 FREF stop, 4 CKR stop): the
    // sequence runs quietly from a locked loop at N = 32 and RESET_N falls at a random point of it.
    task automatic seq_cut(input int s);
        case (s)
            0: begin n_pin = 6'd24; #2000; end
            1: begin @(negedge ckrd); #3.3 standby = 1; #500; wake(0.0, 100, waited); end
            2: begin dco_run = 0; #80; dco_run = 1; wait_lock(100, waited); end
            3: begin @(posedge fref); #1 fref_skip = 8; wait (fref_skip == 0); wait_lock(100, waited); end
            default: begin ckr_run = 0; #80; ckr_run = 1; wait_lock(100, waited); end
        endcase
    endtask

    int seed = 27;
    int cut, only = -1;
    initial begin
        // +only=I runs main run I alone (for working on one case; the plan's count then fails the bench)
        void'($value$plusargs("only=%d", only));
        for (int i = 0; i < DQ_N; i++)
            for (int j = 0; j < FPH_N; j++) if (only < 0 || only == i * FPH_N + j) begin
                dq6 = 0.5 * i;
                run_tag = $sformatf("[q0 %0.1f/6, FREF %0.1f/6] ", dq6, 0.5 * j);
                do_reset();
                seq_main(0.5 * j);
            end
        // QOFF learned with a feed-forward error of -/+0.26% (the DCO's period moved after calibration): LEARN's
        // offset is then cancelled (+) or doubled (-) at first
        if (only < 0) for (int i = 0; i < FFE_N; i++) begin
            dq6 = (i < 2) ? 0.7 : 1.3;
            run_tag = $sformatf("[q0 %0.1f/6, feed-forward error %s0.26%%] ", dq6, (i % 2) ? "+" : "-");
            do_reset();
            quiet = 1;
            ffe_drift = (i % 2) ? 0.0008 : -0.0008;
            seq_powerup(0.0);                   // its checks are not this case's: LOCK may take longer here
            quiet = 0;
            ffe_drift = 0.0;
            for (lw = 0; lw < 50 && !closed; lw++) #10;
            spi_read(7'h02, rdv);
            check(closed && qoff_ok(rdv), $sformatf("R19: QOFF learned with the feed-forward error (%0d, learned %b), loop closed", rdv[2:0], rdv[15]));
        end
        // Acquisition (signoff/pending, acquisition): the DCO 1% and 0.5% slow and fast of the table its set
        // points were programmed from. LEARN measures the feed-forward error from its walk and corrects the word
        // before the loop closes; the corrected word is kept for the set point's later loads.
        if (only < 0) for (int i = 0; i < ACQ_N; i++) begin
            real err, f_ff;
            int  w32, lr0;
            err = (i == 0) ? -0.01 : (i == 1) ? -0.005 : (i == 2) ? 0.005 : 0.01;
            dq6 = 0.7 + 0.3 * i;
            run_tag = $sformatf("[q0 %0.1f/6, DCO %+0.1f%% off its table] ", dq6, 100.0 * err);
            do_reset();
            program_all();
            fscale = 1.0 + err;
            #600;
            // precondition: at N = 32's feed-forward word the DCO is off 3.2 GHz by err (the table's own
            // rounding is well under 0.05%)
            w32  = dut.u_gains.tb_ff[0];
            f_ff = 1.0 / per_r(band_for(32), w32 / 64.0);
            check(dut.u_gains.ready && f_ff / 3.2 - 1.0 - err < 0.0005 && f_ff / 3.2 - 1.0 - err > -0.0005,
                  $sformatf("acquisition: precondition: at N = 32's feed-forward word (%0.2f) the DCO runs %+0.3f%% off 3.2 GHz", w32 / 64.0, 100.0 * (f_ff / 3.2 - 1.0)));
            lr0 = lol_rises; phe_mon = 0; phe_mon_on = 1;
            wake(0.0, 100, waited);
            phe_mon_on = 0;
            check(phe_mon <= 6 && lol_rises == lr0,
                  $sformatf("acquisition: first load of N = 32: no slip from the close to LOCK (largest |phe| %0d sixths, LOL rises %0d)", phe_mon, lol_rises - lr0));
            check(waited >= 0, $sformatf("acquisition: first load of N = 32: LOCK within 1 us of wake (%0d periods)", waited));
            // N = 24's first load (it learns too), then back to N = 32 on its kept word
            lr0 = lol_rises; phe_mon = 0; phe_mon_on = 1;
            n_pin = 6'd24;
            #80;
            wait_lock(92, waited);
            phe_mon_on = 0;
            check(waited >= 0 && phe_mon <= 6 && lol_rises == lr0 && band == 5'(band_for(24)),
                  $sformatf("acquisition: 32 -> 24 (first load): no slip (|phe| %0d), LOCK within 1 us (%0d periods)", phe_mon, waited < 0 ? -1 : waited + 8));
            lr0 = lol_rises; phe_mon = 0; phe_mon_on = 1;
            n_pin = 6'd32;
            #80;
            wait_lock(92, waited);
            phe_mon_on = 0;
            check(waited >= 0 && phe_mon <= 6 && lol_rises == lr0 && band == 5'(band_for(32)),
                  $sformatf("acquisition: 24 -> 32 (the kept word): no slip (|phe| %0d), LOCK within 1 us (%0d periods)", phe_mon, waited < 0 ? -1 : waited + 8));
        end
        // Warm start: the kept word and QOFF of a lock read back, restored after a reset (as a warm start restores
        // what standby keeps), and the load that takes them closes without LEARN
        if (only < 0) begin
            logic [15:0] kw, kw2, kq, kq2;
            int lr0;
            dq6 = 1.0;
            run_tag = "[warm start, q0 1.0/6] ";
            do_reset();
            program_all();
            #600;
            wake(0.0, 100, waited);
            phe_max(50, m, held);
            spi_read(7'h20, kw); spi_read(7'h20, kw2);
            spi_read(7'h21, kq); spi_read(7'h21, kq2);
            check(waited >= 0 && held && (kw > kw2 ? kw - kw2 : kw2 - kw) <= 64 && kq == kq2 && kq[15] && qoff_ok(kq) && kw[15:14] == 2'd0,
                  $sformatf("warm start: SP_WORD(0) %0d and SP_QOFF(0) %h read back twice after a held lock within a fine code (%0d, %0d, LOCK %0d periods, held %b, max phe %0d)", kw, kq, kw2, kq2, waited, held, m));
            do_reset();
            program_all();
            spi_write(7'h20, kw);
            spi_write(7'h21, kq);
            #600;
            learn_seen = 0; lr0 = lol_rises;
            wake(0.0, 100, waited);
            spi_read(7'h02, rdv);
            check(waited >= 0 && waited <= 50 && !learn_seen && lol_rises == lr0,
                  $sformatf("warm start: the restored load closes without LEARN, LOCK in %0d periods, no LOL", waited));
            check(rdv == kq, $sformatf("warm start: QOFF in use is the restored one (%h)", rdv));
            do_reset();
            program_all();
            spi_write(7'h20, kw);
            spi_write(7'h21, kq);
            program_sp(0, 32);                  // the table written again: the restore no longer holds
            #600;
            learn_seen = 0;
            wake(0.0, 100, waited);
            check(learn_seen && waited >= 0, "warm start: a table write after the restore cancels it (LEARN runs)");
        end
        // STANDBY pulses over the FREF phase while locked at N = 32 (review R41): LOL must not rise, and LOCK comes
        // back within 1 us of each pulse
        if (only < 0) begin
            int lr0, nolock, notheld, len;
            real ph;
            dq6 = 1.0;
            run_tag = "[standby pulses, q0 1.0/6] ";
            do_reset();
            program_all();
            #600;
            wake(0.0, 100, waited);
            for (int i = 0; i < SBP_N; i++) begin
                len = 5 * (i + 1);
                lr0 = lol_rises; nolock = 0; notheld = 0;
                for (int j = 0; j < SBPH_N; j++) begin
                    ph = 0.25 + 10.0 * j / SBPH_N;      // ns after a FREF rise
                    wait_lock(100, waited);
                    phe_max(4, m, held);
                    if (!held) notheld++;
                    @(posedge fref); #(ph) standby = 1;
                    #(len) standby = 0;
                    #10;
                    wait_lock(100, waited);
                    if (waited < 0) nolock++;
                end
                #200;
                check(lol_rises == lr0 && nolock == 0 && notheld == 0,
                      $sformatf("R41: %0d ns STANDBY pulses at %0d FREF phases while locked at N = 32: LOL low throughout (rises %0d), LOCK before each (not in %0d) and within 1 us after (not in %0d)", len, SBPH_N, lol_rises - lr0, notheld, nolock));
            end
        end
        dq6 = 0.7;
        if (only < 0) for (int s = 0; s < SEQ_N; s++)
            for (int r = 0; r < RST_PER_SEQ; r++) begin
                cut = 20 + ($unsigned($random(seed)) % 700);     // ns into the sequence
                run_tag = $sformatf("[reset %0d ns into sequence %0d] ", cut, s);
                do_reset();
                quiet = 1;
                seq_powerup(0.0);
                fork
                    seq_cut(s);
                join_none
                #(cut);
                disable fork;
                reset_n = 0;
                #0.5;
                m = lock || lol;
                #49.5 reset_n = 1;
                standby = 1; n_pin = 6'd32; dco_run = 1; ckr_run = 1; fref_skip = 0; fref_shift = 0.0;
                csn = 1; sclk = 0; mosi = 0;
                #200;
                quiet = 0;
                spi_read(7'h10, rdv);
                spi_read(7'h00, rdv2);
                check(!m && !lock && !lol && !closed && rdv == 16'd0 && rdv2 == 16'h0002,
                      $sformatf("reset: LOCK and LOL low at once, loop open, registers at reset (SP_N0 %h, CTRL %h)", rdv, rdv2));
                program_all();
                #600;
                wake(0.0, 100, waited);
                check(waited >= 0, $sformatf("after the reset, programmed again: LOCK at N = 32 within 1 us of wake (%0d periods)", waited));
            end
        $display("reset_unknown_outputs = %0d", xouts);
        $display("checks_run = %0d", checks_run);
        $display("checks_expected = %0d", CHECKS_EXPECTED);
        $display("case4_expected = %0d", CASE4_EXPECTED);
        $display("failures = %0d", failures);
        $finish;
    end

    // Guard: the plan takes about 1.2 ms of simulated time.
    initial begin
        #5000000;
        $display("FAIL time-out");
        $display("reset_unknown_outputs = %0d", xfirst || xwatch ? OUTS_N : xouts);  // a window not closed counts all
        $display("checks_run = %0d", checks_run);
        $display("checks_expected = %0d", CHECKS_EXPECTED);
        $display("case4_expected = %0d", CASE4_EXPECTED);
        $display("failures = %0d", failures + 1);
        $finish;
    end
endmodule
