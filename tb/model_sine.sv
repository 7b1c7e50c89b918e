// -----------------------------------------------------------------------------
// model_sine.sv -- coherent sine record of the model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_sine;

    `include "model_harness.svh"

    localparam real SAMPLE_NS = 1.0;
    localparam int  LEAD      = 8;
    localparam real PI        = 3.14159265358979323846;

    function automatic int greatest_divisor(input int a, input int b);
        while (b != 0) begin
            int rest = a % b;
            a = b;
            b = rest;
        end
        return a;
    endfunction

    function automatic logic [7:0] sine_code(input int index, input int samples, input int cycles);
        real level;
        level = $floor(127.5 + 127.5 * $sin(2.0 * PI * cycles * index / samples) + 0.5);
        if (level < 0.0)
            level = 0.0;
        if (level > 255.0)
            level = 255.0;
        return $rtoi(level);
    endfunction

    string  out_path;
    integer out;
    integer samples = 4096;
    integer cycles  = 205;

    // Record
    // The lead-in runs the same sine, so the record starts in its steady state.
    // Sample i is read 1 ns before the rising edge that ends code i's period
    // in the cells.
    initial begin
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "model_sine: give +out=FILE");
        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("cycles=%d", cycles));
        if (samples < 2 || cycles < 1 || 2 * cycles >= samples)
            $fatal(1, "model_sine: need 0 < cycles < samples / 2, got %0d and %0d", cycles, samples);
        if (cycles % 2 == 0 || greatest_divisor(samples, cycles) != 1)
            $fatal(1, "model_sine: cycles %0d must be odd and prime to samples %0d", cycles, samples);
        out = $fopen(out_path, "w");
        if (out == 0)
            $fatal(1, "model_sine: cannot write %s", out_path);

        repeat (RESET) @(negedge CLK);
        #(DATA_NS) RST_N = 1'b1;

        for (int i = -LEAD; i <= samples; i++) begin
            @(negedge CLK);
            #(DATA_NS);
            if (i < samples)
                D = sine_code(i, samples, cycles);
            if (i > 0) begin
                #(PERIOD_NS / 2.0 - DATA_NS - SAMPLE_NS);
                $fwrite(out, "%0d %.9e\n", i - 1, VOUT);
            end
        end

        $fclose(out);
        $finish;
    end

endmodule
