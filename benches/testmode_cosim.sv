`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, first node as the most significant bit.
// Icarus runs once in an ngspice process, so both parts of the testmode bench share this
// one simulation, each with a sequencer of its own.
module testmode_cosim (
    input  logic [5:0] pins_in,
    output logic [9:0] pins_out
);

    sequencer in_window (
        .test_clk(pins_in[5]),
        .test_en (pins_in[4]),
        .cmp     (pins_in[3]),
        .thold   (pins_out[9]),
        .sel     (pins_out[8]),
        .pass_lo (pins_out[7]),
        .pass_hi (pins_out[6]),
        .done    (pins_out[5])
    );

    sequencer out_of_window (
        .test_clk(pins_in[2]),
        .test_en (pins_in[1]),
        .cmp     (pins_in[0]),
        .thold   (pins_out[4]),
        .sel     (pins_out[3]),
        .pass_lo (pins_out[2]),
        .pass_hi (pins_out[1]),
        .done    (pins_out[0])
    );

endmodule
