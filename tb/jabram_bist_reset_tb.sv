// =============================================================================
// jabram_bist_reset_tb.sv  Unknown outputs of jabram_bist after reset
// =============================================================================

`timescale 1ns/1ps

module jabram_bist_reset_tb;

    logic        clk   = 1'b1;
    logic        rst_n = 1'b0;
    logic        start = 1'bx;
    logic [1:0]  mode  = 2'bxx;
    logic [15:0] dout  = 16'hxxxx;

    logic        ce;
    logic        we;
    logic [3:0]  addr;
    logic [15:0] din;
    logic        done;
    logic        fail;
    logic [9:0]  bits_ok;

    always #5 clk = !clk;

    jabram_bist dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .mode    (mode),
        .ce      (ce),
        .we      (we),
        .addr    (addr),
        .din     (din),
        .dout    (dout),
        .done    (done),
        .fail    (fail),
        .bits_ok (bits_ok)
    );

    // -------------------------------------------------------------------------
    // Unknown output bits, gathered over every check
    // -------------------------------------------------------------------------

    logic [33:0] outputs;
    logic [33:0] unknown_mask = '0;
    int          unknown_bits;

    assign outputs = {ce, we, addr, din, done, fail, bits_ok};

    task automatic check_outputs(input string phase);
        logic [33:0] unknown;
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            unknown[bit_index] = outputs[bit_index] !== 1'b0
                                 && outputs[bit_index] !== 1'b1;
        if (unknown != '0)
            $display("%0s at %0t ns: outputs %b", phase, $time, outputs);
        unknown_mask = unknown_mask | unknown;
    endtask

    task automatic check_cycles(input int cycles, input string phase);
        repeat (cycles) begin
            @(negedge clk);
            #1;
            check_outputs(phase);
        end
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    // Outputs are checked 1 ns after each falling edge, where every register
    // of the controller has settled, and inputs change only then. Q stays
    // unknown throughout, so the diagonal and full runs also show that an
    // unknown Q only counts as wrong and never spreads into bits_ok or the
    // flags. The second reset comes with start and mode unknown again.
    initial begin
        repeat (2) @(negedge clk);
        #1;
        check_outputs("reset");

        rst_n = 1'b1;
        start = 1'b0;
        check_cycles(3, "idle");

        start = 1'b1;
        mode  = 2'd0;
        check_cycles(72, "diagonal");
        $display("diagonal run: done %b, fail %b, bits_ok %0d", done, fail, bits_ok);

        rst_n = 1'b0;
        start = 1'bx;
        mode  = 2'bxx;
        check_cycles(2, "second reset");

        rst_n = 1'b1;
        start = 1'b0;
        check_cycles(3, "idle");

        start = 1'b1;
        mode  = 2'd1;
        check_cycles(1672, "full");
        $display("full run: done %b, fail %b, bits_ok %0d", done, fail, bits_ok);

        unknown_bits = 0;
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if (unknown_mask[bit_index])
                unknown_bits++;

        $display("unknown_bits = %0d", unknown_bits);
        if (unknown_bits != 0) begin
            $display("jabram_bist_reset_tb: FAIL");
            $fatal(1, "unknown outputs after reset");
        end
        $display("jabram_bist_reset_tb: PASS");
        $finish;
    end

endmodule
