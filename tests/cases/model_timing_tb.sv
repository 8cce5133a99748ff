// =============================================================================
// model_timing_tb.sv  known-answer sequence for the jabram model
// =============================================================================

`timescale 1ns/1ps

module model_timing_tb;

    parameter real LEAK_NA = 0.0;

    logic        CLK = 1'b0;
    logic        CE  = 1'b0;
    logic        WE  = 1'b0;
    logic [3:0]  A   = '0;
    logic [15:0] D   = '0;
    logic [15:0] Q;
    real         VDD = 1.5;
    real         VSS = 0.0;

    jabram_model #(.LEAK_NA(LEAK_NA)) dut (
        .CLK(CLK), .CE(CE), .WE(WE), .A(A), .D(D), .Q(Q), .VDD(VDD), .VSS(VSS)
    );

    // Inputs settle 2 ns before the rising edge, as from a falling-edge controller
    task automatic cycle(input string name, input logic write, input logic [3:0] address,
                         input logic [15:0] data, input real high_ns);
        CE = 1'b1;
        WE = write;
        A  = address;
        D  = data;
        #2;
        CLK = 1'b1;
        $display("edge %s %0.4f", name, $realtime);
        #(high_ns);
        CLK = 1'b0;
        #(10.0 - high_ns);
    endtask

    always @(Q) $display("q %0.4f %h", $realtime, Q);

    initial begin
        #5;

        // background of 1 in every word but word 10
        for (int row = 0; row < 16; row++)
            cycle("write", 1'b1, row[3:0], (row == 10) ? 16'h0000 : 16'hFFFF, 5.0);

        cycle("read_zero", 1'b0, 4'd10, 'x, 5.0);
        cycle("read_one", 1'b0, 4'd5, 'x, 5.0);
        cycle("read_one_again", 1'b0, 4'd5, 'x, 5.0);
        cycle("read_zero_again", 1'b0, 4'd10, 'x, 5.0);

        // word line pulse too short for the write, then a read cut short
        cycle("short_write", 1'b1, 4'd3, 16'h00FF, 0.5);
        $display("word3 %b", dut.words[3]);
        cycle("short_read", 1'b0, 4'd5, 'x, 1.0);

        #10 $finish;
    end

endmodule
