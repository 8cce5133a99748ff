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
    // Unknown start, kept out of the mask
    // -------------------------------------------------------------------------

    // An unknown start must reach ce or we as unknown, as it would in gates,
    // rather than read as a start not taken. start is unknown for two cycles
    // and then 0, and the launch is watched for six cycles from the first.
    localparam int START_CYCLES = 6;

    int hidden_starts = 0;

    task automatic unknown_start(input logic [1:0] start_mode);
        int unknown_cycles = 0;

        rst_n = 1'b0;
        start = 1'b0;
        mode  = start_mode;
        check_cycles(2, "reset before unknown start");

        rst_n = 1'b1;
        check_cycles(2, "idle before unknown start");

        start = 1'bx;
        for (int cycle = 0; cycle < START_CYCLES; cycle++) begin
            if (cycle == 2)
                start = 1'b0;
            @(negedge clk);
            #1;
            if ((ce !== 1'b0 && ce !== 1'b1) || (we !== 1'b0 && we !== 1'b1))
                unknown_cycles++;
        end

        if (unknown_cycles == 0) begin
            $display("unknown start in mode %0d: ce and we known on every cycle",
                     start_mode);
            hidden_starts++;
        end else begin
            $display("unknown start in mode %0d: ce or we unknown on %0d of %0d cycles",
                     start_mode, unknown_cycles, START_CYCLES);
        end
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    // Outputs are checked 1 ns after each falling edge, where every register
    // of the controller has settled, and inputs change only then. Q stays
    // unknown throughout, so the diagonal and full runs also show that an
    // unknown Q only counts as wrong and never spreads into bits_ok or the
    // flags. The second reset comes with start and mode unknown again. Each
    // unknown start ends in a reset, which must clear what it left unknown.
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

        for (int start_mode = 0; start_mode < 4; start_mode++)
            unknown_start(2'(start_mode));

        rst_n = 1'b0;
        start = 1'b0;
        check_cycles(2, "last reset");

        unknown_bits = 0;
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if (unknown_mask[bit_index])
                unknown_bits++;

        $display("unknown_bits = %0d", unknown_bits);
        if (unknown_bits != 0) begin
            $display("jabram_bist_reset_tb: FAIL");
            $fatal(1, "unknown outputs after reset");
        end
        if (hidden_starts != 0) begin
            $display("jabram_bist_reset_tb: FAIL");
            $fatal(1, "an unknown start left ce and we known");
        end
        $display("jabram_bist_reset_tb: PASS");
        $finish;
    end

endmodule
