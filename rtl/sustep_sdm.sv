`timescale 1ns/1ps
// SUSTEP fine-code sigma-delta (design review R7), clocked by ckv8 = DCO/8.
//
// Crossing from the CKR domain: the loop writes the 8.6 fine word w on CKRD's falling edge and holds it for a
// whole reference period (10 ns). Here ckrd is taken as data into s1; the word is loaded at the first ckv8
// edge after s1 has seen the fall, i.e. 1 to 2 ckv8 periods after the write (1.7 to 3.5 ns at 4.6 GHz,
// 4.4 to 8.9 ns at 1.8 GHz): always inside the period in which w is held, and never at the write itself.
// s1 has a whole ckv8 period (1.7 ns or more) to settle before the load decision uses it, against a
// resolution time constant of some tens of ps.
//
// First order: the 6-bit fraction accumulates each ckv8 period and its carry adds one fine code, so the mean
// fine code is w/64 (about 30 updates a reference period at 2.4 GHz).
module sustep_sdm (
    input  logic        clk,        // ckv8
    input  logic        rst_n,      // reset released on ckv8
    input  logic        ckrd,       // CKR domain's clock, taken as data
    input  logic [13:0] w,          // fine word, 8 integer and 6 fractional bits
    output logic [7:0]  fine
);
    logic s1, s2;
    logic [13:0] wl;                // word taken from the CKR domain
    logic [5:0]  acc;
    logic [6:0]  sum;

    assign sum = {1'b0, acc} + {1'b0, wl[5:0]};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            {s2, s1} <= 2'b00;
            wl       <= 14'd8192;
            acc      <= '0;
            fine     <= 8'd128;
        end else begin
            {s2, s1} <= {s1, ckrd};
            if (s2 && !s1) wl <= w;                 // CKRD fell a ckv8 period ago
            acc  <= sum[5:0];
            fine <= (sum[6] && wl[13:6] != 8'hFF) ? wl[13:6] + 8'd1 : wl[13:6];
        end
endmodule
