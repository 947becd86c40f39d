`timescale 1ns/1ps
// SUSTEP CKR watchdog, clocked by FREF (review case 4): the loop's clock comes from the DCO, so a stopped ring
// stops every check that runs on CKR. Here FREF watches a bit that the CKR domain toggles each period; four
// reference periods without a toggle, outside standby, fire wd_fire, which clears LOCK at once and raises LOL.
// It arms once CKR has been seen after reset or wake, or 64 reference periods after them (a ring that never
// starts is caught too).
module sustep_watchdog (
    input  logic clk,           // FREF
    input  logic rst_n,         // released on FREF
    input  logic ckr_tog,       // CKR domain
    input  logic standby_pin,
    output logic wd_fire
);
    logic t_s, t_d, sb_s;
    logic [2:0] miss;
    logic [5:0] age;
    logic       armed;
    sustep_sync #(.W(1))              u_t  (.clk(clk), .rst_n(rst_n), .d(ckr_tog), .q(t_s));
    sustep_sync #(.W(1), .INIT(1'b1)) u_sb (.clk(clk), .rst_n(rst_n), .d(standby_pin), .q(sb_s));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            t_d <= 1'b0; miss <= '0; age <= '0; armed <= 1'b0; wd_fire <= 1'b0;
        end else begin
            t_d <= t_s;
            if (sb_s) begin
                miss <= '0; age <= '0; armed <= 1'b0; wd_fire <= 1'b0;
            end else begin
                miss <= (t_s != t_d) ? 3'd0 : (miss == 3'd7) ? 3'd7 : miss + 3'd1;
                age  <= (age == 6'd63) ? 6'd63 : age + 6'd1;
                if (t_s != t_d || age == 6'd63) armed <= 1'b1;
                wd_fire <= armed && miss >= 3'd4;
            end
        end
endmodule
