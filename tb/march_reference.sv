// =============================================================================
// march_reference.sv  Expected access sequence of every jabram_bist mode
// =============================================================================

`timescale 1ns/1ps

package march_reference;

    // -------------------------------------------------------------------------
    // Modes, backgrounds and element labels
    // -------------------------------------------------------------------------

    localparam int MODE_DIAGONAL   = 0;
    localparam int MODE_FULL       = 1;
    localparam int MODE_MARCH      = 2;
    localparam int MODE_SLIDE      = 3;

    localparam int BACKGROUNDS     = 4;
    localparam int MARCH_ELEMENTS  = 6;
    localparam int MARCH_ACCESSES  = 160;
    localparam int PASS_ACCESSES   = 64;
    localparam int PASSES          = 16;

    // Labels 0 to 23 are March C- elements, background * 6 + element. Labels
    // from 32 on are diagonal elements, 32 + pass * 4 + element.
    localparam int LABEL_DIAGONAL  = 32;

    typedef struct packed {
        logic        read;
        logic [3:0]  addr;
        logic [15:0] word;
        logic [7:0]  label;
    } access_t;

    function automatic string background_name(input int background);
        case (background)
            0:       return "solid";
            1:       return "checkerboard";
            2:       return "row stripes";
            default: return "column stripes";
        endcase
    endfunction

    function automatic string march_element_name(input int element);
        case (element)
            0:       return "M0 any(w0)";
            1:       return "M1 up(r0,w1)";
            2:       return "M2 up(r1,w0)";
            3:       return "M3 down(r0,w1)";
            4:       return "M4 down(r1,w0)";
            default: return "M5 any(r0)";
        endcase
    endfunction

    function automatic string diagonal_element_name(input int element);
        case (element)
            0:       return "D0 up(w diagonal)";
            1:       return "D1 up(r diagonal)";
            2:       return "D2 up(w inverse)";
            default: return "D3 up(r inverse)";
        endcase
    endfunction

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    function automatic int access_count(input int mode);
        case (mode)
            MODE_DIAGONAL: return PASS_ACCESSES;
            MODE_FULL:     return BACKGROUNDS * MARCH_ACCESSES + PASSES * PASS_ACCESSES;
            MODE_MARCH:    return BACKGROUNDS * MARCH_ACCESSES;
            default:       return PASSES * PASS_ACCESSES;
        endcase
    endfunction

    function automatic logic [15:0] background_word(input int background,
                                                    input int address);
        case (background)
            0:       return 16'h0000;
            1:       return (address % 2 == 0) ? 16'h5555 : 16'hAAAA;
            2:       return (address % 2 == 0) ? 16'h0000 : 16'hFFFF;
            default: return 16'h5555;
        endcase
    endfunction

    // one access of March C- on one background, index 0 to 159
    function automatic access_t march_access(input int background, input int index);
        access_t access;
        int      element;
        int      offset;
        int      position;
        bit      second;
        bit      inverse;

        if (index < 16) begin
            element = 0;
            offset  = index;
        end else if (index < 144) begin
            element = 1 + (index - 16) / 32;
            offset  = (index - 16) % 32;
        end else begin
            element = 5;
            offset  = index - 144;
        end

        if (element == 0 || element == 5) begin
            position = offset;
            second   = 0;
        end else begin
            position = offset / 2;
            second   = offset % 2;
        end

        case (element)
            0:       begin access.read = 0;       inverse = 0;       end
            1, 3:    begin access.read = !second; inverse = second;  end
            2, 4:    begin access.read = !second; inverse = !second; end
            default: begin access.read = 1;       inverse = 0;       end
        endcase

        access.addr  = (element == 3 || element == 4) ? 4'(15 - position) : 4'(position);
        access.word  = background_word(background, access.addr) ^ {16{inverse}};
        access.label = 8'(background * MARCH_ELEMENTS + element);
        return access;
    endfunction

    // one access of a diagonal pass, index 0 to 63
    function automatic access_t diagonal_access(input int pass, input int index);
        access_t access;
        int      element;

        element      = index / 16;
        access.read  = (element == 1 || element == 3);
        access.addr  = 4'(index % 16);
        access.word  = 16'd1 << ((index + pass) % 16);
        if (element >= 2)
            access.word = ~access.word;
        access.label = 8'(LABEL_DIAGONAL + pass * 4 + element);
        return access;
    endfunction

    function automatic access_t expected_access(input int mode, input int index);
        int march_total;
        int slide_index;

        march_total = (mode == MODE_FULL || mode == MODE_MARCH)
                    ? BACKGROUNDS * MARCH_ACCESSES : 0;
        if (index < march_total)
            return march_access(index / MARCH_ACCESSES, index % MARCH_ACCESSES);
        slide_index = index - march_total;
        return diagonal_access(slide_index / PASS_ACCESSES, slide_index % PASS_ACCESSES);
    endfunction

    function automatic string label_name(input int label);
        if (label >= LABEL_DIAGONAL)
            return $sformatf("%0s pass %0d",
                             diagonal_element_name((label - LABEL_DIAGONAL) % 4),
                             (label - LABEL_DIAGONAL) / 4);
        return $sformatf("%0s %0s", march_element_name(label % MARCH_ELEMENTS),
                         background_name(label / MARCH_ELEMENTS));
    endfunction

endpackage
