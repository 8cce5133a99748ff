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

    logic [33:0] outputs;
    int          unknown_bits;

    assign outputs = {ce, we, addr, din, done, fail, bits_ok};

    // The synchronous reset needs one falling edge, and two are given
    initial begin
        repeat (2) @(negedge clk);
        #1;
        unknown_bits = 0;
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown_bits++;

        $display("outputs = %b", outputs);
        $display("unknown_bits = %0d", unknown_bits);
        if (unknown_bits != 0) begin
            $display("jabram_bist_reset_tb: FAIL");
            $fatal(1, "unknown outputs after reset");
        end
        $display("jabram_bist_reset_tb: PASS");
        $finish;
    end

endmodule
