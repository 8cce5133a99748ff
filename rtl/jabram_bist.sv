// =============================================================================
// jabram_bist.sv  March self-test controller for jabram
// =============================================================================

`timescale 1ns/1ps

module jabram_bist (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [1:0]  mode,
    output logic        ce,
    output logic        we,
    output logic [3:0]  addr,
    output logic [15:0] din,
    input  logic [15:0] dout,
    output logic        done,
    output logic        fail,
    output logic [9:0]  bits_ok
);

    // -------------------------------------------------------------------------
    // Modes
    // -------------------------------------------------------------------------

    // Mode 1 is reserved for March C- with a sliding-diagonal element. It is
    // not built yet, so modes 1 to 3 finish at once with fail set and no access.
    localparam logic [1:0] MODE_DIAGONAL = 2'd0;

    localparam logic [9:0] BITS_ALL = 10'd512;

    // -------------------------------------------------------------------------
    // Sequence state, launched on the falling edge
    // -------------------------------------------------------------------------

    logic        started;
    logic        running;
    logic        launch;
    logic [5:0]  step;

    // The first write is launched on the edge that samples start
    assign launch = running || (!started && start && mode == MODE_DIAGONAL);

    // step[5:4] selects the element, step[3:0] the word
    logic        step_read;
    logic        step_inverse;
    logic [15:0] step_word;

    assign step_read    = step[4];
    assign step_inverse = step[5];
    assign step_word    = (16'd1 << step[3:0]) ^ {16{step_inverse}};

    // -------------------------------------------------------------------------
    // Read pipeline
    // -------------------------------------------------------------------------

    // A read launched on one falling edge is clocked into the macro on the next
    // rising edge, and its Q is sampled on the rising edge after that, so the
    // access may take almost a whole period. This relies on the macro holding Q
    // until the next read, and on Q of a following read changing only after
    // that edge. The compare lands on the falling edge after the sample.
    logic        issued_read;
    logic        issued_last;
    logic [15:0] issued_word;

    logic        compare_read;
    logic        compare_last;
    logic [15:0] compare_word;

    logic [15:0] sample;

    always_ff @(posedge clk)
        sample <= dout;

    // Unknown bits of Q count as wrong, so the compare uses ===
    function automatic logic [4:0] count_matches(input logic [15:0] value,
                                                 input logic [15:0] expected);
        count_matches = 5'd0;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            if (value[bit_index] === expected[bit_index])
                count_matches = count_matches + 5'd1;
    endfunction

    logic [9:0] bits_ok_next;

    assign bits_ok_next = bits_ok + {5'd0, count_matches(sample, compare_word)};

    // -------------------------------------------------------------------------
    // Controller
    // -------------------------------------------------------------------------

    always_ff @(negedge clk) begin
        if (!rst_n) begin
            started      <= 1'b0;
            running      <= 1'b0;
            step         <= 6'd0;
            ce           <= 1'b0;
            we           <= 1'b0;
            addr         <= 4'd0;
            din          <= 16'd0;
            issued_read  <= 1'b0;
            issued_last  <= 1'b0;
            issued_word  <= 16'd0;
            compare_read <= 1'b0;
            compare_last <= 1'b0;
            compare_word <= 16'd0;
            done         <= 1'b0;
            fail         <= 1'b0;
            bits_ok      <= 10'd0;
        end else begin

            // Access launch. ce and we are assigned outside the branch, so that
            // an unknown launch reaches the pins in simulation instead of
            // reading as 0.
            ce <= launch;
            we <= launch && !step_read;

            if (launch) begin
                addr        <= step[3:0];
                din         <= step_read ? 16'd0 : step_word;
                issued_read <= step_read;
                issued_last <= (step == 6'd63);
                issued_word <= step_word;
                step        <= step + 6'd1;
                running     <= (step != 6'd63);
            end else begin
                addr        <= 4'd0;
                din         <= 16'd0;
                issued_read <= 1'b0;
                issued_last <= 1'b0;
            end

            // start, once per reset
            if (!started && start) begin
                started <= 1'b1;
                if (mode != MODE_DIAGONAL) begin
                    done <= 1'b1;
                    fail <= 1'b1;
                end
            end

            // compare
            compare_read <= issued_read;
            compare_last <= issued_last;
            compare_word <= issued_word;

            if (compare_read) begin
                bits_ok <= bits_ok_next;
                if (compare_last) begin
                    done <= 1'b1;
                    fail <= (bits_ok_next != BITS_ALL);
                end
            end
        end
    end

endmodule
