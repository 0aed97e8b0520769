// Self-checking testbench of trim_latch against a reference model of its own.
`timescale 1ns / 1ps

module trim_latch_tb;

    // benches/logic.py overrides these from logic/trim_latch.sdc
    parameter int PERIOD_NS = 50;
    parameter int PULSE_NS = 25;       // high time of trim_load
    parameter int INPUT_DELAY_NS = 10; // latest change of d and rst_n after trim_load falls

    localparam logic [3:0] RESET_CODE = 4'b1000;

    logic rst_n;
    logic trim_load;
    logic [3:0] d;
    logic [3:0] q;
    logic [3:0] model;
    int failures = 0;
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

    // REFERENCE MODEL
    // The model is updated by the stimulus tasks, never by watching the design.
    function automatic logic [3:0] next_model(logic reset_n, logic load, logic [3:0] code,
                                              logic [3:0] held);
        if (reset_n === 1'b0) return RESET_CODE;
        if (load === 1'b1) return code;
        return held;
    endfunction

    task automatic apply(logic reset_n, logic load, logic [3:0] code);
        rst_n = reset_n;
        trim_load = load;
        d = code;
        model = next_model(reset_n, load, code, model);
    endtask

    task automatic check(string what);
        #1;
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            checks++;
            if (q[bit_index] !== model[bit_index]) begin
                failures++;
                $display("FAIL at %0t, %s: q%0d is %b, model %b (q %b, model %b)",
                         $time, what, bit_index, q[bit_index], model[bit_index], q, model);
            end
        end
    endtask

    // STIMULUS AT THE SDC'S TIMING
    // A cycle starts on a falling edge of the trim_load clock. d and rst_n move INPUT_DELAY_NS
    // later, and trim_load rises at the next rising edge and stays high for PULSE_NS when the
    // cycle loads.
    task automatic cycle(logic reset_n, logic load, logic [3:0] code, string what);
        #(INPUT_DELAY_NS);
        apply(reset_n, trim_load, code);
        check({what, ", inputs changed"});
        #(PERIOD_NS - PULSE_NS - INPUT_DELAY_NS - 1);
        if (load) apply(rst_n, 1'b1, d);
        check({what, ", rising edge"});
        #(PULSE_NS - 2);
        check({what, ", falling edge"});
        apply(rst_n, 1'b0, d);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        if (PULSE_NS < 3 || PERIOD_NS - PULSE_NS <= INPUT_DELAY_NS + 1)
            $fatal(1, "timing parameters leave no room for the checks");

        // RESET WITH THE GATE CLOSED
        model = 'x;
        apply(1'b0, 1'b0, 4'b0000);
        check("reset");
        #(PERIOD_NS - 1);
        cycle(1'b1, 1'b0, 4'b0101, "reset released, gate closed");

        // LOAD AND HOLD EVERY CODE
        for (int code = 0; code < 16; code++) begin
            cycle(1'b1, 1'b1, code[3:0], $sformatf("load %b", code[3:0]));
            for (int other = 1; other < 16; other++)
                cycle(1'b1, 1'b0, code[3:0] ^ other[3:0],
                      $sformatf("hold %b, d %b", code[3:0], code[3:0] ^ other[3:0]));
        end

        // TRANSPARENCY WHILE OPEN
        cycle(1'b1, 1'b1, 4'b0011, "load 0011");
        apply(1'b1, 1'b1, d);
        for (int code = 0; code < 16; code++) begin
            apply(1'b1, 1'b1, code[3:0]);
            check($sformatf("gate held open, d %b", code[3:0]));
        end
        apply(1'b1, 1'b0, d);
        check("gate closed after the open run");
        #(PERIOD_NS);

        // RESET WHILE LOADING
        cycle(1'b1, 1'b1, 4'b0110, "load 0110");
        apply(1'b1, 1'b1, 4'b0111);
        check("gate open, d 0111");
        apply(1'b0, 1'b1, 4'b0111);
        check("reset asserted with the gate open");
        for (int code = 0; code < 16; code++) begin
            apply(1'b0, 1'b1, code[3:0]);
            check($sformatf("reset and gate open, d %b", code[3:0]));
        end
        apply(1'b1, 1'b1, 4'b0001);
        check("reset released with the gate open");
        apply(1'b1, 1'b0, 4'b0001);
        check("gate closed after reset");
        apply(1'b1, 1'b0, 4'b1110);
        check("hold 0001 after reset");
        #(PERIOD_NS);

        // RESET WHILE HOLDING
        cycle(1'b1, 1'b1, 4'b1111, "load 1111");
        cycle(1'b0, 1'b0, 4'b1111, "reset with the gate closed");
        cycle(1'b1, 1'b0, 4'b0000, "reset released, gate closed");
        cycle(1'b0, 1'b1, 4'b0101, "reset and load in one cycle");
        cycle(1'b1, 1'b1, 4'b1010, "load 1010 after reset");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(PERIOD_NS * 1000);
        $fatal(1, "time-out");
    end

endmodule
