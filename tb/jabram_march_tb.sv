// =============================================================================
// jabram_march_tb.sv  March C- and sliding diagonal on jabram_model
// =============================================================================

`timescale 1ns/1ps

// -----------------------------------------------------------------------------
// One controller, one model, its fault and the checks
// -----------------------------------------------------------------------------

module march_case #(
    parameter      NAME      = "good",
    parameter      ABOUT     = "fault-free model",
    parameter bit  GOOD      = 1'b1,
    parameter      FAULT     = "none",
    parameter int  WORD      = 0,
    parameter int  BIT       = 0,
    parameter bit  VALUE     = 1'b0,
    parameter int  AGGRESSOR = 0,
    parameter real LEAK_NA   = -1.0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    output logic finished,
    output int   failures,
    output int   reads
);

    // done is set five rising edges after the last read's access edge
    localparam int MODE         = march_reference::MODE_FULL;
    localparam int ACCESSES     = march_reference::access_count(MODE);
    localparam int FIRST_ACCESS = 1;
    localparam int DONE_LATENCY = 6;
    localparam int LABELS       = march_reference::LABEL_DIAGONAL
                                  + 4 * march_reference::PASSES;

    logic        ce;
    logic        we;
    logic [3:0]  addr;
    logic [15:0] din;
    logic [15:0] dout;
    logic        done;
    logic        fail;
    logic [9:0]  bits_ok;

    real vdd = 1.5;
    real vss = 0.0;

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

    // A negative LEAK_NA keeps the model's own default
    if (LEAK_NA < 0.0) begin : memory
        jabram_model model (
            .CLK (clk), .CE (ce), .WE (we), .A (addr), .D (din), .Q (dout),
            .VDD (vdd), .VSS (vss)
        );
    end else begin : memory
        jabram_model #(.LEAK_NA (LEAK_NA)) model (
            .CLK (clk), .CE (ce), .WE (we), .A (addr), .D (din), .Q (dout),
            .VDD (vdd), .VSS (vss)
        );
    end

    // -------------------------------------------------------------------------
    // Stored-bit faults
    // -------------------------------------------------------------------------

    // The model stores a write WRITE_NS after the rising edge, well inside the
    // access phase, so each fault acts on the stored words at the falling edge.
    logic victim_before;
    logic aggressor_before;

    if (FAULT != "none") begin : stored_fault
        always @(posedge clk) begin
            victim_before    = memory.model.words[WORD][BIT];
            aggressor_before = memory.model.words[AGGRESSOR][BIT];
        end

        always @(negedge clk)
            if (FAULT == "stuck")
                memory.model.words[WORD][BIT] = VALUE;
            else if (FAULT == "transition") begin
                if (victim_before === !VALUE && memory.model.words[WORD][BIT] === VALUE)
                    memory.model.words[WORD][BIT] = !VALUE;
            end else if (FAULT == "coupling") begin
                if (aggressor_before === 1'b0 && memory.model.words[AGGRESSOR][BIT] === 1'b1)
                    memory.model.words[WORD][BIT] = VALUE;
            end
    end

    // -------------------------------------------------------------------------
    // Cycle count, 0 at the falling edge that samples start
    // -------------------------------------------------------------------------

    int edge_index = -1;

    always @(negedge clk)
        if (rst_n === 1'b1 && start === 1'b1)
            edge_index++;

    // -------------------------------------------------------------------------
    // Accesses and reads
    // -------------------------------------------------------------------------

    // Each access is checked at the rising edge that clocks it into the model,
    // and the Q of a read at the rising edge after it, as the controller
    // samples it.
    int                        accesses     = 0;
    int                        first_access = -1;
    int                        last_access  = -1;
    int                        done_edge    = -1;
    int                        wrong_reads  = 0;
    int                        wrong_bits   = 0;
    bit                        caught [LABELS];
    bit                        pending      = 1'b0;
    march_reference::access_t  expected;
    march_reference::access_t  pending_read;

    initial begin
        failures = 0;
        reads    = 0;
        for (int label = 0; label < LABELS; label++)
            caught[label] = 1'b0;
    end

    task automatic check_read(input march_reference::access_t access,
                              input logic [15:0] q);
        logic [15:0] word;
        int          wrong;
        word  = access.word;
        wrong = 0;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            if (q[bit_index] !== word[bit_index])
                wrong++;
        reads++;
        if (wrong == 0)
            return;
        wrong_reads++;
        wrong_bits += wrong;
        caught[access.label] = 1'b1;
        if (GOOD) begin
            failures++;
            if (failures <= 5)
                $display("%0s: %0s word %0d read %h, expected %h", NAME,
                         march_reference::label_name(access.label),
                         access.addr, q, access.word);
        end
    endtask

    always @(posedge clk) begin
        if (pending) begin
            check_read(pending_read, dout);
            pending = 1'b0;
        end

        if (ce !== 1'b0) begin
            expected = march_reference::expected_access(MODE, accesses);
            if (accesses >= ACCESSES || ce !== 1'b1 || we !== !expected.read
                    || addr !== expected.addr
                    || (!expected.read && din !== expected.word)) begin
                $display("%0s: access %0d wrong: ce=%b we=%b addr=%0d din=%h",
                         NAME, accesses, ce, we, addr, din);
                failures++;
            end
            if (last_access >= 0 && edge_index != last_access + 1) begin
                $display("%0s: gap before access %0d", NAME, accesses);
                failures++;
            end
            if (expected.read) begin
                pending_read = expected;
                pending      = 1'b1;
            end
            if (first_access < 0)
                first_access = edge_index;
            last_access = edge_index;
            accesses++;
        end

        if (done === 1'b1 && done_edge < 0)
            done_edge = edge_index;
    end

    // -------------------------------------------------------------------------
    // Result
    // -------------------------------------------------------------------------

    function automatic string pass_list(input int element);
        string text;
        int    count;
        text  = "";
        count = 0;
        for (int pass = 0; pass < march_reference::PASSES; pass++)
            if (caught[march_reference::LABEL_DIAGONAL + 4 * pass + element]) begin
                text = {text, $sformatf(" %0d", pass)};
                count++;
            end
        if (count == march_reference::PASSES)
            return "every pass";
        return {count == 1 ? "pass" : "passes", text};
    endfunction

    function automatic string element_lines();
        string text;
        string backgrounds;
        text = "";
        for (int element = 0; element < march_reference::MARCH_ELEMENTS; element++) begin
            backgrounds = "";
            for (int background = 0; background < march_reference::BACKGROUNDS;
                 background++)
                if (caught[background * march_reference::MARCH_ELEMENTS + element])
                    backgrounds = {backgrounds, backgrounds == "" ? "" : ", ",
                                   march_reference::background_name(background)};
            if (backgrounds != "")
                text = {text, "\n    ", march_reference::march_element_name(element),
                        ": ", backgrounds};
        end
        for (int element = 0; element < 4; element++)
            if (pass_list(element) != "passes")
                text = {text, "\n    ", march_reference::diagonal_element_name(element),
                        ": ", pass_list(element)};
        return text;
    endfunction

    // called by the top once every case has finished, so that the reports
    // come out whole and in order
    task automatic report();
        $display("case %0s: %0s, %0d reads, %0d wrong, fail %b, bits_ok %0d\n    %0s%0s",
                 NAME, GOOD ? (wrong_reads == 0 ? "clean" : "wrong")
                            : (wrong_reads == 0 ? "missed" : "caught"),
                 reads, wrong_reads, fail, bits_ok, ABOUT, element_lines());
    endtask

    initial begin
        finished = 1'b0;
        wait (done === 1'b1);
        repeat (4) @(posedge clk);

        if (accesses != ACCESSES) begin
            $display("%0s: %0d accesses, expected %0d", NAME, accesses, ACCESSES);
            failures++;
        end
        if (first_access != FIRST_ACCESS || done_edge != last_access + DONE_LATENCY) begin
            $display("%0s: first access at edge %0d, last at %0d, done at %0d",
                     NAME, first_access, last_access, done_edge);
            failures++;
        end
        if (fail !== (wrong_reads != 0)) begin
            $display("%0s: fail = %b after %0d wrong reads", NAME, fail, wrong_reads);
            failures++;
        end
        if (bits_ok !== 10'(wrong_bits > 512 ? 0 : 512 - wrong_bits)) begin
            $display("%0s: bits_ok = %0d after %0d wrong bits", NAME, bits_ok, wrong_bits);
            failures++;
        end
        finished = 1'b1;
    end

endmodule

// -----------------------------------------------------------------------------
// Cases
// -----------------------------------------------------------------------------

// A patched copy of the model runs alone, named by PATCHED, in the leaky
// column of the foot-bridge case.
module jabram_march_tb #(
    parameter PATCHED = ""
);

    localparam int  CASES          = PATCHED == "" ? 6 : 1;
    localparam real COLUMN_LEAK_NA = 300.0;

    logic clk   = 1'b1;
    logic rst_n = 1'b0;
    logic start = 1'b0;

    always #5 clk = !clk;

    logic [CASES-1:0] finished;
    logic             reported = 1'b0;
    int               failures [CASES];
    int               reads    [CASES];

    if (PATCHED == "") begin : cases

        march_case #(.NAME("good"))
            good (clk, rst_n, start, finished[0], failures[0], reads[0]);

        // With the model's budget defaults, 15 cells at 300 nA that hold 1
        // draw 4.5 uA against the 2.5 uA keeper and take RBL 0.31 V down in
        // the 5.5 ns read phase, well short of the 0.75 V trip. The model
        // faults run in this column.
        march_case #(.NAME("leaky_column"), .LEAK_NA(COLUMN_LEAK_NA),
                     .ABOUT("fault-free model, 300 nA from each cell that holds 1"))
            leaky_column (clk, rst_n, start, finished[1], failures[1], reads[1]);

        march_case #(.NAME("stuck_at_0"), .GOOD(1'b0), .FAULT("stuck"),
                     .WORD(5), .BIT(9), .VALUE(1'b0),
                     .ABOUT("word 5 bit 9 stuck at 0"))
            stuck_at_0 (clk, rst_n, start, finished[2], failures[2], reads[2]);

        march_case #(.NAME("transition_up"), .GOOD(1'b0), .FAULT("transition"),
                     .WORD(10), .BIT(2), .VALUE(1'b1),
                     .ABOUT("word 10 bit 2 cannot be written from 0 to 1"))
            transition_up (clk, rst_n, start, finished[3], failures[3], reads[3]);

        march_case #(.NAME("coupling_up"), .GOOD(1'b0), .FAULT("coupling"),
                     .WORD(7), .BIT(12), .VALUE(1'b0), .AGGRESSOR(6),
                     .ABOUT("word 6 bit 12 rising forces word 7 bit 12, its neighbour, to 0"))
            coupling_up (clk, rst_n, start, finished[4], failures[4], reads[4]);

        march_case #(.NAME("coupling_down"), .GOOD(1'b0), .FAULT("coupling"),
                     .WORD(8), .BIT(3), .VALUE(1'b1), .AGGRESSOR(9),
                     .ABOUT("word 9 bit 3 rising forces word 8 bit 3, its neighbour, to 1"))
            coupling_down (clk, rst_n, start, finished[5], failures[5], reads[5]);

        initial begin
            wait (&finished);
            good.report();
            leaky_column.report();
            stuck_at_0.report();
            transition_up.report();
            coupling_up.report();
            coupling_down.report();
            reported = 1'b1;
        end

    end else begin : patched

        march_case #(.NAME(PATCHED), .GOOD(1'b0), .LEAK_NA(COLUMN_LEAK_NA),
                     .ABOUT("patched model, 300 nA from each cell that holds 1"))
            model_fault (clk, rst_n, start, finished[0], failures[0], reads[0]);

        initial begin
            wait (&finished);
            model_fault.report();
            reported = 1'b1;
        end

    end

    initial begin
        #30;
        rst_n = 1'b1;
        start = 1'b1;
    end

    // The full sequence ends near 16.7 us of simulated time
    int total;

    initial begin
        fork
            wait (reported);
            #40000;
        join_any
        total = 0;
        for (int index = 0; index < CASES; index++)
            total += failures[index];
        if (!(&finished)) begin
            $display("jabram_march_tb: unfinished cases %b", ~finished);
            total++;
        end
        $display("failures = %0d", total);
        $display("reads = %0d", reads[0]);
        if (total == 0) begin
            $display("jabram_march_tb: PASS");
            $finish;
        end
        $display("jabram_march_tb: FAIL");
        $fatal(1, "jabram_march_tb failed");
    end

endmodule
