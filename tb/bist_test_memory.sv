// =============================================================================
// bist_test_memory.sv  Behavioural jabram for the controller testbenches
// =============================================================================

`timescale 1ns/1ps

// Faults live here and never in the product. STUCK_WORD = 16 sticks the bit
// in every word (a stuck column), -1 leaves every cell healthy.
module bist_test_memory #(
    parameter real ACCESS_NS     = 4.0,
    parameter int  STUCK_WORD    = -1,
    parameter int  STUCK_BIT     = 0,
    parameter bit  STUCK_VALUE   = 1'b0,
    parameter int  UNKNOWN_READ  = -1,
    parameter int  UNKNOWN_READS = 1
) (
    input  logic        clk,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] dout,
    output int          reads,
    output int          wrong_bits
);

    logic [15:0] written [16];
    logic [15:0] value;

    initial begin
        dout       = 'x;
        reads      = 0;
        wrong_bits = 0;
    end

    always @(posedge clk) begin
        if (ce === 1'b1 && we === 1'b1) begin
            written[addr] = din;
        end else if (ce === 1'b1 && we === 1'b0) begin
            value = written[addr];
            if (STUCK_WORD == 16 || STUCK_WORD == addr)
                value[STUCK_BIT] = STUCK_VALUE;
            if (UNKNOWN_READ >= 0 && reads >= UNKNOWN_READ
                    && reads < UNKNOWN_READ + UNKNOWN_READS)
                value = 'x;

            // reference count of bits returned wrong
            for (int bit_index = 0; bit_index < 16; bit_index++)
                if (value[bit_index] !== written[addr][bit_index])
                    wrong_bits++;
            reads++;

            // Q is not valid during the access, then held until the next read
            dout <= #0.5 'x;
            dout <= #(ACCESS_NS) value;
        end
    end

endmodule
