`timescale 1ns/1ps
// SUSTEP register port: SPI mode 0, 24-bit frames (docs/blocks.md, "Register port").
// Bit 23 write, bits 22:16 address, bits 15:0 data, MSB first. MOSI is taken on SCLK's rising edge and
// MISO changes on its falling edge. A write lands on the 24th rising edge and toggles wr_tog, which the
// FREF domain synchronises before it reads the (then static) registers.
// QOFF (0x02) is read-only: the loop learns it per set point (sustep_loop).
// Warm start: SP_WORD(s) and SP_QOFF(s) read the word and QOFF the loop keeps for set point s, and a write of
// them stands in for LEARN at the set point's next load (rs_valid, cleared by a write of the set point's table).
// The kept values are read without a synchroniser: the word follows the lock by small steps (a read can catch
// one bit pattern in flight), so software reads it twice and takes two reads within a fine code of each other.
// A write to an address that is not a writable register, or a valid set point whose N is outside 18..32, is
// refused (nothing changes) and sets WR_ERR (STATUS bit 6), which a read of STATUS returns and clears once
// the read has run its 24 SCLK rises (a cut read leaves it set, review R42). Rises after the 24th are ignored.
// RESET_N alone clears the frame (review R38, R42): a clear that CSN held high since power-up would get no edge
// from it, and synthesis takes one asynchronous control a flop. A frame starts at the first SCLK rise after CSN
// fell (fresh), and MISO is low while CSN is high.
module sustep_spi (
    input  logic        sclk,
    input  logic        csn,
    input  logic        mosi,
    input  logic        rst_n,          // RESET_N, asynchronous
    output logic        miso,           // low while CSN is high
    // status, synchronised here for reading
    input  logic        st_lock,
    input  logic        st_lol,
    input  logic        st_nosp,
    input  logic [2:0]  st_state,
    input  logic [2:0]  st_qoff,        // QOFF the loop uses, learned per set point
    input  logic        st_qvalid,      // ... and learned (not the reset value)
    input  logic [13:0] kept_w  [4],    // the word the loop keeps per set point (CKRD domain, quasi-static)
    input  logic [2:0]  kept_q  [4],    // ... its QOFF
    input  logic [3:0]  kept_v,         // ... learned or restored
    // registers
    output logic        run,
    output logic        ff_en,
    output logic [7:0]  alpha,
    output logic [7:0]  rho,
    output logic [3:0]  sp_valid,
    output logic [5:0]  sp_n    [4],
    output logic [4:0]  sp_band [4],
    output logic [12:0] sp_cmid [4],
    output logic [9:0]  sp_dk   [4],
    output logic [3:0]  rs_valid,       // warm start: a restored word and QOFF per set point
    output logic [13:0] rs_w    [4],
    output logic [2:0]  rs_q    [4],
    output logic        wr_tog
);
    logic [4:0]  bitn;      // bits taken in this frame, up to 24
    logic        fresh;     // no bit taken since CSN fell
    logic        last;      // this rise takes the frame's 24th bit
    logic        miso_q;
    logic [22:0] sh;        // bits taken so far, newest in bit 0
    logic [15:0] rd;        // read data, MSB out first
    logic [9:0]  st_sync;
    logic        wr_err;    // a write was refused since STATUS was last read

    sustep_sync #(.W(10)) u_st (.clk(sclk), .rst_n(rst_n),
                                .d({st_qvalid, st_qoff, st_state, st_nosp, st_lol, st_lock}), .q(st_sync));

    // Shift in; CSN high starts the next frame afresh.
    always_ff @(posedge sclk or posedge csn)
        if (csn) fresh <= 1'b1;
        else     fresh <= 1'b0;
    always_ff @(posedge sclk or negedge rst_n)
        if (!rst_n) begin
            bitn <= '0;
            sh   <= '0;
        end else begin
            sh   <= fresh ? {22'd0, mosi} : {sh[21:0], mosi};
            bitn <= fresh ? 5'd1 : (bitn == 5'd24) ? 5'd24 : bitn + 5'd1;
        end
    assign last = !fresh && bitn == 5'd23;

    // Registers: written on the 24th rising edge of a write frame.
    logic [6:0] waddr;
    logic       wknown, wrange;
    assign waddr  = sh[21:15];
    assign wknown = waddr == 7'h00 || waddr == 7'h03 || waddr == 7'h04
                    || waddr >= 7'h10 && waddr <= 7'h27;
    // SP_N: data bit 15 VALID is sh[14], N[5:0] is {sh[4:0], mosi}
    assign wrange = !(waddr >= 7'h10 && waddr <= 7'h1f && waddr[1:0] == 2'd0 && sh[14])
                    || ({sh[4:0], mosi} >= 6'd18 && {sh[4:0], mosi} <= 6'd32);
    always_ff @(posedge sclk or negedge rst_n)
        if (!rst_n) begin
            run <= 1'b0; ff_en <= 1'b1; alpha <= 8'd36; rho <= 8'd18;
            sp_valid <= '0; rs_valid <= '0;
            for (int i = 0; i < 4; i++) begin
                sp_n[i] <= '0; sp_band[i] <= '0; sp_cmid[i] <= '0; sp_dk[i] <= '0; rs_w[i] <= '0; rs_q[i] <= '0;
            end
            wr_tog <= 1'b0; wr_err <= 1'b0;
        end else if (last && !sh[22] && sh[21:15] == 7'h01) begin
            wr_err <= 1'b0;                 // a whole STATUS read: its data went out with WR_ERR set
        end else if (last && sh[22] && !(wknown && wrange)) begin
            wr_err <= 1'b1;                 // refused: nothing is written
        end else if (last && sh[22]) begin
            // sh[22] is bit 23 (write), sh[21:15] the address, {sh[14:0], mosi} the data.
            // wr_tog tells the FREF domain to compute the gains again: only the registers they use.
            if (waddr == 7'h03 || waddr == 7'h04 || waddr >= 7'h10 && waddr <= 7'h1f) wr_tog <= ~wr_tog;
            if (waddr >= 7'h20) begin
                // SP_WORD(s), SP_QOFF(s): bit 15 of SP_QOFF marks the pair valid
                if (waddr[0]) begin rs_q[waddr[2:1]] <= {sh[1:0], mosi}; rs_valid[waddr[2:1]] <= sh[14]; end
                else rs_w[waddr[2:1]] <= {sh[12:0], mosi};
            end else if (waddr >= 7'h10 && waddr <= 7'h1f) begin
                rs_valid[waddr[3:2]] <= 1'b0;
                unique case (waddr[1:0])
                    2'd0: begin sp_n[waddr[3:2]] <= {sh[4:0], mosi}; sp_valid[waddr[3:2]] <= sh[14]; end
                    2'd1: sp_band[waddr[3:2]] <= {sh[3:0], mosi};
                    2'd2: sp_cmid[waddr[3:2]] <= {sh[11:0], mosi};
                    default: sp_dk[waddr[3:2]] <= {sh[8:0], mosi};
                endcase
            end else
                unique case (waddr)
                    7'h00: {ff_en, run} <= {sh[0], mosi};
                    7'h03: alpha <= {sh[6:0], mosi};
                    7'h04: rho   <= {sh[6:0], mosi};
                    default: ;
                endcase
        end

    // The register the address names. Not a function in a continuous assignment: that is evaluated again only
    // when its argument changes, so a read of CTRL after a frame that left sh[6:0] at 0 returned a stale word.
    logic [15:0] rdata;
    logic [6:0]  ra;
    logic [1:0]  rs;
    assign ra = sh[6:0];
    assign rs = ra[3:2];
    always_comb
        if (ra >= 7'h10 && ra <= 7'h1f)
            unique case (ra[1:0])
                2'd0:    rdata = {sp_valid[rs], 9'd0, sp_n[rs]};
                2'd1:    rdata = {11'd0, sp_band[rs]};
                2'd2:    rdata = {3'd0, sp_cmid[rs]};
                default: rdata = {6'd0, sp_dk[rs]};
            endcase
        else if (ra >= 7'h20 && ra <= 7'h27)
            rdata = ra[0] ? {kept_v[ra[2:1]], 12'd0, kept_q[ra[2:1]]} : {2'd0, kept_w[ra[2:1]]};
        else
            unique case (ra)
                7'h00:   rdata = {14'd0, ff_en, run};
                7'h01:   rdata = {9'd0, wr_err, st_sync[5:3], st_sync[2:0]};
                7'h02:   rdata = {st_sync[9], 12'd0, st_sync[8:6]};
                7'h03:   rdata = {8'd0, alpha};
                7'h04:   rdata = {8'd0, rho};
                default: rdata = 16'd0;
            endcase

    // Read: after the 8th bit (R/W and address) the data is loaded and shifted out on falling edges; low before.
    always_ff @(negedge sclk or negedge rst_n)
        if (!rst_n) begin
            rd     <= '0;
            miso_q <= 1'b0;
        end else if (bitn == 5'd8) begin
            rd     <= {rdata[14:0], 1'b0};
            miso_q <= rdata[15];
        end else if (bitn < 5'd8) begin
            rd     <= '0;
            miso_q <= 1'b0;
        end else begin
            miso_q <= rd[15];
            rd     <= {rd[14:0], 1'b0};
        end
    // a cut read's last bit is held in miso_q until the next frame's first fall
    assign miso = miso_q & ~csn & ~fresh;
endmodule
