`timescale 1ns/1ps
// SUSTEP logic as ngspice's d_cosim sees it: one input vector and one output vector (docs/blocks.md,
// "The logic's co-simulation port"). Only for simulation; sustep_ctrl is the synthesised top.
module sustep_cosim (
    input  logic [30:0] din,
    output logic [25:0] dout
);
    sustep_ctrl u_ctrl (
        .fref(din[0]), .ckr(din[1]), .ckrd(din[2]), .ckv8(din[3]), .th(din[9:4]),
        .q0s(din[10]), .q0bs(din[11]), .q1s(din[12]), .cnt(din[18:13]), .n_pin(din[24:19]),
        .standby(din[25]), .reset_n(din[26]), .sclk(din[27]), .csn(din[28]), .mosi(din[29]), .bias_ok(din[30]),
        .band(dout[4:0]), .fine(dout[12:5]), .toff(dout[13]), .lock(dout[14]), .lol(dout[15]),
        .miso(dout[16]), .phe(dout[24:17]), .closed(dout[25]));

    // +vcd dumps the logic's activity into logic.vcd in the run folder (for its power in OpenSTA). A plusarg with
    // '=' cannot be given: ngspice reads d_cosim's sim_args as an expression there.
    initial if ($test$plusargs("vcd")) begin
        $dumpfile("logic.vcd");
        $dumpvars(0, u_ctrl);
    end
endmodule
