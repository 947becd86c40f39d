`timescale 1ns/1ps
// SUSTEP phase read-out: the DCO's edge count and phase at the reference edge (design review R1).
//
// Inputs are what the TDC latched at FREF's rising edge (th, q0s, q0bs, q1s) and what the counter's CML
// register took at CKR (cnt = bits 6..1 of the count at the q0 rise that CKR follows, so that count is
// 2*cnt+1). All of them were captured on CKRD and are stable for a whole reference period.
//
// Thermometer: th(k) = ph(k) > ph(k+3). FREF in sixth k after the rising crossing of ph0-ph3 gives the run
// of ones {k-2, k-1, k} (mod 6); k is the last one of the run. A code with bubbles is read from th[2:0]
// alone, the three independent differential decisions.
//
// Count: q0 toggles inside sixth QOFF (the counter's delay as seen by the TDC), q0b inside sixth QOFF+3.
// With s = k - QOFF (mod 6), FREF is at least a sixth of a period away from
//   - q0's and q1's transitions when s is 2, 3 or 4: the count mod 4 is {q1s, q0s};
//   - q0b's transition when s is 5, 0 or 1: q0bs is the parity of the nearest q0 transition j.
// For an odd j q1 is steady there, so j mod 4 = {q1s, 1}; for an even j, q1 toggles near FREF but CKR is
// then a whole DCO period from any q0 rise and certainly takes transition j+1.
// The CKR count is reconciled to the low bits mod 4 (it never matters which q0 rise CKR took), and the
// result is the number n of rising crossings of ph0-ph3 up to FREF, mod 128.
module sustep_readout (
    input  logic [5:0] th,
    input  logic       q0s,
    input  logic       q0bs,
    input  logic       q1s,
    input  logic [6:1] cnt,
    input  logic [2:0] qoff,    // sixth in which q0 toggles (0..5)
    output logic [2:0] k,       // sixth of the DCO period at FREF (0..5)
    output logic [6:0] n        // rising DCO crossings up to FREF, mod 128
);
    // Thermometer decode.
    always_comb begin
        unique case (th)
            6'b110001: k = 3'd0;
            6'b100011: k = 3'd1;
            6'b000111: k = 3'd2;
            6'b001110: k = 3'd3;
            6'b011100: k = 3'd4;
            6'b111000: k = 3'd5;
            default:
                unique case (th[2:0])
                    3'b001:  k = 3'd0;
                    3'b011:  k = 3'd1;
                    3'b111:  k = 3'd2;
                    3'b110:  k = 3'd3;
                    3'b100:  k = 3'd4;
                    default: k = 3'd5;   // 3'b000, and 3'b010 or 3'b101 that no phase order gives
                endcase
        endcase
    end

    logic [2:0] s;          // sixth relative to q0's transition
    logic [6:0] c_ckr;      // the count at CKR's q0 rise (odd)
    logic [6:0] c;          // the count as q0 shows it (for s = 2..4) or the nearest transition j (s = 5, 0, 1)
    logic [1:0] low;        // its value mod 4, from the TDC
    logic [1:0] d;          // (c_ckr - c) mod 4
    logic [3:0] ks;         // qoff + s - 1, to find the period of the nearest q0 transition

    always_comb begin
        s     = (k >= qoff) ? 3'(k - qoff) : 3'(k + 3'd6 - qoff);
        c_ckr = {cnt, 1'b1};
        ks    = 4'(qoff) + 4'(s);
        if (s >= 3'd2 && s <= 3'd4) begin
            // q0 and q1 are steady: the count of q0 transitions before FREF.
            low = {q1s, q0s};
            d   = 2'(c_ckr[1:0] - low);
            c   = c_ckr - ((d == 2'd0) ? 7'd4 : 7'(d));
            // FREF in a sixth before q0's transition of its own period: one crossing more than q0 shows.
            n   = (k < qoff) ? 7'(c + 7'd1) : c;
        end else begin
            if (q0bs) begin
                // j odd: q1 steady; CKR took q0 rise j or j+2.
                low = {q1s, 1'b1};
                d   = 2'(c_ckr[1:0] - low);
                c   = c_ckr - 7'(d);             // d is 0 or 2
            end else begin
                // j even: q1 toggles here, but CKR surely took q0 rise j+1.
                low = 2'b00;
                d   = 2'd1;
                c   = 7'(c_ckr - 7'd1);
            end
            // j's transition lies in sixth qoff of period j; FREF's sixth k may belong to the period after
            // (s = 1 past the wrap) or before (s = 5 before the wrap).
            if (s == 3'd1 && ks >= 4'd6)      n = 7'(c + 7'd1);
            else if (s == 3'd5 && qoff == 3'd0) n = 7'(c - 7'd1);
            else                                n = c;
        end
    end
endmodule
