// Reference for benches/logic/gains/gains_tb.sv only: rtl/sustep_gains.sv as of commit 6fc0832 (one quotient bit
// a FREF period, restoring divisions on a 41-bit remainder), renamed. Its table is the one the present
// rtl/sustep_gains.sv must give, bit for bit. Not part of the design.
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
// The registers of the SCLK domain are static when wr_tog has changed; the table is static while ready is high,
// and ready falls four FREF periods before any entry is rewritten, so the CKR domain reads it safely.
module gains_radix2_reference (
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
    localparam int QB = 18;             // quotient bits of either division

    logic wr_s, wr_seen;
    sustep_sync u_wr (.clk(clk), .rst_n(rst_n), .d(wr_tog), .q(wr_s));

    typedef enum logic [2:0] {IDLE, HOLD, SETUP, DIV1, LOAD2, DIV2, STORE} state_t;
    state_t st;
    logic [1:0]  sp;                    // set point being computed
    logic [2:0]  wait_n;
    logic [4:0]  it;                    // division step
    logic [40:0] rem;
    logic [40:0] dsh;                   // divisor shifted to the current quotient bit
    logic [QB-1:0] q;
    logic [QB-1:0] qg;                  // Q of this set point
    logic        ovf;                   // quotient of QB bits or more: saturate
    logic        neg;                   // C_mid above 64*N: feed-forward below 128
    logic        bad;

    // Operands of the set point being computed.
    logic [12:0] cm;
    logic [9:0]  dk;
    logic [5:0]  nn;
    logic [13:0] n64;
    logic [13:0] dev;                   // |C_mid - 64*N|
    assign cm  = sp_cmid[sp];
    assign dk  = sp_dk[sp];
    assign nn  = sp_n[sp];
    assign n64 = 14'({nn, 6'd0});
    assign dev = ({1'b0, cm} >= n64) ? 14'({1'b0, cm} - n64) : 14'(n64 - {1'b0, cm});

    logic [40:0] num1, den1, num2, den2;
    assign num1 = 41'((41'(4) * cm * cm - 41'(dk) * dk) << 8);
    assign den1 = 41'(41'(12) * nn * nn * dk);
    assign num2 = 41'(41'(3) * qg * nn * dev) + 41'(cm);     // + C_mid rounds the quotient by 2*C_mid
    assign den2 = 41'({cm, 1'b0});

    logic [QB-1:0] qsat;
    assign qsat = ovf ? '1 : q;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            st <= HOLD; wait_n <= '0; wr_seen <= 1'b0; ready <= 1'b0; sp <= '0;
            it <= '0; rem <= '0; dsh <= '0; q <= '0; qg <= '0; ovf <= 1'b0; neg <= 1'b0; bad <= 1'b0;
            tb_ok <= '0;
            for (int i = 0; i < 4; i++) begin tb_p[i] <= '0; tb_i[i] <= '0; tb_ff[i] <= 14'd8192; tb_lo[i] <= '0; end
        end else if (wr_s != wr_seen) begin
            // A register changed: drop ready, wait, then compute every set point again.
            wr_seen <= wr_s; ready <= 1'b0; st <= HOLD; wait_n <= '0;
        end else unique case (st)
            IDLE: ;
            HOLD: begin
                wait_n <= wait_n + 3'd1;
                if (wait_n == 3'd3) begin st <= SETUP; sp <= '0; end
            end
            SETUP: if (!sp_valid[sp]) begin
                // An unprogrammed set point is skipped.
                tb_ok[sp] <= 1'b0;
                if (sp == 2'd3) begin st <= IDLE; ready <= 1'b1; end
                else sp <= sp + 2'd1;
            end else begin
                bad <= !sp_valid[sp] || dk == '0 || nn < 6'd18 || nn > 6'd32 || cm == '0;
                neg <= ({1'b0, cm} > n64);
                rem <= num1;
                dsh <= den1 << (QB - 1);
                ovf <= (num1 >> QB) >= den1;
                q   <= '0;
                it  <= '0;
                st  <= DIV1;
            end
            LOAD2: begin
                rem <= num2;
                dsh <= den2 << (QB - 1);
                ovf <= (num2 >> QB) >= den2;
                q   <= '0;
                it  <= '0;
                st  <= DIV2;
            end
            DIV1, DIV2: begin
                if (it == 5'(QB)) begin
                    if (st == DIV1) begin qg <= qsat; st <= LOAD2; end
                    else st <= STORE;
                end else begin
                    if (rem >= dsh) begin
                        rem <= rem - dsh;
                        q   <= {q[QB-2:0], 1'b1};
                    end else begin
                        q   <= {q[QB-2:0], 1'b0};
                    end
                    dsh <= dsh >> 1;
                    it  <= it + 5'd1;
                end
            end
            STORE: begin
                tb_ok[sp] <= !bad;
                tb_p[sp]  <= 26'(qg * alpha);
                tb_i[sp]  <= 26'(qg * rho);
                tb_lo[sp] <= (qg[QB-1:3] > 15'd16383) ? 14'd16383 : 14'(qg[QB-1:3]);
                // FF = 8192 -/+ quotient, held inside the fine word's range
                if (neg) tb_ff[sp] <= (qsat >= 18'd8192) ? 14'd0 : 14'(18'd8192 - qsat);
                else     tb_ff[sp] <= (qsat >= 18'd8191) ? 14'd16383 : 14'(18'd8192 + qsat);
                if (sp == 2'd3) begin st <= IDLE; ready <= 1'b1; end
                else begin sp <= sp + 2'd1; st <= SETUP; end
            end
            default: st <= IDLE;
        endcase
endmodule
