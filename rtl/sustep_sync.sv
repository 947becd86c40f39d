`timescale 1ns/1ps
// Two-flop synchroniser for a level that is asynchronous to clk.
module sustep_sync #(parameter int W = 1, parameter logic [W-1:0] INIT = '0) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [W-1:0] d,
    output logic [W-1:0] q
);
    logic [W-1:0] meta;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {q, meta} <= {INIT, INIT};
        else        {q, meta} <= {meta, d};
endmodule
