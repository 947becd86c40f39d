`timescale 1ns/1fs
// SUSTEP logic bench: sustep_ctrl against an event model of the analog blocks (docs/blocks.md).
//   DCO: period linear in band and fine code, T = T0 - KB*band - KF*fine (plus a drift), so frequency is not.
//   Counter: q[6:0] counts rising DCO edges; q0b is q0's master latch; seen by the TDC DQ later.
//   TDC: th(k) = ph(k) > ph(k+3) at FREF's rise, valid 1 ns later; retimer: CKR at the first q0 rise after
//   FREF (plus DR), CKRD = CKR + 2 ns; cnt = q[6:1] at CKR's q0 rise; ckv8 = q2.
// Every check that fails prints "FAIL <case>: ..." and counts; the last line is "failures = N".
module sustep_tb;
    // ---- DCO law, fitted to the first-cut tuning plan: about 1.2 MHz a fine code at 3.2 GHz
    real T0  = 0.8500;      // ns, band 0 fine 0
    real KB  = 0.02000;     // ns a band code
    real KF  = 0.000120;    // ns a fine code
    real DQ  = 0.030;       // ns, DCO edge to q0 as the TDC sees it
    real DR  = 0.060;       // ns, q0 rise to CKR
    real drift = 0.0;       // ns added to the period (temperature)
    bit  dco_run = 1;

    logic fref = 0, standby = 1, reset_n, sclk = 0, csn = 1, mosi = 0;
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
    real  t_rise = 0, t_prev_rise = 0, period = 1.0;
    int   failures = 0;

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
        return T0 - KB * b - KF * f + drift;
    endfunction

    // ---- DCO and counter
    initial forever begin
        if (ten && dco_run) begin
            period = per(band, fine);
            #(period / 2) dco = 1;
            t_prev_rise = t_rise; t_rise = $realtime;
            q = q + 7'd1;
            #(period / 2) dco = 0;
        end else #1;
    end
    always @(negedge dco) q0m <= ~q[0];
    always @(q[0]) q0_t <= #(DQ) q[0];
    always @(q0m)  q0b_t <= #(DQ) q0m;
    always @(q[1]) q1_t <= #(DQ + 0.02) q[1];
    always @(q[2]) ckv8 <= #(0.05) q[2];

    // ---- FREF, 100 MHz
    real fref_shift = 0.0;
    initial begin
        #3;
        forever begin #(5.0) fref = 1; #(5.0 + fref_shift) fref = 0; fref_shift = 0.0; end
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
    logic fref_seen = 0;
    always @(posedge q[0]) begin
        if (bias_ok && fref !== ckr) begin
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

    // ---- SPI master
    task automatic spi_write(input logic [6:0] a, input logic [15:0] d);
        logic [23:0] f;
        f = {1'b1, a, d};
        csn = 0; #20;
        for (int i = 23; i >= 0; i--) begin mosi = f[i]; #10 sclk = 1; #10 sclk = 0; end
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

    task automatic check(input bit ok, input string what);
        if (!ok) begin failures++; $display("FAIL %s (t = %0.1f ns)", what, $realtime); end
        else $display("pass %s", what);
    endtask

    // Wait for LOCK, at most `limit` reference periods; returns the periods waited, or -1.
    task automatic wait_lock(input int limit, output int waited);
        waited = -1;
        for (int i = 0; i < limit; i++) begin
            @(posedge fref);
            if (lock) begin waited = i; break; end
        end
    endtask

    // |phe| over the next `periods` reference periods
    task automatic phe_max(input int periods, output int m);
        m = 0;
        for (int i = 0; i < periods; i++) begin
            @(negedge ckrd); #1;
            if ($signed(phe) > m) m = $signed(phe);
            if (-$signed(phe) > m) m = -$signed(phe);
        end
    endtask

    int waited, m;
    initial if ($test$plusargs("trace"))
        forever begin
            @(negedge ckrd); #1;
            $display("TR t=%0.1f st=%0d band=%0d w=%0d fine=%0d phe=%0d lock=%0d lol=%0d T=%0.5f", $realtime,
                     dut.u_loop.st, band, dut.w, fine, $signed(phe), lock, lol, period);
        end
    logic [15:0] rdv;
    initial begin
        // Power-up in standby, reset; program two set points over SPI with the ring off.
        // RESET_N falls after time 0, so that every asynchronously cleared flop sees its edge
        reset_n = 1;
        #1 reset_n = 0;
        #49 reset_n = 1;
        #50;
        spi_write(7'h03, 16'd36);
        spi_read(7'h03, rdv);
        check(rdv == 16'd36, "spi: ALPHA reads back");
        program_sp(0, 32);
        program_sp(1, 24);
        spi_write(7'h00, 16'h0003);     // RUN, FF_EN
        check(lock === 1'b0 && closed === 1'b0, $sformatf("standby at power-up: loop open, LOCK low (lock %b closed %b)", lock, closed));
        #600;
        // Wake: the logic loads set point N = 32 and closes the loop.
        standby = 0;
        wait_lock(300, waited);
        check(waited >= 0, $sformatf("lock at N = 32 after wake (%0d periods)", waited));
        phe_max(50, m);
        check(m <= 1 && lock, $sformatf("N = 32: |phe| <= 1 step over 50 periods (max %0d)", m));

        // A 100 ps reference phase step: back to LOCK.
        fref_shift = 0.1;
        #200;
        wait_lock(200, waited);
        check(waited >= 0, "relock after a 100 ps reference step");

        // Set-point change 32 -> 24: LOCK falls, LOL stays low, LOCK again within 1 us.
        n_pin = 6'd24;
        #80;
        check(!lock, "set-point change drops LOCK within 8 periods");
        wait_lock(92, waited);
        if (waited >= 0) waited += 8;
        check(waited >= 0 && !lol, $sformatf("lock at N = 24 within 1 us without LOL (%0d periods)", waited));
        phe_max(50, m);
        check(m <= 1, $sformatf("N = 24: |phe| <= 1 step (max %0d)", m));

        // Review case 4: STANDBY clears LOCK at once, before any clock edge.
        #3.3 standby = 1;
        #0.5;
        check(!lock, "case 4: LOCK cleared at once by STANDBY");
        #500;
        check(!lock && !ten, "standby: tails off, LOCK low");
        standby = 0;
        wait_lock(100, waited);
        check(waited >= 0, $sformatf("relock after standby (%0d periods)", waited));

        // Review case 4: the ring stops outside standby: LOCK falls and LOL rises within 8 reference periods.
        dco_run = 0;
        repeat (8) @(posedge fref);
        check(!lock && lol, "case 4: watchdog clears LOCK and raises LOL when CKR stops");
        dco_run = 1;
        #2000;
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #200000;
        $display("FAIL time-out");
        $display("failures = %0d", failures + 1);
        $finish;
    end
endmodule
