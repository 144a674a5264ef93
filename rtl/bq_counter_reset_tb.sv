// Reset test of bq_counter: outputs must be known after reset whatever the inputs do.
`timescale 1ns / 1ps

module bq_counter_reset_tb;

    logic clk = 1'b0;
    logic clock_on = 1'b0;
    logic rst_n = 1'bx;
    logic start = 1'bx;
    logic osc = 1'bx;
    logic sclk = 1'bx;
    logic sdo, done, timeout;

    int unknown_outputs = 0;
    int checks = 0;

    bq_counter dut (.*);

    always #5 if (clock_on) clk = ~clk;

    function automatic logic level(input int code);
        case (code)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    task automatic count_unknown(input string what);
        logic [2:0] outputs;
        outputs = {sdo, done, timeout};
        checks++;
        for (int index = 0; index < 3; index++)
            if ($isunknown(outputs[index])) begin
                unknown_outputs++;
                $display("UNKNOWN %s: sdo %b done %b timeout %b (start %b osc %b sclk %b)",
                         what, sdo, done, timeout, start, osc, sclk);
            end
    endtask

    // SEQUENCE
    // Each case first runs the clock with unknown inputs and no reset, so every register is unknown
    // when reset is asserted.
    initial begin
        for (int clocked = 0; clocked < 2; clocked++)
            for (int code = 0; code < 64; code++) begin
                rst_n = 1'b1;
                {start, osc, sclk} = 3'bxxx;
                clock_on = 1'b1;
                repeat (8) @(posedge clk);

                clock_on = clocked[0];
                start = level(code % 4);
                osc = level(code / 4 % 4);
                sclk = level(code / 16);
                #2.7;
                rst_n = 1'b0;
                #1;
                count_unknown($sformatf("in reset, clock %s", clocked ? "running" : "stopped"));
                #40;
                count_unknown($sformatf("held in reset, clock %s", clocked ? "running" : "stopped"));
            end

        // release with every combination of known inputs, which may toggle afterwards
        for (int code = 0; code < 8; code++) begin
            clock_on = 1'b1;
            rst_n = 1'b0;
            {start, osc, sclk} = code[2:0];
            #23.1;
            rst_n = 1'b1;
            repeat (20) @(posedge clk);
            count_unknown("after release");
            {start, osc, sclk} = ~code[2:0];
            repeat (20) @(posedge clk);
            count_unknown("after release, inputs toggled");
        end

        $display("reset checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
