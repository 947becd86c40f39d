`timescale 1ns/1ps
// SUSTEP loop: the CKR domain (architecture, "Loop" and "Sequences").
//
// Clocking: the TDC's and the counter's outputs are captured on CKRD's rising edge (they are stable 1 to 1.5 ns
// after FREF; CKRD comes about 2 ns after CKR). Everything else runs on CKRD's falling edge, half a reference
// period later: phase error, loop filter, sequences, and the fine word, which the sigma-delta takes over
// (sustep_sdm). A new code acts about one reference period after the FREF edge it answers.
//
// Phase error, in sixths of a DCO period: phe = 6*(R_R - R_V) - k - 3, i.e. R_R - R_V - eps - 1/2 with the
// TDC's sixth eps = k/6 (review R1: the lock point is half a period from the DCO edge that clocks q0, in the
// middle of a TDC step, so a quiet lock reads phe = 0). The filter takes it saturated to +/-7 sixths (review
// R24): a slipped count or a frequency error of more than a cycle a period moves the codes by at most a cycle's
// worth, in its direction, before the re-alignment. The phe output is saturated to +/-127.
// Loop filter in the period domain: W = FF + (16*P*phe + I*sum) >>> 14 in 1/64 of a fine code, with the
// set point's P and I from sustep_gains (alpha ~ 0.14, rho ~ alpha/32). The integrator takes a period's phase
// error only while the word is inside the fine range (anti-windup, review R24).
//
// Quiet lock (review R8, R21). Inside the TDC's zero step the loop is open: a frequency error walks the phase
// to a step's edge, where a +-1 reading kicks the word by 16*P >> 14 for one period (600 to 900 ppm of that
// period) and the integrator moves a step (about 30 ppm). The readings come in bursts, and the first reading of
// a burst marks the phase at an edge. Between two such marks T periods apart the phase came back to the same
// edge, or crossed the step (a sixth: 2*LO word x periods) to the other one, so the word the ring asks for is
// the mean of the words written over those T periods (all of them: kicks, spread kicks, trims, integrator
// steps), plus or minus 2*LO/T. The dead-zone trim moves the feed-forward word (with 4 more fractional bits)
// so that the word without its kicks is that mean, from a six-period division (four quotient bits a period).
// A burst starts a trim when the last one began with +-1 at least 8 periods before, after at least 4 readings
// of 0; the first burst after the reference was set (the loop closed, or the lock point moved) takes the
// middle of the step (LO: an error of at most LO/T) and needs 64 periods and 16 readings of 0. A burst whose
// trim is timed after 16 or more readings of 0 is a quiet burst: its kick is spread over 32 periods (P >> 15 a
// period, 20 to 40 ppm) and the filter takes none of its readings of that sign meanwhile, so that the periods
// of a settled lock stay within the switch row's 100 ppm; if the phase is still past the edge at its end, the
// spread kick goes on, three times at most, each time with the word one step (P >> 15) further. A reading of
// the other sign or past +-1 ends it. A burst that starts a trim without being quiet kicks as usual but is
// not integrated (the trim takes the drift).
// Feed-forward error (acquisition): the table's word may be off the ring by up to about 1% (the ring measured
// in another state, a drift). LEARN (below) measures it from its walk and corrects the word before the loop
// closes; the corrected word is kept for the set point (ffs) with its QOFF.
//
// Sequences (review R23 to R25):
//   - LOCK rises after 32 periods in TRACK with |phe| <= 1 (its counter at 31 or more while LOCK is low); STANDBY,
//     either watchdog and reset clear LOCK and its counter at once, asynchronously.
//   - LOL rises on a cycle slip (|phe| > 6), a fine word pinned at either end for 16 periods, or a watchdog event
//     (CKR stopped: the FREF watchdog; FREF or CKR stopped: the DCO watchdog), and falls when LOCK rises.
//     Each of them also re-aligns R_R to the DCO (ALIGN), keeping the codes and the integrator.
//   - N pins: a value counts once read alike on three periods. While tracking, a new N that names a programmed
//     set point loads it (LOCK falls, LOL does not rise); an N that names none (unprogrammed, or outside 18..32,
//     which the register port refuses to program) sets NO_SP and the loop goes on tracking the set point it has.
//     NO_SP falls when N names the tracked set point again or a set point loads.
//   - Wake reads N first (three fresh periods), then goes on with the frozen codes if N is unchanged, loads the
//     set point N names, or keeps the old set point with NO_SP.
//   - Kept words: while LOCK is high, each period that reads 0 (no kick, walk or trim under way) keeps the word
//     without its proportional part (FF + the integrator's share) as the set point's word, so a later load starts
//     from the state the lock reached. A warm start writes a set point's word and QOFF over the register port
//     (rs_valid): its next load takes them in place of LEARN and goes straight to ALIGN.
//   - QOFF (review R19), the sixth of the DCO period in which q0 toggles as the TDC sees it, is learned at a set
//     point's first load (LEARN) and kept for it, through standby, until the registers are written again.
//     Each period's sample (k, q0s == q0bs) marks sixth k as one where q0 and q0b agree or disagree, and
//     sustep_qlearn finds QOFF from the sixths seen. LEARN runs the DCO off its feed-forward word by the set
//     point's LO (half a sixth of walk a period), so that FREF's sixth k walks round the DCO period and each
//     sixth is sampled at two places. A feed-forward error e changes the walk r = e + offset; the offset is
//     one of +LO, none, -LO: when k reads alike six times (|r| under about a fifth of a sixth) it moves away
//     from the one in use (+LO or -LO to none, none to +LO); when k moves in three periods running (|r| about
//     3/4 or more) it steps against the walk's direction and the samples so far are dropped (a walk locked to
//     the sixths' grid samples each sixth at one place, too coarse for the boundary case of sustep_qlearn).
//     The first two periods after the load, and two after each change of offset, are not used. Periods 4 to 19
//     hold +LO and measure the feed-forward error: sum dk over them (k's moves, -2 to +3 sixths; the walk r =
//     e + 1/2 stays under 3 sixths a period for |e| up to 1% at N = 32) gives e = sum dk/16 - 1/2 sixths a
//     period, and at period 19 the word FF moves by -e*Q/4 = LO*sum(1 - 2*dk)/16 (with FF_EN); the walk then
//     runs on the corrected word, the samples of a walk that moved three periods running are dropped, and the
//     offset rules start at period 20 (no QOFF is taken before). The resolution is 1/16 sixth a period (0.03%
//     at N = 32, 0.06% at N = 18), which the loop pulls in without a slip. After 47
//     periods without a QOFF the loop goes on with the QOFF it had (the next load tries again). A QOFF c so
//     found leaves q0's toggle at least 1 - |r| sixths inside the read-out's range [c - 1, c + 2) (1.5 when
//     the toggle was seen inside sixth c).
//
// Rules for parts not built yet (second review of the plan; signoff/pending):
//   case 1: a set-point change scales the target's stored periods by the drift seen at the present lock
//           (integrator and fine word against the stored f_mid) before it chooses the band and fine word;
//   case 2: on wake the logic reads N first and loads that set point's band and gains (built, STBY below),
//           then measures f over 4 periods against that set point's prediction and applies the drift by
//           feed-forward (not built: wake re-aligns the frozen codes).
module sustep_loop (
    input  logic        ckrd,
    input  logic        rst_n,          // released on CKRD
    input  logic        standby_pin,    // asynchronous: clears LOCK at once (review case 4)
    // captured inputs
    input  logic [5:0]  th,
    input  logic        q0s,
    input  logic        q0bs,
    input  logic        q1s,
    input  logic [6:1]  cnt,
    input  logic [5:0]  n_pin,
    input  logic        bias_ok,
    // registers (SCLK domain, static while used) and the gain table (FREF domain, static while ready)
    input  logic        run,
    input  logic        ff_en,
    input  logic [5:0]  sp_n    [4],
    input  logic [4:0]  sp_band [4],
    input  logic        tb_ready,
    input  logic [3:0]  tb_ok,
    input  logic [25:0] tb_p    [4],
    input  logic [25:0] tb_i    [4],
    input  logic [13:0] tb_ff   [4],
    input  logic [13:0] tb_lo   [4],
    input  logic [3:0]  rs_valid,       // warm start (register port, static while used)
    input  logic [13:0] rs_w    [4],
    input  logic [2:0]  rs_q    [4],
    input  logic        wd_fire,        // FREF domain: CKR stopped outside standby
    input  logic        wv_fire,        // ckv8 domain: FREF or CKR stopped outside standby
    // outputs
    output logic [4:0]  band,
    output logic [13:0] w,              // fine word to the sigma-delta, 8.6
    output logic        toff,
    output logic        lock,
    output logic        lol,
    output logic        nosp,
    output logic [2:0]  state,
    output logic [7:0]  phe_out,
    output logic        closed,
    output logic        ckr_tog,        // toggles every period, for the watchdogs
    output logic [2:0]  qoff,           // the QOFF in use (read through the QOFF register)
    output logic        qvalid,         // ... learned for the loaded set point
    output logic [13:0] kept_w  [4],    // the word, QOFF and valid bit kept per set point (read by the port)
    output logic [2:0]  kept_q  [4],
    output logic [3:0]  kept_v
);
    // ---- capture on CKRD's rising edge
    logic [5:0] th_c;
    logic       q0_c, q0b_c, q1_c;
    logic [6:1] cnt_c;
    always_ff @(posedge ckrd or negedge rst_n)
        if (!rst_n) {th_c, q0_c, q0b_c, q1_c, cnt_c} <= '0;
        else        {th_c, q0_c, q0b_c, q1_c, cnt_c} <= {th, q0s, q0bs, q1s, cnt};

    // ---- synchronisers (on the falling edge, like the rest)
    logic       ck;
    assign ck = ~ckrd;
    logic [5:0] n_s;
    logic       sb_s, run_s, ffen_s, rdy_s, bok_s, wd_s, wv_s;
    sustep_sync #(.W(6))                u_n  (.clk(ck), .rst_n(rst_n), .d(n_pin), .q(n_s));
    sustep_sync #(.W(1), .INIT(1'b1))   u_sb (.clk(ck), .rst_n(rst_n), .d(standby_pin), .q(sb_s));
    sustep_sync #(.W(6))                u_c  (.clk(ck), .rst_n(rst_n),
                                              .d({run, ff_en, tb_ready, bias_ok, wd_fire, wv_fire}),
                                              .q({run_s, ffen_s, rdy_s, bok_s, wd_s, wv_s}));

    // ---- read-out
    logic [2:0] k;
    logic [6:0] n7;
    sustep_readout u_ro (.th(th_c), .q0s(q0_c), .q0bs(q0b_c), .q1s(q1_c), .cnt(cnt_c), .qoff(qoff),
                         .k(k), .n(n7));

    // ---- state
    typedef enum logic [2:0] {STBY = 3'd0, IDLE = 3'd1, LOAD = 3'd2, ALIGN = 3'd3, TRACK = 3'd4, LEARN = 3'd5} st_t;
    st_t st, st_saved;
    // R_R - R_V, the phase difference in cycles (review R26: one small register in place of R_R and the unwrapped
    // R_V). ALIGN sets it to 1; in TRACK a period moves it by N - (0 .. 127) from within +-2 (|phe| <= 6), so it
    // stays inside +-170 there, and a period past +-1 cycle re-aligns. Outside TRACK no output reads it. 10 bits
    // (+-512) keep every TRACK value of the former 16-bit registers' difference.
    logic signed [9:0] dd;
    logic [6:0]  n7_prev;
    logic [5:0]  nsp;               // N of the loaded set point
    logic [5:0]  n_cur, n_last;     // N pins, once three periods alike
    logic [1:0]  n_same;
    logic        n_ok;              // n_cur is the N pins' present value (read alike for four periods)
    logic [13:0] ffw;
    logic [25:0] pg, ig;
    logic signed [19:0] sum;        // integrated phase error, sixths
    logic signed [44:0] isum;       // I*sum, loaded and stepped with sum (|I| < 2^26, |sum| <= 262143)
    logic [5:0]  lock_n;            // periods in TRACK with |phe| <= 1 (asynchronously cleared with LOCK)
    logic [4:0]  pin_n;
    logic [1:0]  align_n;
    logic signed [3:0] poff;        // lock-point offset left by the alignment, sixths (walked back to 0)
    logic [2:0]  walk_n;
    logic [1:0]  cur_s;             // the loaded set point
    logic [13:0] low;               // its learning offset
    logic [2:0]  qsp [4];           // QOFF learned per set point
    logic [3:0]  qv;                // ... and whether it has been
    logic [5:0]  learn_n;
    logic [1:0]  lo_sel;            // the learning offset: 0 +LO, 1 none, 2 -LO
    logic [2:0]  k_prev;
    logic [2:0]  stay_n;            // periods in which k has not moved
    logic [1:0]  mv_n;              // periods running in which k has moved
    logic        moved, too_slow, too_fast, fwd;
    logic [1:0]  hold_n;            // periods left before the walk is judged again
    logic [2:0]  dk;
    logic [5:0]  m_a, m_d;          // sixths seen agreeing, disagreeing
    logic signed [21:0] fe_acc;     // LEARN: the walk's excess over LO, sum of LO*(1 - 2*dk) (feed-forward error)
    logic        fe_fast;           // ... k moved in three periods running inside the measurement
    logic [13:0] ffs [4];           // the corrected feed-forward word per set point (valid with qv)
    logic [3:0]  ffr;               // the feed-forward word's trimmed fraction, 1/16 of its LSB
    logic [9:0]  tz;                // TRACK: periods since the last burst began or the reference was set (1023)
    logic [4:0]  zr;                // zero readings in a row (to 31)
    logic        nz_prev;           // the last period's reading was not 0
    logic        bsg, bok, bval;    // the last burst: its sign; it began with +-1 and its interval is clean;
                                    // one has come since the loop closed (or the lock point last moved)
    logic signed [19:0] sw;         // sum of the words written since it began, less sref, 1/64 code x periods
    logic [13:0] sref;              // the base word when it began
    logic [4:0]  sk_n;              // quiet burst: periods of the spread kick left
    logic        sk_s;              // ... its sign: 1 for a reading of -1 (the word moves down)
    logic [1:0]  sk_r;              // ... times it was renewed (the phase still past the edge at its end)
    logic        nint;              // the burst under way started a trim: the integrator does not take it
    logic [2:0]  dv_n;              // trim division: steps left (four quotient bits a period)
    logic [10:0] dv_r;              // partial remainder
    logic [23:0] dv_q;              // dividend bits still to bring down, then the quotient (1/16 of the LSB)
    logic [9:0]  dv_t;              // divisor: periods between the two bursts
    logic        dv_s;              // the quotient's sign: 1 lowers the word
    logic signed [14:0] dv_o;       // the whole part of the trim: sref - the base word at the burst
    logic [1:0]  pz;                // lock-point walk: periods since the feed-forward pulse (3, 2, 1)
    logic        psg;               // its sign: 1 for a pulse down (poff below 0, stepping up)

    logic signed [9:0]  dd_next;
    logic signed [13:0] phd;        // phase difference, sixths: 6*dd_next - k - 3 - poff, inside +-3081
    logic signed [3:0]  phe;        // saturated to +/-7
    logic signed [3:0]  phe_f;      // ... as the filter takes it (0 where the quiet rules take the reading)
    logic signed [19:0] sum_next;
    logic signed [3:0]  dsum;       // sum_next - sum: the integrator's step, -7 .. 7 (phe_f, or less at its limit)
    logic signed [44:0] isum_next;  // I*sum_next = I*sum + I*dsum
    logic signed [45:0] acc;        // 16*P*phe + I*sum: |P|, |I| < 2^26, |phe| <= 7, |sum| < 2^18, below 2^45
    logic signed [15:0] ffk;        // FF with the spread kick
    logic signed [32:0] wn;         // FF + acc >>> 14, before the range is applied (acc >>> 14 below 2^31)
    logic [13:0] w_next;
    logic        clamped;           // the word is held at an end of the fine range
    logic [1:0]  hit_s;
    logic        hit;
    logic [5:0]  a_next, d_next;
    logic        found;
    logic [2:0]  c_q;               // the QOFF the samples give
    logic [14:0] w_lo;              // FF +/- LO, before the range is applied
    logic signed [3:0]  dks;        // k's move this period, -2 .. 3 sixths (3 is taken as +3)
    logic [16:0] fe_mag;            // LO * |1 - 2*dks|
    logic signed [21:0] fe_next;
    logic signed [21:0] ff_corr;    // FF + fe_next/8, before the range is applied
    logic [10:0] ks;                // the spread kick's step: P >> 15, about a 32nd of a reading's kick
    logic [11:0] lo2;               // 2*LO: a sixth a period (capped)
    logic signed [20:0] num;        // the sum of words the drift asks for over the interval, less T*sref
    logic signed [20:0] sw_next;
    logic        nz, nz_b, pm1, same, quiet, in_sk, tr_start, walk_mask, ign;
    logic [10:0] r [5];             // division: the four restoring steps of a period
    logic [3:0]  qb;
    logic [23:0] fw_mag;            // the trim's magnitude: the quotient (20.4 bits) or a renewed kick's step ks
    logic        fw_neg;            // ... its sign: 1 lowers the word
    logic signed [24:0] fw_trim;    // {ffw, ffr} + the trim, before the range is applied
    logic signed [15:0] w_pul;      // the word with the lock-point walk's pulse, before the range is applied

    // A gain (P or I, 26 bits) times the magnitude of a phase error or integrator step e (at most 7): three
    // shifted copies of the gain, in place of a general product. The caller adds it inverted with a carry in
    // when e < 0 (a negation folded into its adder).
    function automatic logic [28:0] gain7(input logic [25:0] g, input logic signed [3:0] e);
        logic [2:0] m;
        m = e[3] ? 3'(-e) : 3'(e);
        return (m[0] ? 29'(g) : 29'd0) + (m[1] ? 29'({g, 1'b0}) : 29'd0) + (m[2] ? 29'({g, 2'b0}) : 29'd0);
    endfunction

    always_comb begin
        dd_next  = dd + 10'(nsp) - 10'(7'(n7 - n7_prev));
        phd      = 14'sd6 * 14'(dd_next) - 14'(k) - 14'sd3 - 14'(poff);
        phe      = (phd > 14'sd7) ? 4'sd7 : (phd < -14'sd7) ? -4'sd7 : 4'(phd);
        // Quiet lock (review R8; header): a +-1 reading that starts a trim after 16 or more readings of 0 begins a
        // quiet burst. Its kick is spread over 32 periods (ks a period, about a 32nd of a reading's kick) and the
        // filter takes none of its readings of that sign while it lasts (nor the reading that starts it); a
        // reading of the other sign or past +-1 ends it. The walk's transitional reading (pz = 2) is not taken
        // either.
        nz        = (phe != 4'sd0);
        pm1       = (phe == 4'sd1) || (phe == -4'sd1);
        walk_mask = (st == TRACK) && pz == 2'd2 && (phe >= -4'sd1) && (phe <= 4'sd1);
        nz_b      = nz && !walk_mask;      // a reading the burst bookkeeping sees
        same = ((phe < 0) == bsg);
        ks   = (pg[25:15] > 11'd63) ? 11'd63 : pg[25:15];
        lo2  = (low > 14'd2047) ? 12'd4095 : 12'({low, 1'b0});
        // The trim's estimate (header): over the T periods since the last burst began the phase came back to the
        // same edge, or crossed the step (a sixth, 2*LO word x periods) to the other: the word the drift asks for
        // is the mean of the words written, plus or minus 2*LO/T.
        // For the first burst after the loop closed (or the lock point last moved) the phase started somewhere
        // inside the step: the estimate takes the middle, half a sixth (LO), an error of at most LO/T.
        num  = 21'(sw) + (!bval ? ((phe < 0) ? -21'(signed'({1'b0, low})) : 21'(signed'({1'b0, low})))
                          : same ? 21'sd0 : (phe < 0) ? -21'(signed'({1'b0, lo2})) : 21'(signed'({1'b0, lo2})));
        // A burst starts a trim when the last one began T >= 8 periods before with a +-1, after 4 or more
        // readings of 0; or when it is the first since the reference was set, T >= 64 periods before, after 16 or
        // more. It is a quiet burst after 16 or more readings of 0.
        tr_start  = (st == TRACK) && pm1 && tz != 10'd1023 && poff == 4'sd0 && pz == 2'd0 && sk_n == 5'd0
                    && dv_n == 3'd0 && ((bval && bok && zr >= 5'd4 && tz >= 10'd8)
                                        || (!bval && zr >= 5'd16 && tz >= 10'd64));
        quiet     = tr_start && zr >= 5'd16;
        in_sk     = (sk_n != 5'd0) && pm1 && ((phe < 0) == sk_s);
        ign       = quiet || in_sk || walk_mask;
        phe_f     = ign ? 4'sd0 : phe;
        // a burst that started a trim (not a quiet one) still kicks, but its readings of that sign are not
        // integrated: the trim takes the drift
        sum_next = sum + (((tr_start || (nint && pm1 && same)) && !ign) ? 20'sd0 : 20'(phe_f));
        if (sum_next > 20'sd262143)       sum_next = 20'sd262143;
        else if (sum_next < -20'sd262143) sum_next = -20'sd262143;
        // Incremental integral term (review R39): isum holds I*sum, so the period's product is I times the step
        // (at most 7) instead of I times the whole 20-bit sum; both products are three shifted copies of a gain.
        dsum      = 4'(sum_next - sum);
        isum_next = isum + (45'(gain7(ig, dsum)) ^ {45{dsum[3]}}) + 45'(dsum[3]);
        acc       = 46'(isum_next) + (46'({gain7(pg, phe_f), 4'd0}) ^ {46{phe_f[3]}}) + 46'(phe_f[3]);
        // the feed-forward word with the spread kick (a narrow add ahead of the filter's)
        ffk      = 16'(signed'({1'b0, ffw}))
                 + ((quiet || (sk_n != 5'd0 && (!nz || in_sk))) ? ((quiet ? (phe < 0) : sk_s) ? -16'(signed'({1'b0, ks}))
                                                                   : 16'(signed'({1'b0, ks}))) : 16'sd0);
        wn       = 33'(ffk) + 33'(acc >>> 14);
        clamped  = (wn < 0) || (wn > 33'sd16383);
        w_next   = (wn < 0) ? 14'd0 : (wn > 33'sd16383) ? 14'd16383 : 14'(wn);
        // The programmed set point whose N the pins name.
        hit = 1'b0; hit_s = '0;
        for (int s = 3; s >= 0; s--)
            if (tb_ok[s] && sp_n[s] == n_cur) begin hit = 1'b1; hit_s = 2'(s); end
        w_lo = (lo_sel == 2'd0) ? 15'(ffw) + 15'(low) : (lo_sel == 2'd1) ? 15'(ffw)
             : (ffw >= low) ? 15'(ffw - low) : 15'd0;
        // LEARN's measurement of the feed-forward error: each period at +LO adds LO*(1 - 2*dk), so that after
        // sixteen periods fe/16 = LO*(16 - 2*sum dk)/16 = -(sum dk/16 - 1/2) * Q/4, the word that cancels the
        // walk's rate less LO's half sixth (Q/4 is a sixth a period).
        dks     = (dk <= 3'd3) ? 4'(signed'({1'b0, dk})) : 4'(signed'({1'b0, dk})) - 4'sd6;
        fe_mag  = (dks == 4'sd0 || dks == 4'sd1) ? 17'(low)
                : (dks == -4'sd1 || dks == 4'sd2) ? 17'(low) + 17'({low, 1'b0}) : 17'(low) + 17'({low, 2'b0});
        fe_next = (dks >= 4'sd1) ? fe_acc - 22'(fe_mag) : fe_acc + 22'(fe_mag);
        ff_corr = 22'(signed'({1'b0, ffw})) + 22'(fe_next >>> 4);
        // The running sum of the words written (the register w: the word that acted over the last period)
        sw_next = 21'(sw) + 21'(signed'({1'b0, w})) - 21'(signed'({1'b0, sref}));
        r[0] = dv_r;
        for (int j = 0; j < 4; j++) begin
            qb[3 - j] = ({r[j][9:0], dv_q[23 - j]} >= {1'b0, dv_t});
            r[j + 1]  = qb[3 - j] ? {r[j][9:0], dv_q[23 - j]} - {1'b0, dv_t} : {r[j][9:0], dv_q[23 - j]};
        end
        // (a renewed spread kick moves the word by one more step ks the same way: the drift was larger)
        // The trim's last step adds dv_o and the signed quotient, a renewed kick the signed step; either sign
        // is taken as the inverted magnitude plus one carried in, so one adder serves both.
        fw_mag  = (dv_n == 3'd1) ? {dv_q[19:0], qb} : 24'({ks, 4'd0});
        fw_neg  = (dv_n == 3'd1) ? dv_s : sk_s;
        fw_trim = 25'(signed'({1'b0, ffw, ffr})) + ((dv_n == 3'd1) ? 25'(dv_o <<< 4) : 25'sd0)
                + (25'({1'b0, fw_mag}) ^ {25{fw_neg}}) + 25'(fw_neg);
        // the lock-point walk's pulse: the word moved by a sixth's worth (2*LO) for one period
        w_pul = (poff < 4'sd0) ? 16'(w_next) - 16'(lo2) : 16'(w_next) + 16'(lo2);
    end

    // QOFF learning: this period's sample and the QOFF the samples give
    sustep_qlearn u_ql (.k(k), .agree(q0_c == q0b_c), .m_a(m_a), .m_d(m_d), .a_next(a_next), .d_next(d_next),
                        .found(found), .qoff(c_q));

    logic phe_small, phe_big, lock_set, slip, pinned, wd_evt;
    logic kill, lock_kill, lock_q;  // LOCK (below)
    assign moved    = (k != k_prev);
    assign too_slow = !moved && stay_n == 3'd5;        // k read alike six times
    assign too_fast = moved && mv_n >= 2'd2;           // k moved in three periods running
    assign dk       = (k >= k_prev) ? 3'(k - k_prev) : 3'(k + 3'd6 - k_prev);
    assign fwd      = (dk <= 3'd3);                    // FREF later in the DCO period: the DCO is fast
    assign phe_small = (phe >= -4'sd1) && (phe <= 4'sd1);
    assign phe_big   = (phd > 14'sd6) || (phd < -14'sd6);      // more than one DCO cycle
    assign n_ok      = (n_same == 2'd3);
    assign lock_set  = (st == TRACK) && lock_n >= 6'd31 && phe_small && !lock_kill;
    assign slip      = (st == TRACK) && phe_big;
    assign pinned    = (st == TRACK) && pin_n == 5'd16;
    assign wd_evt    = wd_s || wv_s;

    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n) begin
            st <= STBY; st_saved <= IDLE; toff <= 1'b1;
            dd <= '0; n7_prev <= '0; nsp <= 6'd32; n_cur <= '0; n_last <= '0; n_same <= '0;
            ffw <= 14'd8192; w <= 14'd8192; band <= 5'd16; pg <= '0; ig <= '0; sum <= '0; isum <= '0;
            lol <= 1'b0; nosp <= 1'b0; pin_n <= '0; align_n <= '0; poff <= '0; walk_n <= '0;
            phe_out <= '0; ckr_tog <= 1'b0;
            cur_s <= '0; low <= '0; qv <= '0; learn_n <= '0; m_a <= '0; m_d <= '0; qoff <= '0; qvalid <= 1'b0;
            lo_sel <= '0; k_prev <= '0; stay_n <= '0; mv_n <= '0; hold_n <= '0;
            fe_acc <= '0; fe_fast <= 1'b0; ffr <= '0;
            tz <= '0; zr <= '0; nz_prev <= 1'b0; bsg <= 1'b0; bok <= 1'b0; bval <= 1'b0; sw <= '0; sref <= '0;
            sk_n <= '0; sk_s <= 1'b0; sk_r <= '0; nint <= 1'b0; dv_n <= '0; dv_r <= '0; dv_q <= '0; dv_t <= '0; dv_s <= 1'b0;
            dv_o <= '0;
            pz <= '0; psg <= 1'b0;
            for (int i = 0; i < 4; i++) begin qsp[i] <= '0; ffs[i] <= '0; end
        end else begin
            ckr_tog <= ~ckr_tog;
            dd      <= dd_next;
            n7_prev <= n7;
            // The phase error is shown while the loop tracks; 0 otherwise (R_R is not aligned then).
            phe_out <= (st != TRACK) ? 8'sd0 : (phd > 14'sd127) ? 8'sd127 : (phd < -14'sd127) ? -8'sd127 : 8'(phd);

            // N pins: a new value counts once it has been read alike on three periods.
            n_last <= n_s;
            n_same <= (n_s != n_last) ? 2'd0 : (n_same == 2'd3) ? 2'd3 : n_same + 2'd1;
            if (n_same >= 2'd2) n_cur <= n_last;

            // LOL: a cycle slip, the fine word pinned for 16 periods, or a watchdog event; held until LOCK rises.
            if (wd_evt || slip || pinned) lol <= 1'b1;
            else if (lock_set)            lol <= 1'b0;

            // The registers were written: the table is computed again, and every set point learns QOFF again.
            if (!rdy_s) qv <= '0;

            if (sb_s) begin
                // Standby: codes, integrator and table frozen; then the tails are gated (ten = !(STANDBY & toff)).
                // The N pins are read afresh on wake.
                if (st != STBY) st_saved <= st;
                st     <= STBY;
                toff   <= 1'b1;
                n_same <= '0;
            end else unique case (st)
                STBY: if (bok_s) begin
                    toff <= 1'b0;
                    // Wake reads N first: the same N goes on from its frozen codes and integrator, re-aligned; a
                    // new N loads its own set point (drift measurement on wake: not built yet); an N that names
                    // none keeps the old set point and sets NO_SP.
                    if (n_ok && (rdy_s || !(st_saved == TRACK || st_saved == ALIGN) || n_cur == nsp)) begin
                        if ((st_saved == TRACK || st_saved == ALIGN) && n_cur == nsp) begin
                            st <= ALIGN; align_n <= '0;
                        end else if (st_saved == TRACK || st_saved == ALIGN) begin
                            if (hit) st <= LOAD;
                            else begin nosp <= 1'b1; st <= ALIGN; align_n <= '0; end
                        end else if (st_saved == LOAD || st_saved == LEARN) st <= LOAD;
                        else st <= IDLE;
                    end
                end
                IDLE: if (run_s && rdy_s && n_ok) begin
                    if (hit) st <= LOAD;
                    else nosp <= 1'b1;                      // band search for an unprogrammed N: not built yet
                end
                LOAD: begin
                    if (!rdy_s || !n_ok) ;                  // table being computed, or N moving: wait
                    else if (hit) begin
                        nosp  <= 1'b0;
                        band  <= sp_band[hit_s];
                        // the feed-forward word as LEARN corrected it, once learned; else the table's
                        ffw   <= !ffen_s ? 14'd8192 : qv[hit_s] ? ffs[hit_s] : tb_ff[hit_s];
                        w     <= !ffen_s ? 14'd8192 : qv[hit_s] ? ffs[hit_s] : tb_ff[hit_s];
                        ffr   <= '0;
                        pg    <= tb_p[hit_s];
                        ig    <= tb_i[hit_s];
                        nsp   <= n_cur;
                        sum   <= '0;
                        isum  <= '0;
                        cur_s <= hit_s;
                        low   <= tb_lo[hit_s];
                        align_n <= '0;
                        if (qv[hit_s]) begin
                            qoff <= qsp[hit_s]; qvalid <= 1'b1;
                            st   <= ALIGN;
                        end else if (rs_valid[hit_s]) begin
                            // warm start: the restored word and QOFF stand in for LEARN
                            qoff <= rs_q[hit_s]; qvalid <= 1'b1;
                            qsp[hit_s] <= rs_q[hit_s]; ffs[hit_s] <= rs_w[hit_s]; qv[hit_s] <= 1'b1;
                            if (ffen_s) begin ffw <= rs_w[hit_s]; w <= rs_w[hit_s]; end
                            st   <= ALIGN;
                        end else begin
                            qvalid <= 1'b0;
                            learn_n <= '0; m_a <= '0; m_d <= '0; lo_sel <= '0; stay_n <= '0; mv_n <= '0; hold_n <= '0;
                            fe_acc <= '0; fe_fast <= 1'b0;
                            st   <= LEARN;
                        end
                    end else begin
                        nosp <= 1'b1;
                        st   <= IDLE;
                    end
                end
                LEARN: begin
                    // The word FF + LO makes FREF's sixth walk, about half a sixth a period. A walk that reads k
                    // alike six times, or moves it three periods running, takes another offset (see the
                    // header); for two periods after a change the walk is not judged and no sample is taken.
                    learn_n <= learn_n + 6'd1;
                    k_prev  <= k;
                    w <= (w_lo > 15'd16383) ? 14'd16383 : 14'(w_lo);
                    // The feed-forward error: the walk over periods 4 to 11 (+LO held, its word acting in full)
                    // less LO's half sixth a period; at 11 the word moves by it (FF_EN only), the walk is not
                    // judged for two periods, and the samples of a walk that moved three periods running are
                    // dropped. The offset rules below start at period 12.
                    if (learn_n >= 6'd4 && learn_n <= 6'd19) fe_acc <= fe_next;
                    if (learn_n >= 6'd4 && too_fast) fe_fast <= 1'b1;
                    if (learn_n == 6'd19) begin
                        if (ffen_s) ffw <= (ff_corr < 0) ? 14'd0 : (ff_corr > 22'sd16383) ? 14'd16383 : 14'(ff_corr);
                        if (fe_fast || too_fast) begin m_a <= '0; m_d <= '0; end
                        hold_n <= 2'd2; stay_n <= '0; mv_n <= '0;
                    end else if (learn_n < 6'd2 || hold_n != 2'd0) begin
                        hold_n <= (hold_n == 2'd0) ? 2'd0 : hold_n - 2'd1;
                        stay_n <= '0; mv_n <= '0;
                    end else if (learn_n >= 6'd20 && (too_slow || too_fast)) begin
                        // slow: away from the offset in use (LO cancelled by the error: none; none: +LO);
                        // fast: against the walk's direction; the samples of a fast walk are dropped
                        if (too_slow) lo_sel <= (lo_sel == 2'd1) ? 2'd0 : 2'd1;
                        else if (fwd) lo_sel <= (lo_sel == 2'd2) ? 2'd2 : lo_sel + 2'd1;
                        else          lo_sel <= (lo_sel == 2'd0) ? 2'd0 : lo_sel - 2'd1;
                        if (too_fast) begin m_a <= '0; m_d <= '0; end
                        hold_n <= 2'd2; stay_n <= '0; mv_n <= '0;
                    end else begin
                        stay_n <= moved ? 3'd0 : stay_n + 3'd1;
                        mv_n   <= moved ? mv_n + 2'd1 : 2'd0;
                        m_a <= a_next; m_d <= d_next;
                    end
                    if (!run_s) st <= IDLE;
                    else if (learn_n >= 6'd20 && hold_n == 2'd0 && !too_fast && found) begin
                        qoff <= c_q; qvalid <= 1'b1;
                        qsp[cur_s] <= c_q; qv[cur_s] <= rdy_s; ffs[cur_s] <= ffw;
                        w <= ffw; st <= ALIGN; align_n <= '0;
                    end else if (learn_n == 6'd47) begin
                        w <= ffw; st <= ALIGN; align_n <= '0;   // not learned: the QOFF it had
                    end
                end
                ALIGN: begin
                    // The new codes act within a period; then R_R is set a whole cycle ahead and the offset
                    // poff = 3 - k takes up the fraction, so that the loop closes at phe = 0. TRACK walks poff back
                    // to 0, a sixth each 4 periods, so the loop settles at the lock point of review R1 (each step
                    // with a pulse of the word that moves the DCO's phase by the same sixth: no phase error).
                    // A watchdog event still seen holds the alignment.
                    align_n <= wd_evt ? 2'd0 : align_n + 2'd1;
                    pin_n   <= '0;
                    if (align_n == 2'd1 && !wd_evt) begin
                        dd     <= 10'sd1;          // R_R set a whole cycle ahead of R_V
                        poff   <= 4'sd3 - 4'(signed'({1'b0, k}));
                        walk_n <= '0;
                        bval   <= 1'b0; nz_prev <= 1'b0; tz <= '0; zr <= '0; sw <= '0; sref <= w; dv_n <= '0; pz <= '0; sk_n <= '0; nint <= 1'b0;
                        st     <= TRACK;
                    end
                    if (!run_s) st <= IDLE;
                end
                TRACK: begin
                    walk_n <= walk_n + 3'd1;
                    // The lock-point walk: a pulse of the word moves the DCO's phase a sixth in one period (2*LO,
                    // feed-forward), and poff follows two periods later, when the pulse has acted (its latency is
                    // 1.7 to 2.2 periods), so that the phase error does not move and the integrator takes nothing.
                    pz <= (pz == 2'd0) ? 2'd0 : pz - 2'd1;
                    if (walk_n[1:0] == 2'd3 && phe_small && poff != 4'sd0 && pz == 2'd0) begin
                        pz <= 2'd3; psg <= (poff < 4'sd0);
                    end
                    // a burst before the step is no reference for a trim (the pulse's size is the table's)
                    if (pz == 2'd2) poff <= psg ? poff + 4'sd1 : poff - 4'sd1;
                    // the kept word follows a settled lock
                    if (lock && !nz && pz == 2'd0 && sk_n == 5'd0 && dv_n == 3'd0 && !clamped && !wd_evt)
                        ffs[cur_s] <= w_next;
                    if (!wd_evt) begin
                        // A stopped clock is not a phase error: it never reaches the filter.
                        // anti-windup; the readings the quiet rules take reach it as 0
                        if (!clamped) begin sum <= sum_next; isum <= isum_next; end
                        w     <= (pz == 2'd0 && walk_n[1:0] == 2'd3 && phe_small && poff != 4'sd0)
                                 ? ((w_pul < 0) ? 14'd0 : (w_pul > 16'sd16383) ? 14'd16383 : 14'(w_pul)) : w_next;
                        pin_n <= clamped ? ((pin_n == 5'd16) ? 5'd16 : pin_n + 5'd1) : 5'd0;
                        // The dead-zone trim (header): bursts of readings and the periods between them.
                        nz_prev <= nz_b;
                        zr      <= nz_b ? 5'd0 : (zr == 5'd31) ? 5'd31 : zr + 5'd1;
                        // a spread kick whose reading is still past the edge at its end goes on, three times at
                        // most, and the word moves by one more step each time
                        if (sk_n != 5'd0) begin
                            sk_n <= (nz && !in_sk) ? 5'd0 : (sk_n == 5'd1 && in_sk && sk_r != 2'd3) ? 5'd31 : sk_n - 5'd1;
                            if (sk_n == 5'd1 && in_sk && sk_r != 2'd3) begin
                                sk_r <= sk_r + 2'd1;
                                if (dv_n == 3'd0)
                                    {ffw, ffr} <= (fw_trim < 0) ? 18'd0 : (fw_trim > 25'sd262143) ? 18'h3FFFF : 18'(fw_trim);
                            end
                        end
                        if (!nz_b || !(pm1 && same)) nint <= 1'b0;
                        tz <= (tz == 10'd1023) ? 10'd1023 : tz + 10'd1;
                        if (tz != 10'd1023) sw <= (sw_next > 21'sd524287) ? 20'sd524287 : (sw_next < -21'sd524287) ? -20'sd524287
                            : 20'(sw_next);
                        if (sw_next > 21'sd524287 || sw_next < -21'sd524287) bok <= 1'b0;
                        if (pz == 2'd2) begin
                            // the lock point moves: the reference is set again (the pulse's size is the table's)
                            bval <= 1'b0; tz <= '0; sw <= '0; sref <= w;
                        end else if (nz_b && !nz_prev && !in_sk) begin
                            // a burst begins: its time and the words since the last one give the trim
                            if (tr_start) begin
                                dv_n <= 3'd6; dv_r <= '0; dv_t <= tz; dv_s <= (num < 0);
                                dv_q <= {((num < 0) ? 20'(-num) : 20'(num)), 4'd0};
                                dv_o <= 15'(signed'({1'b0, sref})) - 15'(signed'({1'b0, w}));
                            end
                            if (quiet) begin sk_n <= 5'd31; sk_s <= (phe < 0); sk_r <= '0; end
                            nint <= tr_start && !quiet;
                            tz <= 10'd1; sw <= '0; sref <= w; bsg <= (phe < 0); bval <= 1'b1; bok <= pm1;
                        end
                    end
                    // four quotient bits a period; the last step moves the word
                    if (dv_n != 3'd0) begin
                        dv_n <= dv_n - 3'd1;
                        dv_r <= r[4];
                        dv_q <= {dv_q[19:0], qb};
                        if (dv_n == 3'd1)
                            {ffw, ffr} <= (fw_trim < 0) ? 18'd0 : (fw_trim > 25'sd262143) ? 18'h3FFFF : 18'(fw_trim);
                    end
                    if (!run_s) st <= IDLE;
                    else if (wd_evt || slip || pinned) begin
                        // Re-align, keeping the codes and the integrator (review R24).
                        st <= ALIGN; align_n <= '0;
                    end else if (n_ok && n_cur != nsp && rdy_s) begin
                        if (hit) st <= LOAD;            // planned change: LOCK falls, LOL does not rise
                        else nosp <= 1'b1;              // no set point for this N: keep tracking
                    end else if (n_ok && n_cur == nsp) nosp <= 1'b0;
                end
                default: st <= IDLE;
            endcase
        end

    // LOCK: |phe| <= 1 step for 32 periods in TRACK. Cleared at once by STANDBY or by either watchdog (review
    // case 4, R22), and by a phase error of more than two steps or leaving TRACK. Its counter is cleared with it
    // (review R23), and LOCK sets whenever the counter is at 31 or more while LOCK is low.
    // LOCK and its counter are cleared by reset alone (review R38: a clear that STANDBY holds from power-up gets
    // no edge from RESET_N). STANDBY or a watchdog sets lock_kill at once, which holds the pin and lock_set low;
    // the first edge after they fall clears LOCK and counts from a cleared counter, as an asynchronous clear of
    // both would (synthesis takes one asynchronous control a flop).
    assign kill = standby_pin | wd_fire | wv_fire;
    always_ff @(posedge ck or posedge kill)
        if (kill) lock_kill <= 1'b1;
        else      lock_kill <= 1'b0;
    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n) begin
            lock_q <= 1'b0;
            lock_n <= '0;
        end else if (lock_kill) begin
            lock_q <= 1'b0;
            lock_n <= (st == TRACK && phe_small) ? 6'd1 : 6'd0;
        end else begin
            lock_n <= (st == TRACK && phe_small) ? ((lock_n == 6'd32) ? 6'd32 : lock_n + 6'd1) : 6'd0;
            if (st != TRACK || phe > 4'sd2 || phe < -4'sd2) lock_q <= 1'b0;
            else if (lock_set) lock_q <= 1'b1;
        end
    assign lock = lock_q & ~lock_kill;

    assign state  = st;
    assign kept_w = ffs;
    assign kept_q = qsp;
    assign kept_v = qv;
    assign closed = (st == TRACK);
endmodule
