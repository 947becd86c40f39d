`timescale 1ns/1ps
// SUSTEP CKR watchdog, clocked by FREF (review case 4): the loop's clock comes from the DCO, so a stopped ring
// stops every check that runs on CKR. Here FREF watches a bit that the CKR domain toggles each period; four
// reference periods without a toggle, outside standby, fire wd_fire, which clears LOCK at once and raises LOL.
// It arms on the second toggle after reset or wake, or 64 reference periods after them (a ring that never
// starts is caught too): the synchroniser may hold a toggle from before the ring stopped for standby, which
// reads as one toggle after it (review R41: armed on it, the watchdog took the ring's restart for a stop).
// Once fired it holds until CKR has toggled four times (review R23): the CKR domain, running again, sees the
// level on at least two of its edges and takes the event (LOL held, re-alignment).
// A stopped FREF stops this watchdog too: sustep_dcowatch, on the DCO, catches that (review R22).
module sustep_watchdog (
    input  logic clk,           // FREF
    input  logic rst_n,         // released on FREF
    input  logic ckr_tog,       // CKR domain
    input  logic standby_pin,
    output logic wd_fire
);
    logic t_s, t_d, sb_s;
    logic [2:0] miss;
    logic [2:0] seen;           // toggles since the watchdog fired
    logic [5:0] age;
    logic [1:0] arm_n;          // toggles seen since reset or wake, up to 2: armed
    logic       armed;
    assign armed = arm_n[1];
    sustep_sync #(.W(1))              u_t  (.clk(clk), .rst_n(rst_n), .d(ckr_tog), .q(t_s));
    sustep_sync #(.W(1), .INIT(1'b1)) u_sb (.clk(clk), .rst_n(rst_n), .d(standby_pin), .q(sb_s));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            t_d <= 1'b0; miss <= '0; seen <= '0; age <= '0; arm_n <= '0; wd_fire <= 1'b0;
        end else begin
            t_d <= t_s;
            if (sb_s) begin
                miss <= '0; seen <= '0; age <= '0; arm_n <= '0; wd_fire <= 1'b0;
            end else begin
                miss <= (t_s != t_d) ? 3'd0 : (miss == 3'd7) ? 3'd7 : miss + 3'd1;
                age  <= (age == 6'd63) ? 6'd63 : age + 6'd1;
                if (age == 6'd63) arm_n <= 2'd2;
                else if (t_s != t_d && !armed) arm_n <= arm_n + 2'd1;
                if (!wd_fire) begin
                    seen    <= '0;
                    wd_fire <= armed && miss >= 3'd4;
                end else if (t_s != t_d) begin
                    seen <= seen + 3'd1;
                    if (seen == 3'd3) wd_fire <= 1'b0;
                end
            end
        end
endmodule
