// Self-checking testbench of bq_counter around a square-wave model of tmout.
`timescale 1ns / 1ps

module bq_counter_tb;

    localparam realtime CLOCK_NS = 10.0;
    localparam int PERIODS = 16;
    localparam int FULL = 65535;
    localparam int WAIT_LIMIT = 70000;      // clock cycles, beyond the counter's own time-out
    localparam int WATCHDOG = 2000000;      // clock cycles for the whole run

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic osc = 1'b0;
    logic sclk = 1'b0;
    logic sdo, done, timeout;

    int failures = 0;
    int cycles = 0;

    bq_counter dut (.*);

    always #(CLOCK_NS / 2) clk = ~clk;

    always @(posedge clk) begin
        cycles <= cycles + 1;
        if (cycles == WATCHDOG) begin
            $display("FAIL watchdog: the run did not end within %0d cycles", WATCHDOG);
            $display("failures = %0d", failures + 1);
            $finish;
        end
    end

    // OSCILLATOR MODEL
    // Disabling the named block returns the loop to its wait, so a new period takes effect at once.
    logic running = 1'b0;
    realtime period_ns = 250.0;
    realtime phase_ns = 0.0;

    always begin : oscillator
        wait (running);
        #(phase_ns);
        forever begin
            osc = 1'b1;
            #(period_ns / 2);
            osc = 1'b0;
            #(period_ns / 2);
        end
    end

    task automatic oscillate(input realtime period, input realtime phase);
        running = 1'b0;
        disable oscillator;
        osc = 1'b0;
        period_ns = period;
        phase_ns = phase;
        running = 1'b1;
    endtask

    task automatic stop_oscillator(input logic level);
        running = 1'b0;
        disable oscillator;
        osc = level;
    endtask

    // CHECKS
    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s (t = %0t)", what, $realtime);
        end
    endtask

    task automatic check_outputs(input logic sdo_level, input logic done_level, input logic timeout_level,
                                 input string what);
        check(sdo === sdo_level && done === done_level && timeout === timeout_level,
              $sformatf("%s: sdo %b done %b timeout %b, expected %b %b %b", what, sdo, done, timeout,
                        sdo_level, done_level, timeout_level));
    endtask

    // STIMULUS
    // start is raised off the clock grid and held for four cycles so that the synchroniser sees it.
    task automatic pulse_start();
        #(3.3);
        start = 1'b1;
        #(4 * CLOCK_NS);
        start = 1'b0;
    endtask

    task automatic wait_done(output int waited);
        waited = 0;
        while (done !== 1'b1 && waited < WAIT_LIMIT) begin
            @(posedge clk);
            waited++;
        end
    endtask

    // 25 MHz readout: 20 ns low, sdo sampled, then 20 ns high, which shifts the next bit out.
    task automatic read_count(output logic [15:0] value);
        for (int bit_index = 15; bit_index >= 0; bit_index--) begin
            #20;
            value[bit_index] = sdo;
            sclk = 1'b1;
            #20;
            sclk = 1'b0;
        end
    endtask

    task automatic check_count(input string name, input realtime period);
        int waited;
        logic [15:0] value;
        real expected;

        expected = PERIODS * period / CLOCK_NS;
        wait_done(waited);
        check(done === 1'b1, $sformatf("%s: done not raised within %0d cycles", name, WAIT_LIMIT));
        check(timeout === 1'b0, $sformatf("%s: timeout raised", name));
        read_count(value);
        check(!$isunknown(value), $sformatf("%s: unknown bits in the readout %b", name, value));
        check(value >= expected - 1.0 && value <= expected + 1.0,
              $sformatf("%s: count %0d, expected %.2f", name, value, expected));
        $display("%s: count %0d, expected %.2f", name, value, expected);
    endtask

    task automatic measure(input string name, input realtime period, input realtime phase);
        oscillate(period, phase);
        pulse_start();
        check_count(name, period);
    endtask

    // SEQUENCE
    initial begin
        int waited;
        logic [15:0] value;

        #(12.7);
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        check_outputs(1'b0, 1'b0, 1'b0, "after reset");

        // nominal and the ends of the test-mode range
        measure("4 MHz", 250.0, 0.0);
        measure("3.6 MHz", 1000.0 / 3.6, 0.0);
        measure("4.4 MHz", 1000.0 / 4.4, 0.0);
        measure("3.7 MHz", 1000.0 / 3.7, 1.9);

        // the 1 MHz range
        measure("1 MHz", 1000.0, 0.0);
        measure("0.9 MHz", 1000.0 / 0.9, 3.3);
        measure("1.1 MHz", 1000.0 / 1.1, 7.1);

        // phase of the oscillator against the clock
        for (int step = 1; step < 10; step++)
            measure($sformatf("4 MHz, phase %.2f ns", step * 1.11), 250.0, step * 1.11);
        for (int step = 0; step < 4; step++)
            measure($sformatf("4.17 MHz, phase %.1f ns", step * 2.6), 1000.0 / 4.17, step * 2.6);

        // done holds while the oscillator runs on
        repeat (2000) @(posedge clk);
        check_outputs(1'b0, 1'b1, 1'b0, "held after readout");

        // readout while counting
        oscillate(1000.0 / 3.9, 4.4);
        pulse_start();
        repeat (40) @(posedge clk);
        for (int pulse = 0; pulse < 16 && done !== 1'b1; pulse++) begin
            #20;
            check(sdo === 1'b0 && done === 1'b0, "sdo or done moved by a readout while counting");
            sclk = 1'b1;
            #20;
            sclk = 1'b0;
        end
        check(done === 1'b0, "readout while counting: done too early");
        check_count("3.9 MHz, sclk while counting", 1000.0 / 3.9);

        // restart while counting, at a new frequency
        oscillate(1000.0 / 4.4, 0.0);
        pulse_start();
        repeat (150) @(posedge clk);
        check(done === 1'b0, "restart: done before the first count ended");
        oscillate(1000.0 / 3.6, 6.1);
        pulse_start();
        check_count("restart while counting, 3.6 MHz", 1000.0 / 3.6);

        // dead oscillator, low then high
        stop_oscillator(1'b0);
        pulse_start();
        repeat (8) @(posedge clk);
        check_outputs(1'b0, 1'b0, 1'b0, "dead oscillator: start clears done");
        wait_done(waited);
        check(done === 1'b1 && timeout === 1'b1, "dead oscillator: no time-out");
        check(waited >= FULL - 10 && waited <= FULL + 10,
              $sformatf("dead oscillator: time-out after %0d cycles", waited));
        read_count(value);
        check(value === FULL, $sformatf("dead oscillator: count %0d, expected %0d", value, FULL));

        stop_oscillator(1'b1);
        pulse_start();
        wait_done(waited);
        check(done === 1'b1 && timeout === 1'b1, "oscillator stuck high: no time-out");
        read_count(value);
        check(value === FULL, $sformatf("oscillator stuck high: count %0d", value));

        // new start after a time-out
        oscillate(250.0, 3.0);
        pulse_start();
        repeat (8) @(posedge clk);
        check_outputs(1'b0, 1'b0, 1'b0, "restart after the time-out");
        check_count("4 MHz after the time-out", 250.0);

        // oscillator too slow for 16 periods within the limit
        oscillate(50000.0, 0.0);
        pulse_start();
        wait_done(waited);
        check(done === 1'b1 && timeout === 1'b1, "20 kHz: no time-out");
        read_count(value);
        check(value === FULL, $sformatf("20 kHz: count %0d", value));

        // reset in the middle of a count
        oscillate(250.0, 1.3);
        pulse_start();
        repeat (1000) @(posedge clk);
        #(2.1);
        rst_n = 1'b0;
        #1;
        check_outputs(1'b0, 1'b0, 1'b0, "asynchronous reset during a count");
        repeat (3) @(posedge clk);
        #(4.4);
        rst_n = 1'b1;
        repeat (6000) @(posedge clk);
        check_outputs(1'b0, 1'b0, 1'b0, "no measurement without a start after reset");
        pulse_start();
        check_count("4 MHz after reset", 250.0);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
