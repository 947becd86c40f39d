`timescale 1ns/1ps
// SUSTEP QOFF learning rule (review R19), combinational: one period's TDC sample added to the sixths seen so
// far, and the QOFF they give, if any. Used by sustep_loop (state LEARN, which also makes FREF's sixth walk);
// a read-out bench can feed it the same captures.
//
// q0 toggles x sixths after the DCO's rising edge (the thermometer's origin), q0b (q0's master latch) x + 3
// sixths after it; q0 and q0b agree on [x, x + 3) and disagree on [x + 3, x + 6). A sample at sixth k marks k
// as agreeing or disagreeing. QOFF = c is taken when sixths c+1, c+2 have only agreed and c+4, c+5 only
// disagreed, and either sixth c or c+3 has given both answers (the toggle seen inside it: x in sixth c), or no
// sixth has and c has only agreed, c+3 only disagreed (x on or near c's start; within the walk between two
// samples). At most one c passes.
module sustep_qlearn (
    input  logic [2:0] k,           // sixth of the DCO period at FREF (sustep_readout)
    input  logic       agree,       // q0s == q0bs
    input  logic [5:0] m_a,         // sixths seen agreeing so far
    input  logic [5:0] m_d,         // ... disagreeing
    output logic [5:0] a_next,      // with this sample
    output logic [5:0] d_next,
    output logic       found,       // a QOFF is given
    output logic [2:0] qoff
);
    logic [5:0] a_only, d_only, mixed, cand;
    always_comb begin
        a_next = m_a | (agree ? 6'(1 << k) : 6'd0);
        d_next = m_d | (!agree ? 6'(1 << k) : 6'd0);
        a_only = a_next & ~d_next;
        d_only = d_next & ~a_next;
        mixed  = a_next & d_next;
        for (int c = 0; c < 6; c++)
            cand[c] = a_only[(c + 1) % 6] && a_only[(c + 2) % 6] && d_only[(c + 4) % 6] && d_only[(c + 5) % 6]
                      && (mixed[c] || mixed[(c + 3) % 6]
                          || (mixed == '0 && a_only[c] && d_only[(c + 3) % 6]));
        found = (cand != '0);
        qoff  = '0;
        for (int c = 5; c >= 0; c--) if (cand[c]) qoff = 3'(c);
    end
endmodule
