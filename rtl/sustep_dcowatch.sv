`timescale 1ns/1ps
// SUSTEP reference watchdog, clocked by ckv8 = DCO/8 (review R22). FREF and CKR stop together when the
// reference is lost, and with them the FREF watchdog (sustep_watchdog) and the whole CKR domain; the ring runs
// on. Here the ring watches the bit that the CKR domain toggles each period. At most 6 ckv8 periods lie between
// two toggles (10 ns at 4.7 GHz / 8), 7 with the synchroniser's doubt: 12 ckv8 periods without a toggle,
// outside standby, fire wv_fire, which clears LOCK at once and raises LOL. 12 ckv8 periods are 2.0 reference
// periods at 4.7 GHz and 5.3 at 1.8 GHz (N = 18), so LOCK falls within 8 reference periods of the last CKR
// edge at every N.
// It arms on the second toggle after reset or wake (the synchroniser may hold a value from before the ring
// stopped, which reads as one toggle when it runs again), and once fired holds until CKR has toggled four times, so
// that the CKR domain sees the level when it runs again (LOL held, re-alignment). A stopped ring stops this
// watchdog; the FREF watchdog catches that. In standby the ring stops after the CKR domain has gated the
// tails: the synchronised STANDBY disarms this watchdog before that.
module sustep_dcowatch (
    input  logic clk,           // ckv8
    input  logic rst_n,         // released on ckv8
    input  logic ckr_tog,       // CKR domain
    input  logic standby_pin,
    output logic wv_fire
);
    logic t_s, t_d, sb_s;
    logic [3:0] miss;
    logic [2:0] seen;
    logic [1:0] arm_n;          // toggles seen since reset or wake, up to 2: armed
    logic       armed;
    assign armed = arm_n[1];
    sustep_sync #(.W(1))              u_t  (.clk(clk), .rst_n(rst_n), .d(ckr_tog), .q(t_s));
    sustep_sync #(.W(1), .INIT(1'b1)) u_sb (.clk(clk), .rst_n(rst_n), .d(standby_pin), .q(sb_s));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            t_d <= 1'b0; miss <= '0; seen <= '0; arm_n <= '0; wv_fire <= 1'b0;
        end else begin
            t_d <= t_s;
            if (sb_s) begin
                miss <= '0; seen <= '0; arm_n <= '0; wv_fire <= 1'b0;
            end else begin
                miss <= (t_s != t_d) ? 4'd0 : (miss == 4'd15) ? 4'd15 : miss + 4'd1;
                if (t_s != t_d && !armed) arm_n <= arm_n + 2'd1;
                if (!wv_fire) begin
                    seen    <= '0;
                    wv_fire <= armed && miss >= 4'd11;      // the 12th period without a toggle
                end else if (t_s != t_d) begin
                    seen <= seen + 3'd1;
                    if (seen == 3'd3) wv_fire <= 1'b0;
                end
            end
        end
endmodule
