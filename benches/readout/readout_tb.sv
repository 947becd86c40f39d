`timescale 1ns/1ps
// SUSTEP read-out bench driver: feeds rtl/sustep_readout.sv with what the transistor read-out chain captured,
// one reference period a line of the file given by +in=FILE ("th q0s q0bs q1s cnt" in binary). QOFF is the one
// the logic learns (rtl/sustep_qlearn.sv) from the same captures in file order: printed as "qoff_learned Q F"
// (F = 1 when found). Then it prints "ro n k" for each line, read with that QOFF.
module readout_tb;
    logic [5:0] th;
    logic q0s, q0bs, q1s;
    logic [6:1] cnt;
    logic [2:0] qoff, k, q_l;
    logic [6:0] n;
    logic [5:0] m_a, m_d, a_n, d_n;
    logic found, learned;
    sustep_readout dut (.th(th), .q0s(q0s), .q0bs(q0bs), .q1s(q1s), .cnt(cnt), .qoff(qoff), .k(k), .n(n));
    sustep_qlearn u_ql (.k(k), .agree(q0s == q0bs), .m_a(m_a), .m_d(m_d), .a_next(a_n), .d_next(d_n),
                        .found(found), .qoff(q_l));
    string file;
    int fd, got;
    initial begin
        if (!$value$plusargs("in=%s", file)) $fatal(1, "no +in=FILE");
        qoff = 3'd0; m_a = '0; m_d = '0; learned = 1'b0;
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "cannot open %s", file);
        while (!learned && !$feof(fd)) begin
            got = $fscanf(fd, "%b %b %b %b %b\n", th, q0s, q0bs, q1s, cnt);
            if (got != 5) break;
            #1;
            m_a = a_n; m_d = d_n;
            if (found) begin learned = 1'b1; qoff = q_l; end
        end
        $fclose(fd);
        $display("qoff_learned %0d %0d", qoff, learned);
        fd = $fopen(file, "r");
        while (!$feof(fd)) begin
            got = $fscanf(fd, "%b %b %b %b %b\n", th, q0s, q0bs, q1s, cnt);
            if (got != 5) break;
            #1 $display("ro %0d %0d", n, k);
        end
        $finish;
    end
endmodule
