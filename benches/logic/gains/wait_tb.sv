`timescale 1ns/1ps
// The wait that benches/loop.py keeps for the gain table (GAINS_PERIODS): sustep_ctrl (rtl/, but the co-simulation
// wrapper) in standby, one set point written over SPI as benches/lib/spi.py writes it (SCLK 1 GHz, from 60 ns,
// two SCLK periods between frames), then CTRL. Prints, for the FREF phase given by +phase=NS, the time from the end
// of the last set-point frame (spi_pwl's t_end, as loop.py's t_setpoint) to the gain unit's ready and to the
// loop's synchronised ready (rdy_s, on CKRD's fall; CKRD is FREF + 3 ns here), in ns and in reference periods.
//   make -C benches/logic/gains wait        (FREF phase 0 to 9.9 ns)
module wait_tb;
    logic fref = 1'b0, ckr = 1'b0, ckrd = 1'b0, ckv8 = 1'b0, sclk = 1'b0, mosi = 1'b0;
    logic csn = 1'b0, reset_n = 1'b1;           // both moved at the start, so the SPI's frame clear has an edge
    real  phase;
    logic [4:0] band;
    logic [7:0] fine, phe;
    logic toff, lock, lol, miso, closed;
    sustep_ctrl u (.fref(fref), .ckr(ckr), .ckrd(ckrd), .ckv8(ckv8), .th(6'd0), .q0s(1'b0), .q0bs(1'b0), .q1s(1'b0),
        .cnt(6'd0), .n_pin(6'd24), .standby(1'b1), .reset_n(reset_n), .sclk(sclk), .csn(csn), .mosi(mosi),
        .bias_ok(1'b1), .band(band), .fine(fine), .toff(toff), .lock(lock), .lol(lol), .miso(miso), .phe(phe),
        .closed(closed));

    always #1.25 ckv8 = ~ckv8;
    initial begin
        if (!$value$plusargs("phase=%f", phase)) phase = 0.0;
        #(phase);
        forever begin fref = 1'b1; #5; fref = 1'b0; #5; end
    end
    always @(fref) begin ckr <= #1 fref; ckrd <= #3 fref; end

    // One frame as spi_pwl draws it at tsclk = 1 ns: MOSI set at CSN's fall, then just after each SCLK fall;
    // SCLK rises half a period after; CSN rises half a period after the last fall; two periods between frames.
    task automatic frame(input logic [6:0] a, input logic [15:0] d);
        logic [23:0] w;
        w = {1'b1, a, d};
        csn = 1'b0;
        for (int i = 0; i < 24; i++) begin
            if (i != 0) #0.05;
            mosi = w[23 - i];
            if (i == 0) #0.5; else #0.45;
            sclk = 1'b1; #0.5; sclk = 1'b0;
        end
        #0.5; csn = 1'b1; mosi = 1'b0; #2.0;
    endtask

    real t_end = 0.0, t_ready, t_rdys;
    initial begin
        #0.5 csn = 1'b1;
        #0.5 reset_n = 1'b0;
        #19  reset_n = 1'b1;
        #40;                                    // 60 ns
        frame(7'h10, 16'h8018);                 // SP_N: valid, N = 24
        frame(7'h11, 16'd16);                   // band
        frame(7'h12, 16'd1536);                 // C_mid
        frame(7'h13, 16'd60);                   // dC
        t_end = $realtime;
        frame(7'h00, 16'h0003);                 // CTRL: RUN, FF_EN (does not restart the table)
    end
    initial begin
        wait (t_end > 0.0);
        @(posedge u.u_gains.ready) t_ready = $realtime;
    end
    initial begin
        wait (t_end > 0.0);
        @(posedge u.u_loop.rdy_s) t_rdys = $realtime;
        $display("phase %4.1f ns: ready %6.2f ns (%5.2f periods) after the last set-point frame, rdy_s %6.2f ns (%5.2f)",
                 phase, t_ready - t_end, (t_ready - t_end) / 10.0, t_rdys - t_end, (t_rdys - t_end) / 10.0);
        $finish;
    end
    initial #3000 begin $display("FAIL: no ready within 3 us"); $finish; end
endmodule
