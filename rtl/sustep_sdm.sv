`timescale 1ns/1ps
// SUSTEP fine-code sigma-delta (design review R7, R21), clocked by both edges of ckv8 = DCO/8.
//
// Crossing from the CKR domain: the loop writes the 8.6 fine word w on CKRD's falling edge and holds it for a
// whole reference period (10 ns). Here ckrd is taken as data into s1; the word is loaded at the first ckv8
// rise after s1 has seen the fall, i.e. 1 to 2 ckv8 periods after the write (1.7 to 3.5 ns at 4.6 GHz,
// 4.4 to 8.9 ns at 1.8 GHz): always inside the period in which w is held, and never at the write itself.
// s1 has a whole ckv8 period (1.7 ns or more) to settle before the load decision uses it, against a
// resolution time constant of some tens of ps.
//
// First order: the 6-bit fraction accumulates and each carry adds one fine code, so the mean fine code is
// w/64. Review R21: at ckv8's rate alone that is 2.25 to 4 updates a reference period (N = 18 to 32), and a
// period's mean is off by up to 1/M of a code. So the accumulator takes two steps at each rise of ckv8, one
// for each half of the ckv8 period that follows, and the code is shown half a ckv8 period at a time: 4.5 to 8
// updates a reference period, 6 at N = 24. The rise computes the code of the low half (fine_l, shown from the
// next fall) and of the following high half (held, then taken into fine_h at the fall, shown from the next
// rise); a half's code is therefore always one taken half a ckv8 period before it is shown, and the output mux
// switches only between steady registers (the usual two-edge output of a DDR interface).
module sustep_sdm (
    input  logic        clk,        // ckv8
    input  logic        rst_n,      // reset released on ckv8's rise
    input  logic        ckrd,       // CKR domain's clock, taken as data
    input  logic [13:0] w,          // fine word, 8 integer and 6 fractional bits
    output logic [7:0]  fine
);
    logic s1, s2;
    logic [13:0] wl;                // word taken from the CKR domain
    logic [5:0]  acc;
    logic [6:0]  sum1, sum2;        // the two steps of one rise
    logic [7:0]  fine_l, fine_h, hold_h;

    assign sum1 = {1'b0, acc} + {1'b0, wl[5:0]};
    assign sum2 = {1'b0, sum1[5:0]} + {1'b0, wl[5:0]};

    function automatic logic [7:0] code(input logic [7:0] base, input logic carry);
        return (carry && base != 8'hFF) ? base + 8'd1 : base;
    endfunction

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            {s2, s1} <= 2'b00;
            wl       <= 14'd8192;
            acc      <= '0;
            fine_l   <= 8'd128;
            hold_h   <= 8'd128;
        end else begin
            {s2, s1} <= {s1, ckrd};
            if (s2 && !s1) wl <= w;                 // CKRD fell a ckv8 period ago
            acc    <= sum2[5:0];
            fine_l <= code(wl[13:6], sum1[6]);      // the low half after this rise
            hold_h <= code(wl[13:6], sum2[6]);      // the high half after the next rise
        end

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) fine_h <= 8'd128;
        else        fine_h <= hold_h;

    assign fine = clk ? fine_h : fine_l;
endmodule
