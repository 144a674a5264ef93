// Reciprocal counter that times 16 periods of tmout against the 100 MHz clock and shifts the count out.
`timescale 1ns / 1ps

module bq_counter (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic osc,
    input  logic sclk,
    output logic sdo,
    output logic done,
    output logic timeout
);

    localparam int PERIODS = 16;
    localparam logic [15:0] FULL = 16'hffff;

    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] ARMED = 2'd1;    // waiting for the first edge
    localparam logic [1:0] COUNTING = 2'd2;
    localparam logic [1:0] FINISHED = 2'd3;

    // RESET
    // rst_n clears every register at once, and its release reaches them through two flops, so no
    // register leaves reset on a different cycle from the others.
    logic [1:0] reset_sync;
    logic reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // SYNCHRONISERS
    // Each input takes two flops against metastability and a third to find its rising edge.
    logic [2:0] start_sync, osc_sync, sclk_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start_sync <= '0;
            osc_sync <= '0;
            sclk_sync <= '0;
        end else begin
            start_sync <= {start_sync[1:0], start};
            osc_sync <= {osc_sync[1:0], osc};
            sclk_sync <= {sclk_sync[1:0], sclk};
        end
    end

    logic start_rise, osc_rise, sclk_rise;
    assign start_rise = start_sync[1] && !start_sync[2];
    assign osc_rise = osc_sync[1] && !osc_sync[2];
    assign sclk_rise = sclk_sync[1] && !sclk_sync[2];

    // MEASUREMENT
    logic [1:0] state;
    logic [4:0] edges;      // rising edges of osc after the first
    logic [15:0] elapsed;   // cycles since start, for the time-out
    logic [15:0] count;     // cycles since the first edge
    logic [15:0] shift;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            edges <= '0;
            elapsed <= '0;
            count <= '0;
            shift <= '0;
            done <= 1'b0;
            timeout <= 1'b0;
        end else if (start_rise) begin
            state <= ARMED;
            edges <= '0;
            elapsed <= '0;
            count <= '0;
            shift <= '0;
            done <= 1'b0;
            timeout <= 1'b0;
        end else begin
            case (state)
                ARMED, COUNTING: begin
                    // count starts after elapsed, so it can't wrap before the time-out
                    elapsed <= elapsed + 16'd1;
                    if (state == COUNTING)
                        count <= count + 16'd1;

                    if (osc_rise && state == ARMED) begin
                        state <= COUNTING;
                        count <= '0;
                    end else if (osc_rise && edges == PERIODS - 1) begin
                        state <= FINISHED;
                        count <= count + 16'd1;
                        shift <= count + 16'd1;
                        done <= 1'b1;
                    end else if (elapsed == FULL) begin
                        state <= FINISHED;
                        count <= FULL;
                        shift <= FULL;
                        done <= 1'b1;
                        timeout <= 1'b1;
                    end

                    if (osc_rise && state == COUNTING)
                        edges <= edges + 5'd1;
                end

                FINISHED:
                    if (sclk_rise)
                        shift <= {shift[14:0], 1'b0};

                default: ;
            endcase
        end
    end

    // READOUT
    // shift stays clear until done, so sdo is low while the count runs.
    assign sdo = shift[15];

endmodule
