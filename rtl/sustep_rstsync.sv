`timescale 1ns/1ps
// Reset for one clock domain: asserted asynchronously by RESET_N, released synchronously to clk.
// While clk is stopped (the DCO off) the domain stays in reset.
module sustep_rstsync (
    input  logic clk,
    input  logic rst_n_pin,
    output logic rst_n
);
    logic meta;
    always_ff @(posedge clk or negedge rst_n_pin)
        if (!rst_n_pin) {rst_n, meta} <= 2'b00;
        else            {rst_n, meta} <= {meta, 1'b1};
endmodule
