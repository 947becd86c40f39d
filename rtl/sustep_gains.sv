`timescale 1ns/1ps
// SUSTEP per-set-point gains, computed once in the FREF domain (FREF runs in standby too, so a set point
// programmed while the DCO is off is ready when it wakes). Period domain (architecture, "Loop"; docs/blocks.md):
//   C64, C192 = C_mid -/+ dC/2          edges in 64 reference periods at fine 64 and 192
//   g  = 2*C64*C192 / (N^2 * dC)        fine codes per unit of df/f_ref at the target
//   Q  = 256 * g / 6 = 256*(4*C_mid^2 - dC^2) / (12 * N^2 * dC)     (phase error is read in sixths)
//   P  = Q * alpha,  I = Q * rho        so that dW = (16*P*phe + I*sum) >>> 14 in 1/64 of a fine code
//   FF = 128 - g*N*(C_mid - 64*N)/C_mid  = 8192 - 3*Q*N*(C_mid - 64*N)/(2*C_mid)  in 1/64 of a fine code
//   LO = Q/8                            in 1/64 of a fine code: g/12 codes, half a sixth of drift a period, the
//                                       offset with which the loop sweeps the TDC's sixths to learn QOFF
// Arithmetic, as integers (dC is sp_dk; the former unit's, kept bit for bit):
//   Q   = sat18(floor(num1 / den1)),  num1 = (4*C_mid^2 - dC^2)*256 mod 2^41,  den1 = 12*N^2*dC mod 2^24
//   Q2  = sat18(floor((3*Q*N*|C_mid - 64*N| + C_mid) / (2*C_mid)))     (+ C_mid rounds)
//   FF  = 8192 - Q2 held at 0 when C_mid > 64*N, else 8192 + Q2 held at 16383;  LO = Q/8 held at 16383
//   sat18(x) = 2^18 - 1 when x does not fit in 18 bits or the divisor is 0. (den1 reaches 2^24 only for N >= 37,
//   which the register port refuses with VALID set; the former unit's shifted divisor kept its low 24 bits.)
//
// Sequence: every step takes three bits a FREF period, on one set of registers shared by the steps.
//   MUL   5 periods  three Horner products at once, on three bits of the multiplier a period:
//                    acc_n = (2C_mid - dC)*(2C_mid + dC) = 4C_mid^2 - dC^2,  acc_p = 12dC * N^2 = den1,
//                    acc_i = 3|C_mid - 64N| * N = K
//   LD1   1          num1 = acc_n*256 into {rr, qn}; sat = num1/2^18 >= den1
//   DIV1  6          restoring division by den1, three quotient bits a period (three compare-subtract steps in a
//                    row on a 25-bit partial remainder, the dividend's bits brought down from qn); meanwhile
//                    acc_n = Q*K by Horner on each quotient digit, one period behind
//   LD2   1          acc_n's last digit and C_mid: num2 = Q*K + C_mid into {rr, qn}; sat = num2/2^18 >= 2C_mid
//   DIV2  6          division by 2C_mid; meanwhile acc_p = Q*alpha and acc_i = Q*rho by Horner on Q's digits
//   STORE 1          ok, P, I, FF and LO into the set point's entry; then the next programmed set point's MUL
// A quotient that does not fit (sat) is forced to all ones, digit by digit; a restoring division run on the whole
// dividend gives the same 2^18 - 1 (each step subtracts, and what is left stays above the next divisor), which is
// why the former unit (one bit a period on a 41-bit remainder) and this one give the same table: checked over
// random and corner registers against a copy of it in benches/logic/gains/ (make -C benches/logic/gains).
// Unprogrammed set points are skipped at no cost. The unit sees a write at the third FREF edge after wr_tog
// toggles (two edges of synchroniser, one to compare) and ready rises 20 edges later for each programmed set
// point: at the 23rd edge after the toggle for one set point, the 83rd for four, the 8th for none (the former
// unit: 51st, 171st, 11th). The longest path is DIV's three subtractions in a row: about 20 ns at the slow corner
// with ripple adders, against the former unit's products at about 18 ns (Yosys and OpenSTA, no wires; neither
// meets the 10 ns period; review R26).
// Contract with the CKR domain: the registers of the SCLK domain are static when wr_tog has changed; the table is
// static while ready is high. Ready falls at the edge at which the unit sees the write, and no entry is rewritten
// before the fifth FREF edge after it (four periods of hold, as before): a programmed set point's STORE comes 20
// edges after it, and with no set point programmed the unit waits the four periods out (FIN) before it clears
// tb_ok. Ready stays low at least those five periods, so the CKR domain's two-flop synchroniser always sees it
// fall (sustep_loop clears qv then); every use of the table there (hit, the loads at LOAD) waits for it high.
module sustep_gains (
    input  logic        clk,            // FREF
    input  logic        rst_n,
    input  logic        wr_tog,         // SCLK domain: toggles on each register write
    input  logic [7:0]  alpha,
    input  logic [7:0]  rho,
    input  logic [3:0]  sp_valid,
    input  logic [5:0]  sp_n    [4],
    input  logic [12:0] sp_cmid [4],
    input  logic [9:0]  sp_dk   [4],
    output logic        ready,
    output logic [3:0]  tb_ok,
    output logic [25:0] tb_p    [4],
    output logic [25:0] tb_i    [4],
    output logic [13:0] tb_ff   [4],
    output logic [13:0] tb_lo   [4]
);
    logic wr_s, wr_seen;
    sustep_sync u_wr (.clk(clk), .rst_n(rst_n), .d(wr_tog), .q(wr_s));

    typedef enum logic [3:0] {IDLE, START, FIN, MUL, LD1, DIV1, LD2, DIV2, STORE} state_t;
    state_t st;
    logic [1:0]  sp;                    // set point being computed
    logic [2:0]  cnt;                   // step of MUL (0..4), DIV1 and DIV2 (0..5)
    logic [2:0]  age;                   // FREF edges since ready fell, to 4
    logic [23:0] rr;                    // partial remainder: below the divisor (24 bits) unless sat
    logic [17:0] qn;                    // dividend bits still to bring down, then the quotient
    logic        sat;                   // quotient of 18 bits or more: forced to all ones
    logic [17:0] qg;                    // Q of this set point (saturated), from LD2 on
    logic [39:0] acc_n;                 // MUL: (2C-dC)(2C+dC) mod 2^40;  DIV1, LD2: Q*K (+ C_mid), below 2^39
    logic [25:0] acc_p;                 // MUL: den1 = 12*N^2*dC (below 2^26; its low 24 bits divide);  DIV2: Q*alpha
    logic [25:0] acc_i;                 // MUL: K = 3*N*|C - 64N| (below 2^21);  DIV2: Q*rho

    // ---- operands of the set point being computed (SCLK registers, static while used)
    logic [12:0] cm;
    logic [9:0]  dk;
    logic [5:0]  nn;
    logic [13:0] n64;
    logic [13:0] dev;                   // |C_mid - 64*N|, at most 8191
    logic [14:0] fa;                    // 2C_mid - dC, two's complement (-1023 .. 16382)
    logic [14:0] fb;                    // 2C_mid + dC (at most 17405)
    logic [11:0] nsq;                   // N^2
    logic        bad, neg;
    assign cm  = sp_cmid[sp];
    assign dk  = sp_dk[sp];
    assign nn  = sp_n[sp];
    assign n64 = 14'({nn, 6'd0});
    assign dev = ({1'b0, cm} >= n64) ? 14'({1'b0, cm} - n64) : 14'(n64 - {1'b0, cm});
    assign fa  = 15'({cm, 1'b0}) - 15'(dk);
    assign fb  = 15'({cm, 1'b0}) + 15'(dk);
    assign nsq = 12'(nn * nn);
    assign bad = dk == '0 || nn < 6'd18 || nn > 6'd32 || cm == '0;
    assign neg = ({1'b0, cm} > n64);   // C_mid above 64*N: feed-forward below 128

    // The programmed set points: the first, and the next after sp.
    function automatic logic [2:0] first_from(input logic [3:0] v, input logic [2:0] from);  // {found, index}
        for (int j = 0; j < 4; j++)
            if (v[j] && 3'(j) >= from) return {1'b1, 2'(j)};
        return 3'd0;
    endfunction
    logic [2:0] first, next;
    assign first = first_from(sp_valid, 3'd0);                 // at a write
    assign next  = first_from(sp_valid, 3'(sp) + 3'd1);        // after sp's STORE

    // ---- Horner steps: acc*8 + digit*x (+ C_mid at LD2), one small product and adder each
    function automatic logic [2:0] digit5(input logic [14:0] v, input logic [2:0] c);   // MSB first, c = 0..4
        unique case (c)
            3'd0:    return v[14:12];
            3'd1:    return v[11:9];
            3'd2:    return v[8:6];
            3'd3:    return v[5:3];
            default: return v[2:0];
        endcase
    endfunction
    function automatic logic [2:0] digit6(input logic [17:0] v, input logic [2:0] c);   // MSB first, c = 0..5
        unique case (c)
            3'd0:    return v[17:15];
            3'd1:    return v[14:12];
            3'd2:    return v[11:9];
            3'd3:    return v[8:6];
            3'd4:    return v[5:3];
            default: return v[2:0];
        endcase
    endfunction

    // acc*8 + digit*x: the 3-bit digit times x as a product, which synthesis builds as a Booth multiplier
    // (fewer cells than three partial sums on a shifted x; review R39)
    function automatic logic [39:0] horner40(input logic [39:0] acc, input logic [2:0] d, input logic [39:0] x);
        return (acc << 3) + 40'(d) * x;
    endfunction
    function automatic logic [25:0] horner26(input logic [25:0] acc, input logic [2:0] d, input logic [25:0] x);
        return (acc << 3) + 26'(d) * x;
    endfunction

    logic        mul;
    logic [2:0]  d_n, d_q;              // digit of acc_n; of acc_p and acc_i in DIV2 (Q's, MSB first)
    logic [39:0] h_n;
    logic [25:0] h_p, h_i;
    assign mul = (st == MUL);
    // DIV1 and LD2: acc_n takes the quotient digit of the period before; at DIV1's first step qn[2:0] still holds
    // num1's low bits, which are 0 (num1 = acc_n*256), so that step leaves acc_n at 0
    assign d_n = mul ? digit5(fb, cnt) : qn[2:0];
    assign d_q = digit6(qg, cnt);
    // acc_n: MUL (2C-dC)*(2C+dC) on the digits of 2C+dC; DIV1, LD2 K*Q (+ C_mid at LD2)
    assign h_n = horner40(acc_n, d_n, mul ? {{25{fa[14]}}, fa} : 40'(acc_i[20:0]))
               + 40'((st == LD2) ? cm : 13'd0);
    // acc_p: MUL 12*dC*N^2 on the digits of N^2; DIV2 alpha*Q
    assign h_p = horner26(acc_p, mul ? digit5(15'(nsq), cnt) : d_q,
                          mul ? 26'({dk, 3'd0} + {dk, 2'd0}) : 26'(alpha));
    // acc_i: MUL 3|C - 64N|*N on the digits of N; DIV2 rho*Q
    assign h_i = horner26(acc_i, mul ? digit5(15'(nn), cnt) : d_q,
                          mul ? 26'({dev, 1'b0} + dev) : 26'(rho));

    // ---- three restoring steps: bring down a dividend bit, subtract the divisor where it fits
    function automatic logic [24:0] restore(input logic [23:0] r, input logic b, input logic [23:0] d);
        // {quotient bit, new remainder}; r < d keeps the remainder below d (24 bits)
        logic [24:0] r1;
        logic [25:0] t;
        r1 = {r, b};
        t  = {1'b0, r1} - {2'b0, d};         // t[25]: borrow, the divisor does not fit; else t < d, t[24] = 0
        return t[25] ? {1'b0, r1[23:0]} : {1'b1, t[23:0]};
    endfunction
    logic [23:0] dv;
    logic [24:0] s1, s2, s3;
    logic [2:0]  qd;
    assign dv = (st == DIV1) ? acc_p[23:0] : 24'({cm, 1'b0});
    assign s1 = restore(rr,       qn[17], dv);
    assign s2 = restore(s1[23:0], qn[16], dv);
    assign s3 = restore(s2[23:0], qn[15], dv);
    assign qd = sat ? 3'b111 : {s1[24], s2[24], s3[24]};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            st <= START; age <= '0; wr_seen <= 1'b0; ready <= 1'b0; sp <= '0; cnt <= '0;
            rr <= '0; qn <= '0; sat <= 1'b0; qg <= '0; acc_n <= '0; acc_p <= '0; acc_i <= '0;
            tb_ok <= '0;
            for (int i = 0; i < 4; i++) begin tb_p[i] <= '0; tb_i[i] <= '0; tb_ff[i] <= 14'd8192; tb_lo[i] <= '0; end
        end else if (wr_s != wr_seen || st == START) begin
            // A register changed (or reset): drop ready and compute every programmed set point again.
            wr_seen <= wr_s; ready <= 1'b0; age <= '0;
            sp <= first[1:0]; cnt <= '0; acc_n <= '0; acc_p <= '0; acc_i <= '0;
            if (first[2]) st <= MUL; else st <= FIN;
        end else begin
            if (age != 3'd4) age <= age + 3'd1;
            unique case (st)
                IDLE: ;
                START: ;                                    // taken above
                FIN: if (age == 3'd4) begin
                    // No set point programmed: after four periods of hold, clear tb_ok.
                    tb_ok <= '0; ready <= 1'b1; st <= IDLE;
                end
                MUL: begin
                    acc_n <= h_n; acc_p <= h_p; acc_i <= h_i;
                    cnt <= cnt + 3'd1;
                    if (cnt == 3'd4) st <= LD1;
                end
                LD1: begin
                    rr    <= {1'b0, acc_n[32:10]};          // num1 = acc_n * 256 mod 2^41: bits 40..18
                    qn    <= {acc_n[9:0], 8'd0};            // ... and 17..0
                    sat   <= {1'b0, acc_n[32:10]} >= acc_p[23:0];
                    acc_n <= '0;
                    cnt   <= '0;
                    st    <= DIV1;
                end
                DIV1: begin
                    rr <= s3[23:0]; qn <= {qn[14:0], qd};
                    acc_n <= h_n;
                    cnt <= cnt + 3'd1;
                    if (cnt == 3'd5) st <= LD2;
                end
                LD2: begin
                    rr    <= {2'd0, h_n[39:18]};            // num2 = Q*K + C_mid
                    qn    <= h_n[17:0];
                    sat   <= h_n[39:18] >= 22'({cm, 1'b0});
                    qg    <= qn;
                    acc_p <= '0; acc_i <= '0;
                    cnt   <= '0;
                    st    <= DIV2;
                end
                DIV2: begin
                    rr <= s3[23:0]; qn <= {qn[14:0], qd};
                    acc_p <= h_p; acc_i <= h_i;
                    cnt <= cnt + 3'd1;
                    if (cnt == 3'd5) st <= STORE;
                end
                STORE: begin
                    tb_ok[sp] <= !bad;
                    tb_p[sp]  <= acc_p;
                    tb_i[sp]  <= acc_i;
                    tb_lo[sp] <= (qg[17:3] > 15'd16383) ? 14'd16383 : 14'(qg[17:3]);
                    // FF = 8192 -/+ quotient, held inside the fine word's range
                    if (neg) tb_ff[sp] <= (qn >= 18'd8192) ? 14'd0 : 14'(18'd8192 - qn);
                    else     tb_ff[sp] <= (qn >= 18'd8191) ? 14'd16383 : 14'(18'd8192 + qn);
                    if (next[2]) begin
                        sp <= next[1:0]; cnt <= '0; acc_n <= '0; acc_p <= '0; acc_i <= '0; st <= MUL;
                    end else begin
                        // The last one (20 or more edges after ready fell): the unprogrammed ones read not ok.
                        for (int j = 0; j < 4; j++) if (!sp_valid[j]) tb_ok[j] <= 1'b0;
                        ready <= 1'b1; st <= IDLE;
                    end
                end
                default: st <= IDLE;
            endcase
        end
endmodule
