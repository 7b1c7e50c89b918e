// -----------------------------------------------------------------------------
// model_transfer.sv -- static transfer of the model, every code
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_transfer;

    `include "model_harness.svh"

    localparam real SAMPLE_NS = 1.0;

    string  out_path;
    integer out;

    // Codes 0 to 255
    // Each code is read 1 ns before the rising edge that ends its period in the
    // cells, which is the edge that loads the next code.
    initial begin
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "model_transfer: give +out=FILE");
        out = $fopen(out_path, "w");
        if (out == 0)
            $fatal(1, "model_transfer: cannot write %s", out_path);

        repeat (RESET) @(negedge CLK);
        #(DATA_NS) RST_N = 1'b1;

        for (int code = 0; code <= 256; code++) begin
            @(negedge CLK);
            #(DATA_NS);
            if (code < 256)
                D = code;
            if (code > 0) begin
                #(PERIOD_NS / 2.0 - DATA_NS - SAMPLE_NS);
                $fwrite(out, "%0d %.9e\n", code - 1, VOUT);
            end
        end

        $fclose(out);
        $finish;
    end

endmodule
