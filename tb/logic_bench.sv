// -----------------------------------------------------------------------------
// logic_bench.sv -- self-checking bench of the frontend and the model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_bench;

    `include "model_harness.svh"

    localparam real CHECK_NS  = 1.0;
    localparam int  RANDOM    = 2048;
    localparam int  SHOWN     = 10;
    localparam real TOLERANCE = 0.2;    // LSB

    // -------------------------------------------------------------------------
    // Code sequence
    // -------------------------------------------------------------------------
    // Every code once; the steps between 0 and 255, 127 and 128, 63 and 64
    // both ways; then a 16-bit Galois LFSR (taps 16, 14, 13, 11) shifted eight
    // times a code.

    localparam int DIRECTED = 9;
    localparam int CODES    = 256 + DIRECTED + RANDOM;

    int          codes    [0:CODES-1];
    int          directed [0:DIRECTED-1] = '{0, 255, 0, 127, 128, 127, 63, 64, 63};
    logic [15:0] lfsr                    = 16'hACE1;

    initial begin
        for (int n = 0; n < 256; n++)
            codes[n] = n;
        for (int n = 0; n < DIRECTED; n++)
            codes[256 + n] = directed[n];
        for (int n = 0; n < RANDOM; n++) begin
            repeat (8)
                lfsr = lfsr[0] ? (lfsr >> 1) ^ 16'hB400 : lfsr >> 1;
            codes[256 + DIRECTED + n] = lfsr[7:0];
        end
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    // One instant serves two codes: the cells still hold the previous code,
    // while the open latch already decodes the code applied.

    real    expected [0:255];
    real    lsb;
    integer failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN)
            $display("logic_bench: %0.3f ns: %s", $realtime, message);
    endtask

    task automatic check(input int held, input int applied);
        if (IOUT - expected[held] > TOLERANCE * lsb || expected[held] - IOUT > TOLERANCE * lsb)
            fail($sformatf("code %0d: output %.6e A, expected %.6e A", held, IOUT, expected[held]));
        if (dac.cells_on != held)
            fail($sformatf("code %0d: %0d cells on", held, dac.cells_on));
        if (dac.cells_selected != applied)
            fail($sformatf("code %0d: %0d cells selected", applied, dac.cells_selected));
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    initial begin
        wait (dac.ready);
        expected[0] = dac.offset_a;
        for (int n = 1; n < 256; n++)
            expected[n] = expected[n - 1] + dac.unit[n - 1];
        lsb = (expected[255] - expected[0]) / 255.0;

        repeat (RESET) @(negedge CLK);
        #(DATA_NS) RST_N = 1'b1;

        for (int n = 0; n <= CODES; n++) begin
            @(negedge CLK);
            #(DATA_NS);
            if (n < CODES)
                D = codes[n];
            #(PERIOD_NS / 2.0 - DATA_NS - CHECK_NS);
            check(n == 0 ? 0 : codes[n - 1], n < CODES ? codes[n] : codes[CODES - 1]);
        end

        $display("codes = %0d", CODES);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
