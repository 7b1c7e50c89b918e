// -----------------------------------------------------------------------------
// frontend.sv -- input latch, predecoders and one-hot line drivers
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module frontend (
    input  logic [7:0]  D,
    input  logic        CLK,
    input  logic        RST_N,
    output logic [15:0] COL,
    output logic [15:0] COLB,
    output logic [15:0] ROW,
    output logic [15:0] ROWB,
    output logic        STB,
    output logic        STBB
);

    // -------------------------------------------------------------------------
    // Strobe
    // -------------------------------------------------------------------------
    // The cells sample their string nodes while the clock is high, and reset
    // holds the strobe on so that code 0 reaches the cells without a clock.

    assign STB  = CLK | ~RST_N;
    assign STBB = ~STB;

    // -------------------------------------------------------------------------
    // Input latch
    // -------------------------------------------------------------------------
    // Transparent while CLK is low; reset clears it at once and keeps it shut,
    // so releasing reset with CLK high still holds code 0. The latch opens on
    // STBB rather than on CLK, so that one gate drives the strobe pins and
    // opens the latch, and the lines move only after the strobe is off.

    logic [7:0] code;

    always_latch
        if (!RST_N)
            code <= 8'd0;
        else if (STBB)
            code <= D;

    // -------------------------------------------------------------------------
    // Predecoders
    // -------------------------------------------------------------------------
    // One NOR2 per bit pair and value: line i is high when the pair equals i.

    logic [3:0] column_low, column_high, row_low, row_high;

    for (genvar i = 0; i < 4; i++) begin : predecoder
        localparam logic [1:0] VALUE = i;

        assign column_low[i]  = ~(|(code[1:0] ^ VALUE));
        assign column_high[i] = ~(|(code[3:2] ^ VALUE));
        assign row_low[i]     = ~(|(code[5:4] ^ VALUE));
        assign row_high[i]    = ~(|(code[7:6] ^ VALUE));
    end

    // -------------------------------------------------------------------------
    // Final decoders and line drivers
    // -------------------------------------------------------------------------

    for (genvar k = 0; k < 16; k++) begin : final_decoder
        assign COL[k] = column_high[k / 4] & column_low[k % 4];
        assign ROW[k] = row_high[k / 4] & row_low[k % 4];
    end

    assign COLB = ~COL;
    assign ROWB = ~ROW;

endmodule
