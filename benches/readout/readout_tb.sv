`timescale 1ns/1ps
// SUSTEP read-out bench driver: feeds rtl/sustep_readout.sv with what the transistor read-out chain captured,
// one reference period a line of the file given by +in=FILE ("th q0s q0bs q1s cnt" in binary), with QOFF from
// +qoff=N, and prints "ro n k" for each line.
module readout_tb;
    logic [5:0] th;
    logic q0s, q0bs, q1s;
    logic [6:1] cnt;
    logic [2:0] qoff, k;
    logic [6:0] n;
    sustep_readout dut (.th(th), .q0s(q0s), .q0bs(q0bs), .q1s(q1s), .cnt(cnt), .qoff(qoff), .k(k), .n(n));
    string file;
    int fd, got, q;
    initial begin
        if (!$value$plusargs("in=%s", file)) $fatal(1, "no +in=FILE");
        if (!$value$plusargs("qoff=%d", q)) q = 0;
        qoff = 3'(q);
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "cannot open %s", file);
        while (!$feof(fd)) begin
            got = $fscanf(fd, "%b %b %b %b %b\n", th, q0s, q0bs, q1s, cnt);
            if (got != 5) break;
            #1 $display("ro %0d %0d", n, k);
        end
        $finish;
    end
endmodule
