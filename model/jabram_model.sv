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
    parameter real STEP_NS         = 0.01    // bitline time step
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

    localparam int WORDS = 16;
    localparam int BITS  = 16;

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

    always @(posedge CLK) begin
        if (CE === 1'b1 && WE === 1'b0 && ^A !== 1'bx) begin
            read_row = A;
            for (int column = 0; column < BITS; column++)
                leak_ua[column] = column_leak_ua(column, A);
            pre_b    <= #(CLOCK_BRANCH_NS) 1'b1;
            rwl      <= #(CLOCK_BRANCH_NS + WORD_LINE_NS) 1'b1;
            olat     <= #(OLAT_NS) 1'b1;
            foot_fall = $realtime + CLOCK_BRANCH_NS + WORD_LINE_NS + FOOT_NS;
            foot_rise = foot_fall + 1.0e6;
        end else if (CE === 1'b1 && WE === 1'b1 && ^A !== 1'bx) begin
            write_short = 1'b0;
            write_done  = $realtime + WRITE_NS;
            wwl <= #(CLOCK_BRANCH_NS + WORD_LINE_NS) 1'b1;
            words_update(A, D);
        end else if (CE !== 1'b0) begin
            // An unknown enable, write enable or address spoils Q and any
            // word that a write may have reached.
            Q = 'x;
            if (WE !== 1'b0)
                for (int row = 0; row < WORDS; row++)
                    if (^A === 1'bx || row == A)
                        words[row] = 'x;
        end
    end

    // Word lines fall one clock branch and driver after the falling edge
    always @(negedge CLK) begin
        rwl      <= #(CLOCK_BRANCH_NS + WORD_LINE_NS) 1'b0;
        wwl      <= #(CLOCK_BRANCH_NS + WORD_LINE_NS) 1'b0;
        olat     <= #(OLAT_NS) 1'b0;
        foot_rise = $realtime + CLOCK_BRANCH_NS + WORD_LINE_NS;
    end

    // -------------------------------------------------------------------------
    // Write
    // -------------------------------------------------------------------------

    // A write completes WRITE_NS after the edge. If the word line falls
    // before that, every bit that was to change is left unknown.
    always @(negedge wwl)
        if ($realtime < write_done)
            write_short = 1'b1;

    task automatic words_update(input logic [3:0] row, input logic [BITS-1:0] data);
        fork
            begin
                #(WRITE_NS);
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
        for (int column = 0; column < BITS; column++)
            Q[column] <= #(OLAT_Q_NS) so[column];
    end

    for (genvar column = 0; column < BITS; column++) begin : output_latch
        always @(so[column])
            if (olat === 1'b1)
                Q[column] <= #(latch_wait()) so[column];
    end

    function automatic real latch_wait();
        real opened;
        opened = olat_rise + OLAT_Q_NS - $realtime;
        return (opened > LATCH_NS) ? opened : LATCH_NS;
    endfunction

    // A read whose discharging sense has not flipped when the latch closes
    // is incomplete. Precharge then restores every bitline and sense.
    always @(negedge olat) begin
        for (int column = 0; column < BITS; column++) begin
            if (words[read_row][column] !== 1'b0 && so[column] !== 1'b1)
                Q[column] = 1'bx;
            rbl[column] = supply;
        end
        so    = '0;
        pre_b = 1'b0;
    end

endmodule
