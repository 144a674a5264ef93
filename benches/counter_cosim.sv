// bq_counter with one input and one output vector, as ngspice's d_cosim needs them.
`timescale 1ns / 1ps

module bq_counter_cosim (
    input  logic [4:0] pins_in,     // clk rst_n start osc sclk
    output logic [2:0] pins_out     // sdo done timeout
);

    // d_cosim hands the first node of the deck's vector to the highest bit.
    bq_counter counter (
        .clk(pins_in[4]),
        .rst_n(pins_in[3]),
        .start(pins_in[2]),
        .osc(pins_in[1]),
        .sclk(pins_in[0]),
        .sdo(pins_out[2]),
        .done(pins_out[1]),
        .timeout(pins_out[0])
    );

endmodule
