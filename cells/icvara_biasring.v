// ============================================================================
//  icvara_biasring.v : bias ring block, behavioural model
// ============================================================================

`timescale 1ns / 1ps

module icvara_biasring (
`ifdef USE_POWER_PINS
    inout        VDD,
    inout        VSS,
`endif
    input        EN,
    input  [7:0] CODE,
    output       OUT
);

    // Half period of each code at tt_b0, 1 / (2 f) from the ring bench on
    // the extracted block, and zero for a CODE that is not one-hot.
    function real half_period(input [7:0] code);
        case (code)
            8'b0000_0001: half_period = 0.3531;
            8'b0000_0010: half_period = 0.3481;
            8'b0000_0100: half_period = 0.3431;
            8'b0000_1000: half_period = 0.3382;
            8'b0001_0000: half_period = 0.3332;
            8'b0010_0000: half_period = 0.3283;
            8'b0100_0000: half_period = 0.3233;
            8'b1000_0000: half_period = 0.3184;
            default:      half_period = 0.0;
        endcase
    endfunction

    // OUT rests low while EN is low, as the NAND2 holds the ring, and is
    // unknown while no code or more than one drives the island's bias.
    reg ring = 1'b0;
    always begin
        if (!EN) begin
            ring = 1'b0;
            @(EN or CODE);
        end else if (half_period(CODE) == 0.0) begin
            ring = 1'bx;
            @(EN or CODE);
        end else begin
            #(half_period(CODE));
            ring = EN ? (ring !== 1'b1) : 1'b0;
        end
    end

    assign OUT = ring;

endmodule
