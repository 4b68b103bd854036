`timescale 1ns / 1ps

module sequencer (
    input  logic test_clk,
    input  logic test_en,
    input  logic cmp,
    output logic thold,
    output logic sel,
    output logic pass_lo,
    output logic pass_hi,
    output logic done
);

    // steps counted from the first edge after the reset is released (edge 3)
    localparam logic [3:0] HOLD_ON  = 4'd0;
    localparam logic [3:0] HOLD_OFF = 4'd1;
    localparam logic [3:0] LO_A     = 4'd5;
    localparam logic [3:0] LO_B     = 4'd6;
    localparam logic [3:0] HI_A     = 4'd7;
    localparam logic [3:0] HI_B     = 4'd8;
    localparam logic [3:0] LATCH    = 4'd9;

    logic [1:0] sync;
    logic       run;
    logic [3:0] step;
    logic       lo_a, lo_b, hi_a, hi_b;

    // reset synchroniser: asserted at once by test_en low, released on the second edge
    always_ff @(posedge test_clk or negedge test_en) begin
        if (!test_en) sync <= 2'b00;
        else          sync <= {sync[0], 1'b1};
    end

    assign run = sync[1];

    always_ff @(posedge test_clk or negedge run) begin
        if (!run) begin
            step    <= HOLD_ON;
            thold   <= 1'b0;
            sel     <= 1'b0;
            lo_a    <= 1'b0;
            lo_b    <= 1'b0;
            hi_a    <= 1'b0;
            hi_b    <= 1'b0;
            pass_lo <= 1'b0;
            pass_hi <= 1'b0;
            done    <= 1'b0;
        end else begin
            if (step != LATCH + 4'd1) step <= step + 4'd1;

            case (step)
                HOLD_ON:  thold <= 1'b1;
                HOLD_OFF: thold <= 1'b0;
                // decisions sampled one low phase before the edge that captures them
                LO_A: begin
                    lo_a <= cmp;
                    sel  <= 1'b1;
                end
                LO_B: lo_b <= cmp;
                HI_A: hi_a <= cmp;
                HI_B: hi_b <= cmp;
                LATCH: begin
                    pass_lo <= lo_a & lo_b;
                    pass_hi <= ~hi_a & ~hi_b;
                    done    <= 1'b1;
                end
                default: ;
            endcase
        end
    end

endmodule
