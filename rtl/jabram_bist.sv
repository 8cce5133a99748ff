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
    // Modes and data backgrounds
    // -------------------------------------------------------------------------

    localparam logic [1:0] MODE_DIAGONAL      = 2'd0;
    localparam logic [1:0] MODE_FULL          = 2'd1;
    localparam logic [1:0] MODE_MARCH         = 2'd2;
    localparam logic [1:0] MODE_SLIDE         = 2'd3;

    localparam logic [1:0] BACKGROUND_SOLID   = 2'd0;
    localparam logic [1:0] BACKGROUND_CHECKER = 2'd1;
    localparam logic [1:0] BACKGROUND_ROWS    = 2'd2;
    localparam logic [1:0] BACKGROUND_COLUMNS = 2'd3;

    localparam logic [9:0] BITS_ALL           = 10'd512;

    // -------------------------------------------------------------------------
    // Sequence state, launched on the falling edge
    // -------------------------------------------------------------------------

    logic        started;
    logic        running;
    logic        taking;
    logic        kick;
    logic [1:0]  sequence_mode;
    logic        marching;
    logic [1:0]  background;
    logic [3:0]  pass;
    logic [2:0]  element;
    logic        second;
    logic [3:0]  word;

    // The diagonal mode launches its first write (0x0001 into word 0) on the
    // edge that samples start. That write is loaded from
    // constants, so that start has a short path into few registers within
    // its half period. The other modes begin one edge later.
    assign taking = !started && start;
    assign kick   = !started && start && mode == MODE_DIAGONAL;

    // elements
    logic pair;
    logic op_read;
    logic op_inverse;
    logic descending;
    logic last_element;

    assign pair         = marching && element != 3'd0 && element != 3'd5;
    assign op_read      = marching ? element == 3'd5 || (pair && !second) : element[0];
    assign op_inverse   = marching ? pair && element[0] == second : element[1];
    assign descending   = marching && (element == 3'd3 || element == 3'd4);
    assign last_element = element == (marching ? 3'd5 : 3'd3);

    // background word
    logic [3:0]  address;
    logic        odd_word;
    logic [3:0]  diagonal_bit;
    logic [15:0] march_word;
    logic [15:0] op_word;

    assign address      = descending ? ~word : word;
    assign odd_word     = address[0];
    assign diagonal_bit = word + pass;

    always_comb
        case (background)
            BACKGROUND_SOLID:   march_word = 16'h0000;
            BACKGROUND_CHECKER: march_word = 16'h5555 ^ {16{odd_word}};
            BACKGROUND_ROWS:    march_word = {16{odd_word}};
            default:            march_word = 16'h5555;
        endcase

    assign op_word = (marching ? march_word : 16'd1 << diagonal_bit) ^ {16{op_inverse}};

    // end of element, pass and sequence
    logic last_op;
    logic last_word;
    logic last_pass;
    logic last_background;
    logic march_end;
    logic sequence_end;

    assign last_op         = !pair || second;
    assign last_word       = word == 4'd15;
    assign last_pass       = sequence_mode == MODE_DIAGONAL || pass == 4'd15;
    assign last_background = background == BACKGROUND_COLUMNS;
    assign march_end       = last_op && last_word && last_element && last_background;
    assign sequence_end    = last_op && last_word && last_element
                             && (marching ? last_background && sequence_mode == MODE_MARCH
                                          : last_pass);

    // -------------------------------------------------------------------------
    // Controller
    // -------------------------------------------------------------------------

    logic        issued_read;
    logic        issued_last;
    logic [15:0] issued_word;

    always_ff @(negedge clk) begin
        if (!rst_n) begin
            started       <= 1'b0;
            running       <= 1'b0;
            sequence_mode <= MODE_DIAGONAL;
            marching      <= 1'b0;
            background    <= BACKGROUND_SOLID;
            pass          <= 4'd0;
            element       <= 3'd0;
            second        <= 1'b0;
            word          <= 4'd0;
            ce            <= 1'b0;
            we            <= 1'b0;
            addr          <= 4'd0;
            din           <= 16'd0;
            issued_read   <= 1'b0;
            issued_last   <= 1'b0;
        end else begin

            // Access launch. ce and we are assigned outside the branches, so
            // that an unknown running reaches the pins in simulation instead
            // of reading as 0.
            ce <= running || kick;
            we <= running ? !op_read : kick;

            if (running) begin
                addr        <= address;
                din         <= op_read ? 16'd0 : op_word;
                issued_read <= op_read;
                issued_last <= sequence_end;
            end else begin
                addr        <= 4'd0;
                din         <= {15'd0, kick};
                issued_read <= 1'b0;
                issued_last <= 1'b0;
            end

            // next operation
            if (running) begin
                if (!last_op) begin
                    second <= 1'b1;
                end else begin
                    second <= 1'b0;
                    word   <= word + 4'd1;
                    if (last_word) begin
                        if (!last_element) begin
                            element <= element + 3'd1;
                        end else begin
                            element <= 3'd0;
                            if (marching)
                                background <= background + 2'd1;
                            else
                                pass <= pass + 4'd1;
                        end
                    end
                end
            end else if (kick) begin
                word <= 4'd1;
            end

            // Start, once per reset. These are written as data flow rather
            // than under an if, so that an unknown start leaves them unknown
            // in simulation, as it would in gates, instead of reading as 0.
            started       <= started || start;
            running       <= running ? !sequence_end : taking;
            sequence_mode <= taking ? mode : sequence_mode;
            marching      <= taking ? mode == MODE_FULL || mode == MODE_MARCH
                                    : marching && !(running && march_end);
        end
    end

    // expected word, of use only with issued_read
    always_ff @(negedge clk)
        issued_word <= op_word;

    // -------------------------------------------------------------------------
    // Read pipeline, on the rising edge
    // -------------------------------------------------------------------------

    // A read launched on one falling edge is clocked into the macro on the next
    // rising edge, and its Q is sampled on the rising edge after that, so the
    // access may take almost a whole period. This relies on the macro holding Q
    // until the next read, and on Q of a following read changing only after
    // that edge. The compare then takes four more rising edges (four 4-bit
    // counts, two pair sums, their sum, the accumulation), because the flow
    // maps the sums onto full adders that take up to 2 ns each at the slow
    // corner.
    logic [15:0] sample;

    always_ff @(posedge clk)
        sample <= dout;

    // Unknown bits of Q count as wrong, so the compare uses !==
    function automatic logic [2:0] count_wrong(input logic [3:0] value,
                                               input logic [3:0] expected);
        count_wrong = 3'd0;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (value[bit_index] !== expected[bit_index])
                count_wrong = count_wrong + 3'd1;
    endfunction

    logic [15:0]     access_word;
    logic [15:0]     sample_word;
    logic [3:0][2:0] quarter_wrong;
    logic [1:0][3:0] pair_wrong;
    logic [4:0]      wrong_bits;

    always_ff @(posedge clk) begin
        access_word <= issued_word;
        sample_word <= access_word;
        for (int quarter = 0; quarter < 4; quarter++)
            quarter_wrong[quarter] <= count_wrong(sample[4 * quarter +: 4],
                                                  sample_word[4 * quarter +: 4]);
        pair_wrong[0] <= 4'(quarter_wrong[0]) + 4'(quarter_wrong[1]);
        pair_wrong[1] <= 4'(quarter_wrong[2]) + 4'(quarter_wrong[3]);
        wrong_bits    <= 5'(pair_wrong[0]) + 5'(pair_wrong[1]);
    end

    // bits_ok starts at 512 and loses one for every bit read wrong, down to 0,
    // so it counts the bits read right in the diagonal mode, which reads
    // exactly 512. Only the units take a subtract, and a borrow or a count of
    // 16 takes one from the sixteens, decremented beside it, so that the loop
    // holds no ripple through all ten bits.
    logic       access_read;
    logic       access_last;
    logic       sample_read;
    logic       sample_last;
    logic       counted_read;
    logic       counted_last;
    logic       paired_read;
    logic       paired_last;
    logic       summed_read;
    logic       summed_last;
    logic       armed;
    logic       counting;
    logic       error_seen;
    logic [4:0] units_left;
    logic       borrow;
    logic [5:0] sixteens;

    assign units_left = {1'b0, bits_ok[3:0]} - {1'b0, wrong_bits[3:0]};
    assign borrow     = units_left[4] || wrong_bits[4];
    assign sixteens   = bits_ok[9:4];

    // The rising-edge registers are also cleared until start is taken, because
    // the pattern bench releases the reset before its first rising edge.
    always_ff @(posedge clk)
        armed <= started;

    always_ff @(posedge clk) begin
        if (!rst_n || !armed) begin
            access_read  <= 1'b0;
            access_last  <= 1'b0;
            sample_read  <= 1'b0;
            sample_last  <= 1'b0;
            counted_read <= 1'b0;
            counted_last <= 1'b0;
            paired_read  <= 1'b0;
            paired_last  <= 1'b0;
            summed_read  <= 1'b0;
            summed_last  <= 1'b0;
            counting     <= 1'b0;
            error_seen   <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
            bits_ok      <= 10'd0;
        end else begin
            access_read  <= issued_read;
            access_last  <= issued_last;
            sample_read  <= access_read;
            sample_last  <= access_last;
            counted_read <= sample_read;
            counted_last <= sample_last;
            paired_read  <= counted_read;
            paired_last  <= counted_last;
            summed_read  <= paired_read;
            summed_last  <= paired_last;
            counting     <= 1'b1;

            if (!counting)
                bits_ok <= BITS_ALL;
            else if (summed_read && !borrow)
                bits_ok <= {sixteens, units_left[3:0]};
            else if (summed_read)
                bits_ok <= sixteens == 6'd0 ? 10'd0 : {sixteens - 6'd1, units_left[3:0]};

            if (summed_read && wrong_bits != 5'd0)
                error_seen <= 1'b1;

            if (summed_read && summed_last) begin
                done <= 1'b1;
                fail <= error_seen || wrong_bits != 5'd0;
            end
        end
    end

endmodule
