// =============================================================================
// jabram_model.sv  real-number model of the jabram macro
// =============================================================================

`timescale 1ns/1ps

module jabram_model #(
    // -------------------------------------------------------------------------
    // Corner figures
    // -------------------------------------------------------------------------
    // The defaults are the read and write budgets at ss, 1.5 V, -40 C. The
    // model bench replaces every one with the block figure of its corner.
    parameter real CLOCK_BRANCH_NS = 0.4,    // CLK pin to RDEN
    parameter real WORD_LINE_NS    = 0.5,    // RDEN to RWL at the far column
    parameter real FOOT_NS         = 0.3,    // RWL at the far column to the start of the RBL fall
    parameter real RBL_CAP_FF      = 35.0,
    parameter real READ_CURRENT_UA = 25.0,   // far cell, net of keeper, foot chain in place
    parameter real TRIP_V          = 0.75,   // 0.75 V swing from 1.5 V
    parameter real SENSE_NS        = 0.0,    // RBL at the trip to SO
    parameter real LATCH_NS        = 0.8,    // SO to Q through the open output latch
    parameter real OLAT_NS         = 0.9,    // CLK pin to OLAT, replica row timed as a word line
    parameter real OLAT_Q_NS       = 0.8,    // OLAT to Q
    parameter real KEEPER_UA       = 2.5,    // at most a tenth of the read current
    parameter real LEAK_NA         = 0.0,    // unselected cell holding 1, foot at VDD, none by design
    parameter real COUPLING_MV     = 0.0,    // RBL dip from PRE_B and RWL, negative upward
    parameter real WRITE_NS        = 1.7,    // CLK pin to both storage nodes settled
    parameter real STEP_NS         = 0.01,   // bitline time step
    parameter real SETUP_NS        = 1.0     // CE, WE, A and D before the rising edge
) (
    input  logic        CLK,
    input  logic        CE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q,
    input  real         VDD,
    input  real         VSS
);

    // The budget splits the sense, the output latch and the Q driver no
    // further, so the sense default is zero and LATCH_NS carries the stage.

    localparam int  WORDS   = 16;
    localparam int  BITS    = 16;
    localparam real TICK_NS = 0.001;          // time precision

    // -------------------------------------------------------------------------
    // Array and column state
    // -------------------------------------------------------------------------

    // Stored words as read at Q. A stored 1 turns the read driver on, so it
    // discharges RBL.
    logic [BITS-1:0] words [0:WORDS-1];

    real             rbl [0:BITS-1];          // read bitlines, V above VSS
    real             leak_ua [0:BITS-1];      // unselected cells of a read, each column
    logic [BITS-1:0] so;                      // sense outputs

    // Internal nets, named as in the macro
    logic            pre_b;                   // precharge off while high
    logic            rwl;                     // read word line of the read row
    logic            olat;                    // output latch open
    logic            wwl;                     // write word line of the written row

    logic [3:0]      read_row;
    logic            write_short;
    real             write_done;
    real             olat_rise;
    real             foot_fall;               // read current on
    real             foot_rise;               // read current off

    // Access state
    logic             watching;               // rising edge to falling edge
    logic             idle;                   // CE steady low
    logic             may_read;               // spoiled cycle may read
    logic             may_write;              // spoiled cycle may write
    logic [WORDS-1:0] reach;                  // words a spoiled write may reach
    logic             reading;                // read open until the falling edge
    logic             writing;                // write started this cycle
    int               read_tag;
    int               write_tag;
    int               write_cancel;

    // Input history
    real              input_change;           // any of CE, WE, A and D
    real              enable_change;
    real              write_change;
    real              row_change;
    logic             enable_seen;
    logic             write_seen;
    logic [3:0]       row_seen;
    logic [3:0]       row_before;

    // Q updates of the open read
    logic [32:0]     q_mail [0:BITS-1];       // read tag and value on the way
    logic [BITS-1:0] q_sent;
    logic [BITS-1:0] q_next;
    real             q_due [0:BITS-1];

    // The stored words do not depend on the supply in this model.
    real supply;
    assign supply = VDD - VSS;

    initial begin
        for (int row = 0; row < WORDS; row++)
            words[row] = 'x;
        for (int column = 0; column < BITS; column++) begin
            rbl[column] = 0.0;
            leak_ua[column] = 0.0;
        end
        so          = '0;
        Q           = 'x;
        pre_b       = 1'b0;
        rwl         = 1'b0;
        olat        = 1'b0;
        wwl         = 1'b0;
        read_row    = '0;
        write_short = 1'b0;
        write_done  = 0.0;
        olat_rise   = 0.0;
        foot_fall   = 0.0;
        foot_rise   = 0.0;
        watching    = 1'b0;
        idle        = 1'b1;
        may_read    = 1'b0;
        may_write   = 1'b0;
        reach       = '0;
        reading     = 1'b0;
        writing     = 1'b0;
        read_tag    = 0;
        write_tag   = 0;
        write_cancel  = -1;
        input_change  = -1.0e9;
        enable_change = -1.0e9;
        write_change  = -1.0e9;
        row_change    = -1.0e9;
        enable_seen   = 1'bx;
        write_seen    = 1'bx;
        row_seen      = 'x;
        row_before    = 'x;
        q_sent      = '0;
        q_next      = '0;
        for (int column = 0; column < BITS; column++) begin
            q_mail[column] = '0;
            q_due[column]  = 0.0;
        end
    end

    // -------------------------------------------------------------------------
    // Neighbour leakage
    // -------------------------------------------------------------------------

    // Current that an unselected cell draws from its RBL, positive downward.
    // The foot of an unselected row sits at VDD, so only the stored value
    // matters here. An unknown cell counts as a stored 1.
    function automatic real cell_leak_ua(input int row, input int column);
        return (words[row][column] !== 1'b0) ? LEAK_NA * 1.0e-3 : 0.0;
    endfunction

    function automatic real column_leak_ua(input int column, input int selected);
        real total;
        total = 0.0;
        for (int row = 0; row < WORDS; row++)
            if (row != selected)
                total += cell_leak_ua(row, column);
        return total;
    endfunction

    // -------------------------------------------------------------------------
    // Input latches and clock branches
    // -------------------------------------------------------------------------

    // CE, WE, A and D are set up SETUP_NS before the rising edge and held
    // until the falling edge. A change in that window spoils an enabled cycle.
    always @(posedge CLK) begin : access
        real window;
        window    = SETUP_NS - TICK_NS / 2.0;
        watching  = 1'b1;
        idle      = CE === 1'b0 && $realtime - enable_change >= window;
        writing   = 1'b0;
        // Either value of a late WE or A may have been taken
        may_read  = WE !== 1'b1 || $realtime - write_change < window;
        may_write = WE !== 1'b0 || $realtime - write_change < window;
        reach     = row_mask(A);
        if ($realtime - row_change < window)
            reach |= row_mask(row_before);
        if (idle) begin
            // no access
        end else if ($realtime - input_change < window || CE !== 1'b1
                     || (WE !== 1'b0 && WE !== 1'b1) || ^A === 1'bx) begin
            spoil();
        end else if (WE === 1'b0) begin
            read_row = A;
            reading  = 1'b1;
            read_tag++;
            q_sent   = '0;
            for (int column = 0; column < BITS; column++)
                leak_ua[column] = column_leak_ua(column, A);
            pre_b    <= #(CLOCK_BRANCH_NS) 1'b1;
            rwl      <= #(CLOCK_BRANCH_NS + WORD_LINE_NS) 1'b1;
            olat     <= #(OLAT_NS) 1'b1;
            foot_fall = $realtime + CLOCK_BRANCH_NS + WORD_LINE_NS + FOOT_NS;
            foot_rise = foot_fall + 1.0e6;
        end else begin
            writing     = 1'b1;
            write_tag++;
            write_short = 1'b0;
            write_done  = $realtime + WRITE_NS;
            wwl <= #(CLOCK_BRANCH_NS + WORD_LINE_NS) 1'b1;
            words_update(A, D);
        end
    end

    // A change while CLK is high spoils the cycle, unless CE was low at the
    // edge and stays low.
    always @(CE or WE or A or D) begin
        input_change = $realtime;
        if (CE !== enable_seen) begin
            enable_change = $realtime;
            enable_seen   = CE;
        end
        if (WE !== write_seen) begin
            write_change = $realtime;
            write_seen   = WE;
        end
        if (A !== row_seen) begin
            row_change = $realtime;
            row_before = row_seen;
            row_seen   = A;
        end
        if (CLK === 1'b1 && watching && (!idle || enable_change == $realtime)) begin
            idle       = 1'b0;
            may_read  |= WE !== 1'b1;
            may_write |= WE !== 1'b0;
            reach     |= row_mask(A);
            spoil();
        end
    end

    // A spoiled cycle leaves Q unknown if it may read, and every word it may
    // reach if it may write. Q holds through a cycle that can only write.
    task automatic spoil();
        if (may_read) begin
            reading = 1'b0;
            Q = 'x;
        end
        if (may_write) begin
            if (writing)
                write_cancel = write_tag;
            for (int row = 0; row < WORDS; row++)
                if (reach[row])
                    words[row] = 'x;
        end
    endtask

    function automatic logic [WORDS-1:0] row_mask(input logic [3:0] row);
        logic [WORDS-1:0] one;
        one = 1;
        return (^row === 1'bx) ? '1 : one << row;
    endfunction

    // Word lines fall one clock branch and driver after the falling edge
    always @(negedge CLK) begin
        rwl      <= #(CLOCK_BRANCH_NS + WORD_LINE_NS) 1'b0;
        wwl      <= #(CLOCK_BRANCH_NS + WORD_LINE_NS) 1'b0;
        olat     <= #(OLAT_NS) 1'b0;
        foot_rise = $realtime + CLOCK_BRANCH_NS + WORD_LINE_NS;
        watching  = 1'b0;
        if (reading)
            read_close();
    end

    // -------------------------------------------------------------------------
    // Write
    // -------------------------------------------------------------------------

    // A write completes WRITE_NS after the edge. If the word line falls
    // before that, every bit that was to change is left unknown.
    always @(negedge wwl)
        if ($realtime < write_done)
            write_short = 1'b1;

    // A spoilt write never lands
    task automatic words_update(input logic [3:0] row, input logic [BITS-1:0] data);
        int tag;
        tag = write_tag;
        fork
            begin
                #(WRITE_NS);
                if (write_cancel != tag)
                    for (int column = 0; column < BITS; column++)
                        if (words[row][column] !== data[column])
                            words[row][column] = write_short ? 1'bx : data[column];
            end
        join_none
    endtask

    // -------------------------------------------------------------------------
    // Read bitlines
    // -------------------------------------------------------------------------

    // RBL of a column whose read cell holds 1 falls at
    //   dV/dt = -(READ_CURRENT_UA + leakage) / RBL_CAP_FF
    // from the moment its foot is pulled low, so it reaches the trip
    //   RBL_CAP_FF * (VDD - TRIP_V) / READ_CURRENT_UA
    // later. Every other column droops by its leakage against the keeper.
    // uA times ns over fF gives volts.
    always @(posedge pre_b) begin : bitlines
        real now, step_start, on_ns, previous, late_ns;
        for (int column = 0; column < BITS; column++)
            rbl[column] = supply;
        so = '0;
        while (pre_b === 1'b1) begin
            #(STEP_NS);
            now = $realtime;
            step_start = now - STEP_NS;
            on_ns = 0.0;
            if (now > foot_fall && step_start < foot_rise)
                on_ns = ((now < foot_rise) ? now : foot_rise)
                      - ((step_start > foot_fall) ? step_start : foot_fall);
            for (int column = 0; column < BITS; column++) begin
                previous = rbl[column];
                rbl[column] -= leak_ua[column] * STEP_NS / RBL_CAP_FF;
                if (so[column] === 1'b0 && rbl[column] < supply) begin
                    rbl[column] += KEEPER_UA * STEP_NS / RBL_CAP_FF;
                    if (rbl[column] > supply)
                        rbl[column] = supply;
                end
                if (words[read_row][column] === 1'b1)
                    rbl[column] -= (READ_CURRENT_UA + KEEPER_UA) * on_ns / RBL_CAP_FF;
                if (rbl[column] < 0.0)
                    rbl[column] = 0.0;
                if (^words[read_row][column] === 1'bx && on_ns > 0.0)
                    so[column] <= 1'bx;
                else if (previous >= TRIP_V && rbl[column] < TRIP_V) begin
                    late_ns = sense_wait(previous, rbl[column]);
                    so[column] <= #(late_ns) 1'b1;
                end
            end
        end
    end

    // The crossing lies inside the last step, so the sense delay is counted
    // from the interpolated crossing rather than from the end of the step.
    function automatic real sense_wait(input real above, input real below);
        real late;
        late = STEP_NS * (TRIP_V - below) / (above - below);
        return (SENSE_NS > late) ? SENSE_NS - late : 0.0;
    endfunction

    // Word-line coupling at the rise of the read word line
    always @(posedge rwl)
        for (int column = 0; column < BITS; column++)
            rbl[column] -= COUPLING_MV * 1.0e-3;

    // -------------------------------------------------------------------------
    // Output latch and Q driver
    // -------------------------------------------------------------------------

    // Q takes SO when the latch opens, so early in a read it shows the sense
    // output of a precharged bitline until the sense flips.
    always @(posedge olat) begin
        olat_rise = $realtime;
        if (supply <= TRIP_V)
            so = 'x;
        if (reading)
            for (int column = 0; column < BITS; column++)
                q_send(column, so[column], OLAT_Q_NS);
    end

    for (genvar column = 0; column < BITS; column++) begin : output_latch
        always @(so[column])
            if (olat === 1'b1 && reading)
                q_send(column, so[column], latch_wait());
    end

    // Q update of one bit, tagged with its read. It lands only while that
    // read is still open.
    task automatic q_send(input int column, input logic value, input real wait_ns);
        q_sent[column] = 1'b1;
        q_next[column] = value;
        q_due[column]  = $realtime + wait_ns;
        q_mail[column] <= #(wait_ns) {read_tag[31:0], value};
    endtask

    for (genvar column = 0; column < BITS; column++) begin : q_driver
        always @(q_mail[column])
            if (reading && q_mail[column][32:1] == read_tag[31:0])
                Q[column] <= q_mail[column][0];
    end

    function automatic real latch_wait();
        real opened;
        opened = olat_rise + OLAT_Q_NS - $realtime;
        return (opened > LATCH_NS) ? opened : LATCH_NS;
    endfunction

    // A read completes by the falling edge or not at all. A bit is complete
    // when its Q update has landed and, for a discharging column, its sense
    // has flipped. Every other bit goes unknown until the next read, and
    // updates still on their way are dropped.
    task automatic read_close();
        for (int column = 0; column < BITS; column++)
            if (q_sent[column] && q_due[column] < $realtime + TICK_NS / 2.0
                    && (words[read_row][column] === 1'b0 || so[column] === 1'b1))
                Q[column] = q_next[column];
            else
                Q[column] = 1'bx;
        reading = 1'b0;
    endtask

    // Precharge restores every bitline and sense when the latch closes
    always @(negedge olat) begin
        for (int column = 0; column < BITS; column++)
            rbl[column] = supply;
        so    = '0;
        pre_b = 1'b0;
    end

endmodule
