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
        access(name, 1'b1, write, address, data, high_ns);
    endtask

    task automatic access(input string name, input logic enable, input logic write,
                          input logic [3:0] address, input logic [15:0] data,
                          input real high_ns);
        CE = enable;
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

    // As access, with the inputs changed change_ns after the rising edge,
    // negative before it
    task automatic access_changed(input string name, input logic enable, input logic write,
                                  input logic [3:0] address, input logic [15:0] data,
                                  input real high_ns, input real change_ns,
                                  input logic enable_after, input logic write_after,
                                  input logic [3:0] address_after,
                                  input logic [15:0] data_after);
        CE = enable;
        WE = write;
        A  = address;
        D  = data;
        fork
            begin
                #(2.0 + change_ns);
                CE = enable_after;
                WE = write_after;
                A  = address_after;
                D  = data_after;
            end
            begin
                #2;
                CLK = 1'b1;
                $display("edge %s %0.4f", name, $realtime);
                #(high_ns);
                CLK = 1'b0;
            end
        join
        #(10.0 - high_ns);
    endtask

    task automatic show(input string name, input int row);
        $display("word%0d_%s %b", row, name, dut.words[row]);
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

        // reads cut at the falling edge: before the latch opens, before the
        // sense flips, before Q lands, and one that lands just in time
        cycle("settle_cut_early", 1'b0, 4'd10, 'x, 5.0);
        cycle("cut_early", 1'b0, 4'd5, 'x, 0.5);
        cycle("write_after_cut", 1'b1, 4'd12, 16'hFFFF, 5.0);
        access("idle_after_cut", 1'b0, 1'b0, 4'd5, 'x, 5.0);
        cycle("settle_cut_sense", 1'b0, 4'd10, 'x, 5.0);
        cycle("cut_sense", 1'b0, 4'd5, 'x, 2.0);
        cycle("settle_cut_q", 1'b0, 4'd10, 'x, 5.0);
        cycle("cut_q", 1'b0, 4'd5, 'x, 2.5);
        cycle("in_time", 1'b0, 4'd5, 'x, 3.1);

        // inputs changed inside the setup and hold window
        access_changed("hold_write", 1'b1, 1'b1, 4'd4, 16'h1234, 5.0,
                       0.5, 1'b1, 1'b1, 4'd6, 16'h5678);
        show("hold_write", 4);
        show("hold_write", 6);
        access_changed("setup_write", 1'b1, 1'b1, 4'd8, 16'hAAAA, 5.0,
                       -0.5, 1'b1, 1'b1, 4'd7, 16'h5555);
        show("setup_write", 7);
        show("setup_write", 8);
        show("setup_write", 9);
        access_changed("hold_read", 1'b1, 1'b0, 4'd10, 'x, 5.0,
                       3.0, 1'b1, 1'b0, 4'd5, 'x);
        show("hold_read", 5);
        show("hold_read", 10);
        cycle("settle_setup_read", 1'b0, 4'd5, 'x, 5.0);
        access_changed("setup_read", 1'b1, 1'b0, 4'd10, 16'h0000, 5.0,
                       -0.5, 1'b1, 1'b0, 4'd10, 16'hFFFF);
        cycle("settle_idle", 1'b0, 4'd5, 'x, 5.0);
        access_changed("idle_change", 1'b0, 1'b0, 4'd9, 16'h0000, 5.0,
                       0.5, 1'b0, 1'b1, 4'd11, 16'h0000);
        show("idle_change", 9);
        show("idle_change", 11);
        access_changed("idle_enable", 1'b0, 1'b1, 4'd9, 16'h0000, 5.0,
                       0.5, 1'b1, 1'b1, 4'd9, 16'h0000);
        show("idle_enable", 9);
        show("idle_enable", 11);

        // unknown controls; Q holds unless the cycle may read
        cycle("settle_unknown", 1'b0, 4'd5, 'x, 5.0);
        access("unknown_enable_write", 1'bx, 1'b1, 4'd2, 16'h0000, 5.0);
        show("unknown_enable_write", 1);
        show("unknown_enable_write", 2);
        cycle("settle_unknown_address", 1'b0, 4'd5, 'x, 5.0);
        access("unknown_address_write", 1'b1, 1'b1, 4'bxx01, 16'h0000, 5.0);
        show("unknown_address_write", 1);
        show("unknown_address_write", 5);
        access("unknown_write_enable", 1'b1, 1'bx, 4'd9, 16'h0000, 5.0);

        #10 $finish;
    end

endmodule
