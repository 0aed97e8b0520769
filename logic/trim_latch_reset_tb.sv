// Reset test of trim_latch that counts unknown outputs after reset.
`timescale 1ns / 1ps

module trim_latch_reset_tb;

    logic rst_n;
    logic trim_load;
    logic [3:0] d;
    logic [3:0] q;
    int unknown = 0;
    int checks = 0;

    trim_latch dut (
        .rst_n(rst_n),
        .trim_load(trim_load),
        .d0(d[0]),
        .d1(d[1]),
        .d2(d[2]),
        .d3(d[3]),
        .q0(q[0]),
        .q1(q[1]),
        .q2(q[2]),
        .q3(q[3])
    );

    task automatic check(string what);
        #5;
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            checks++;
            if ($isunknown(q[bit_index])) begin
                unknown++;
                $display("UNKNOWN at %0t, %s: q%0d is %b (rst_n %b, trim_load %b, d %b)",
                         $time, what, bit_index, q[bit_index], rst_n, trim_load, d);
            end
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // POWER-UP
        // Every input starts unknown, as it does before the digital side leaves its own reset.
        rst_n = 'x;
        trim_load = 'x;
        d = 'x;
        #10;

        rst_n = 1'b0;
        check("reset from power-up, trim_load and d unknown");
        trim_load = 'z;
        d = 'z;
        check("reset, trim_load and d floating");
        trim_load = 1'b1;
        d = 'x;
        check("reset with the gate open, d unknown");
        trim_load = 1'b0;
        check("reset with the gate closed, d unknown");
        rst_n = 1'b1;
        check("reset released with the gate closed, d unknown");
        d = 'z;
        check("reset released, d floating");

        // RESET FROM AN UNKNOWN CODE
        trim_load = 1'b1;
        d = 4'bx01z;
        #5;
        trim_load = 1'b0;
        d = 4'b0000;
        #5;
        rst_n = 1'b0;
        check("reset after loading an unknown code");
        rst_n = 1'b1;
        check("reset released after the unknown code");

        // RESET PULSE WHILE LOADING
        trim_load = 1'b1;
        d = 'x;
        #5;
        rst_n = 1'b0;
        check("reset pulse with the gate open");
        trim_load = 1'b0;
        #1;
        rst_n = 1'b1;
        check("gate closed before reset release");

        $display("checks = %0d", checks);
        $display("reset_x = %0d", unknown);
        $finish;
    end

endmodule
