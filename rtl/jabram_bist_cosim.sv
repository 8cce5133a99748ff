// =============================================================================
// jabram_bist_cosim.sv  jabram_bist with vector ports for d_cosim
// =============================================================================

`timescale 1ns/1ps

// d_cosim with Icarus maps the first node of a bracketed list to the most
// significant bit of the first port, so the deck lists the nodes in the order
// of the concatenations below. The outputs are split in two ports because the
// Icarus glue of d_cosim holds each port in one 32-bit word and hangs on a
// wider one.
module jabram_bist_cosim (
    input  logic [20:0] in_vec,
    output logic [21:0] access_vec,
    output logic [11:0] flag_vec
);

    logic        ce;
    logic        we;
    logic [3:0]  addr;
    logic [15:0] din;
    logic        done;
    logic        fail;
    logic [9:0]  bits_ok;

    jabram_bist bist (
        .clk     (in_vec[20]),
        .rst_n   (in_vec[19]),
        .start   (in_vec[18]),
        .mode    (in_vec[17:16]),
        .ce      (ce),
        .we      (we),
        .addr    (addr),
        .din     (din),
        .dout    (in_vec[15:0]),
        .done    (done),
        .fail    (fail),
        .bits_ok (bits_ok)
    );

    assign access_vec = {ce, we, addr, din};
    assign flag_vec   = {done, fail, bits_ok};

endmodule
