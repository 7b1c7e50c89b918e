// -----------------------------------------------------------------------------
// model_step.sv -- one code step of the model, finely sampled
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_step;

    `include "model_harness.svh"

    localparam real STEP_NS   = 0.25;
    localparam int  HOLD      = 3;

    string  out_path;
    integer out;
    integer from_code = 0;
    integer to_code   = 255;
    real    lead_ns   = PERIOD_NS / 2.0 - DATA_NS;

    // Step and record
    // D moves lead_ns before the rising edge that loads it. The output is read
    // on the model's time steps from the falling edge before to the end of the
    // new code's period, in time relative to the rising edge. Each read waits
    // #0 so that the model's step of the same instant has run.
    real edge_ns;

    initial begin
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "model_step: give +out=FILE");
        void'($value$plusargs("from=%d", from_code));
        void'($value$plusargs("to=%d", to_code));
        void'($value$plusargs("lead_ns=%f", lead_ns));
        if (from_code < 0 || from_code > 255 || to_code < 0 || to_code > 255)
            $fatal(1, "model_step: codes must be in 0..255");
        if (lead_ns <= 0.0 || lead_ns >= PERIOD_NS / 2.0)
            $fatal(1, "model_step: lead_ns must lie inside the clock's low half");
        out = $fopen(out_path, "w");
        if (out == 0)
            $fatal(1, "model_step: cannot write %s", out_path);

        repeat (RESET) @(negedge CLK);
        #(DATA_NS);
        RST_N = 1'b1;
        D     = from_code;

        repeat (HOLD) @(negedge CLK);
        edge_ns = $realtime + PERIOD_NS / 2.0;
        fork
            #(PERIOD_NS / 2.0 - lead_ns) D = to_code;

            while ($realtime <= edge_ns + PERIOD_NS - 2.0) begin
                #0;
                $fwrite(out, "%.3f %.9e %.9e\n", $realtime - edge_ns, IOUT, VOUT);
                #(STEP_NS);
            end
        join

        $fclose(out);
        $finish;
    end

endmodule
