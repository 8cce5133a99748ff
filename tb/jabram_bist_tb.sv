// =============================================================================
// jabram_bist_tb.sv  Every mode of jabram_bist against test memories
// =============================================================================

`timescale 1ns/1ps

// -----------------------------------------------------------------------------
// One controller, one memory and the checks
// -----------------------------------------------------------------------------

module bist_case #(
    parameter      NAME          = "clean",
    parameter int  MODE          = 0,
    parameter int  EXPECTED_OK   = 512,
    parameter real ACCESS_NS     = 4.0,
    parameter int  STUCK_WORD    = -1,
    parameter int  STUCK_BIT     = 0,
    parameter bit  STUCK_VALUE   = 1'b0,
    parameter int  UNKNOWN_READ  = -1,
    parameter int  UNKNOWN_READS = 1
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    output logic finished,
    output logic passed
);

    logic        ce;
    logic        we;
    logic [3:0]  addr;
    logic [15:0] din;
    logic [15:0] dout;
    logic        done;
    logic        fail;
    logic [9:0]  bits_ok;
    int          reads;
    int          wrong_bits;

    jabram_bist dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .mode    (2'(MODE)),
        .ce      (ce),
        .we      (we),
        .addr    (addr),
        .din     (din),
        .dout    (dout),
        .done    (done),
        .fail    (fail),
        .bits_ok (bits_ok)
    );

    bist_test_memory #(
        .ACCESS_NS     (ACCESS_NS),
        .STUCK_WORD    (STUCK_WORD),
        .STUCK_BIT     (STUCK_BIT),
        .STUCK_VALUE   (STUCK_VALUE),
        .UNKNOWN_READ  (UNKNOWN_READ),
        .UNKNOWN_READS (UNKNOWN_READS)
    ) memory (
        .clk        (clk),
        .ce         (ce),
        .we         (we),
        .addr       (addr),
        .din        (din),
        .dout       (dout),
        .reads      (reads),
        .wrong_bits (wrong_bits)
    );

    // -------------------------------------------------------------------------
    // Cycle count, 0 at the falling edge that samples start
    // -------------------------------------------------------------------------

    int edge_index = -1;

    always @(negedge clk)
        if (rst_n === 1'b1 && start === 1'b1)
            edge_index++;

    // -------------------------------------------------------------------------
    // Access sequence, checked at the rising edge that clocks the macro
    // -------------------------------------------------------------------------

    // Modes other than the diagonal launch one edge after start. done is set
    // five rising edges after the last read's access edge and seen at the
    // sixth.
    localparam int ACCESSES     = march_reference::access_count(MODE);
    localparam int FIRST_ACCESS = MODE == 0 ? 0 : 1;
    localparam int DONE_LATENCY = 6;

    int                        accesses     = 0;
    int                        errors       = 0;
    int                        first_access = -1;
    int                        first_read   = -1;
    int                        last_access  = -1;
    int                        done_edge    = -1;
    march_reference::access_t  expected;

    always @(posedge clk) begin
        if (ce !== 1'b0) begin
            expected = march_reference::expected_access(MODE, accesses);
            if (accesses >= ACCESSES || ce !== 1'b1 || we !== !expected.read
                    || addr !== expected.addr
                    || (!expected.read && din !== expected.word)) begin
                $display("%0s: access %0d wrong: ce=%b we=%b addr=%0d din=%h",
                         NAME, accesses, ce, we, addr, din);
                errors++;
            end
            if (last_access >= 0 && edge_index != last_access + 1) begin
                $display("%0s: gap before access %0d", NAME, accesses);
                errors++;
            end
            if (first_access < 0)
                first_access = edge_index;
            if (expected.read && first_read < 0)
                first_read = edge_index;
            last_access = edge_index;
            accesses++;
        end
        if (done === 1'b1 && done_edge < 0)
            done_edge = edge_index;
    end

    // -------------------------------------------------------------------------
    // Result
    // -------------------------------------------------------------------------

    initial begin
        finished = 1'b0;
        passed   = 1'b0;
        wait (done === 1'b1);
        repeat (8) @(posedge clk);

        if (accesses != ACCESSES) begin
            $display("%0s: %0d accesses, expected %0d", NAME, accesses, ACCESSES);
            errors++;
        end
        if (bits_ok !== EXPECTED_OK[9:0]) begin
            $display("%0s: bits_ok = %0d, expected %0d", NAME, bits_ok, EXPECTED_OK);
            errors++;
        end
        if (bits_ok !== 10'(wrong_bits > 512 ? 0 : 512 - wrong_bits)) begin
            $display("%0s: bits_ok = %0d, memory returned %0d wrong bits",
                     NAME, bits_ok, wrong_bits);
            errors++;
        end
        if (fail !== (EXPECTED_OK != 512)) begin
            $display("%0s: fail = %b", NAME, fail);
            errors++;
        end
        if (first_access != FIRST_ACCESS) begin
            $display("%0s: first access at edge %0d", NAME, first_access);
            errors++;
        end
        if (done_edge != last_access + DONE_LATENCY) begin
            $display("%0s: done at edge %0d, last access at %0d",
                     NAME, done_edge, last_access);
            errors++;
        end

        $display("%0s: bits_ok = %0d fail = %b reads = %0d wrong_bits = %0d",
                 NAME, bits_ok, fail, reads, wrong_bits);
        $display("%0s: first access %0d, first read %0d, last access %0d, done %0d",
                 NAME, first_access, first_read, last_access, done_edge);
        $display("%0s: %0s", NAME, errors == 0 ? "PASS" : "FAIL");
        passed   = (errors == 0);
        finished = 1'b1;
    end

endmodule

// -----------------------------------------------------------------------------
// Cases
// -----------------------------------------------------------------------------

module jabram_bist_tb;

    localparam int CASES = 12;

    logic clk   = 1'b1;
    logic rst_n = 1'b0;
    logic start = 1'b0;

    always #5 clk = !clk;

    logic [CASES-1:0] finished;
    logic [CASES-1:0] passed;

    // diagonal mode
    bist_case #(.NAME("clean"))
        clean (clk, rst_n, start, finished[0], passed[0]);

    // word 5 bit 5 stuck at 0 misses once, in the background read
    bist_case #(.NAME("stuck_cell"), .EXPECTED_OK(511),
                .STUCK_WORD(5), .STUCK_BIT(5), .STUCK_VALUE(1'b0))
        stuck_cell (clk, rst_n, start, finished[1], passed[1]);

    // bit 3 stuck at 1 misses 15 background reads and one inverse read
    bist_case #(.NAME("stuck_column"), .EXPECTED_OK(496),
                .STUCK_WORD(16), .STUCK_BIT(3), .STUCK_VALUE(1'b1))
        stuck_column (clk, rst_n, start, finished[2], passed[2]);

    // read 20 returns an unknown word
    bist_case #(.NAME("unknown_read"), .EXPECTED_OK(496), .UNKNOWN_READ(20))
        unknown_read (clk, rst_n, start, finished[3], passed[3]);

    // Q valid 9 ns after the edge still passes, because it is sampled at the
    // rising edge that starts the next cycle
    bist_case #(.NAME("slow_access"), .ACCESS_NS(9.0))
        slow_access (clk, rst_n, start, finished[4], passed[4]);

    // March C- and sliding diagonal
    bist_case #(.NAME("full"), .MODE(1))
        full (clk, rst_n, start, finished[5], passed[5]);

    // word 5 bit 5 stuck at 0 misses 10 March C- reads and 16 diagonal reads
    bist_case #(.NAME("full_stuck_cell"), .MODE(1), .EXPECTED_OK(486),
                .STUCK_WORD(5), .STUCK_BIT(5), .STUCK_VALUE(1'b0))
        full_stuck_cell (clk, rst_n, start, finished[6], passed[6]);

    // bit 3 stuck at 1 misses 176 March C- reads and 256 diagonal reads
    bist_case #(.NAME("full_stuck_column"), .MODE(1), .EXPECTED_OK(80),
                .STUCK_WORD(16), .STUCK_BIT(3), .STUCK_VALUE(1'b1))
        full_stuck_column (clk, rst_n, start, finished[7], passed[7]);

    // every read unknown takes bits_ok down to 0 and holds it there
    bist_case #(.NAME("full_dead_q"), .MODE(1), .EXPECTED_OK(0),
                .UNKNOWN_READ(0), .UNKNOWN_READS(1 << 20))
        full_dead_q (clk, rst_n, start, finished[8], passed[8]);

    // a stuck cell leaves bits_ok off a multiple of 16 before the unknown
    // reads from read 100 on take it below 16 and then to 0
    bist_case #(.NAME("full_dead_late"), .MODE(1), .EXPECTED_OK(0),
                .STUCK_WORD(5), .STUCK_BIT(5), .STUCK_VALUE(1'b0),
                .UNKNOWN_READ(100), .UNKNOWN_READS(1 << 20))
        full_dead_late (clk, rst_n, start, finished[11], passed[11]);

    bist_case #(.NAME("march_stuck_cell"), .MODE(2), .EXPECTED_OK(502),
                .STUCK_WORD(5), .STUCK_BIT(5), .STUCK_VALUE(1'b0))
        march_stuck_cell (clk, rst_n, start, finished[9], passed[9]);

    bist_case #(.NAME("slide_slow_access"), .MODE(3), .ACCESS_NS(9.0))
        slide_slow_access (clk, rst_n, start, finished[10], passed[10]);

    initial begin
        #30;
        rst_n = 1'b1;
        start = 1'b1;
    end

    // Every mode ends well within 20 us of simulated time
    initial begin
        fork
            wait (&finished);
            #20000;
        join_any
        if (&finished && &passed) begin
            $display("jabram_bist_tb: PASS");
            $finish;
        end
        $display("jabram_bist_tb: FAIL (finished %b, passed %b)", finished, passed);
        $fatal(1, "jabram_bist_tb failed");
    end

endmodule
