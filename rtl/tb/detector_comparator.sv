`timescale 1ns / 1ps

module detector_comparator #(
    parameter real GAIN = 0.6076,
    parameter real REF_COM = 0.3,
    parameter real REF_LO = REF_COM + GAIN * 0.25,
    parameter real REF_HI = REF_COM + GAIN * 0.40,
    parameter real DECIDE_NS = 1.0
) (
    input  logic test_clk,
    input  logic sel,
    input  real  amplitude,
    output logic cmp
);

    // detector: DET - REP is the gain times the single-ended amplitude
    real reading;
    assign reading = GAIN * amplitude;

    // cleared, as after a stopped clock
    initial cmp = 1'b0;

    // the sample and the SEL latch close at the rising edge; the decision
    // lands in the high phase and holds until the next one
    always @(posedge test_clk) begin
        cmp <= #(DECIDE_NS) reading > (sel ? REF_HI : REF_LO) - REF_COM;
    end

endmodule
