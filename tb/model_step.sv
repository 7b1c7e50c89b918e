// -----------------------------------------------------------------------------
// model_step.sv -- one code step of the model and back, finely sampled
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_step;

    `include "model_harness.svh"

    localparam real STEP_NS   = 0.25;
    localparam int  HOLD      = 3;

    string  out_path;
    string  wave_path;
    integer out  = 0;
    integer wave = 0;
    integer from_code = 0;
    integer to_code   = 255;
    real    lead_ns   = PERIOD_NS / 2.0 - DATA_NS;
    bit     wave_done = 1'b0;

    // Step and record
    // D moves lead_ns before the rising edge that loads it, and back to the
    // first code lead_ns before the edge after. The +out record reads the
    // output on the model's time steps from the falling edge before to the end
    // of the new code's period, in time relative to the rising edge. Each read
    // waits #0 so that the model's step of the same instant has run.
    real edge_ns;

    initial begin
        if ($value$plusargs("out=%s", out_path)) begin
            out = $fopen(out_path, "w");
            if (out == 0)
                $fatal(1, "model_step: cannot write %s", out_path);
        end
        if ($value$plusargs("wave=%s", wave_path)) begin
            wave = $fopen(wave_path, "w");
            if (wave == 0)
                $fatal(1, "model_step: cannot write %s", wave_path);
        end
        if (out == 0 && wave == 0)
            $fatal(1, "model_step: give +out=FILE or +wave=FILE");
        void'($value$plusargs("from=%d", from_code));
        void'($value$plusargs("to=%d", to_code));
        void'($value$plusargs("lead_ns=%f", lead_ns));
        if (from_code < 0 || from_code > 255 || to_code < 0 || to_code > 255)
            $fatal(1, "model_step: codes must be in 0..255");
        if (lead_ns <= 0.0 || lead_ns >= PERIOD_NS / 2.0)
            $fatal(1, "model_step: lead_ns must lie inside the clock's low half");

        repeat (RESET) @(negedge CLK);
        #(DATA_NS);
        RST_N = 1'b1;
        D     = from_code;

        repeat (HOLD) @(negedge CLK);
        edge_ns = $realtime + PERIOD_NS / 2.0;
        fork
            begin
                #(PERIOD_NS / 2.0 - lead_ns) D = to_code;
                #(PERIOD_NS) D = from_code;
            end

            if (out != 0)
                while ($realtime <= edge_ns + PERIOD_NS - 2.0) begin
                    #0;
                    $fwrite(out, "%.3f %.9e %.9e\n", $realtime - edge_ns, IOUT, VOUT);
                    #(STEP_NS);
                end
        join

        if (out != 0)
            $fclose(out);
        wait (wave_done);
        $finish;
    end

    // Waveform for the settle measure
    // Time in seconds, the pins at logic levels 0 and 1, and the current
    // through the load. Samples fall halfway between the model's time steps,
    // so that each clock edge lies midway between two of them and the
    // measure's interpolated edge is exact; each sample brings the model up
    // to its own instant first.
    initial begin
        #0;
        if (wave != 0) begin
            $fwrite(wave, "time clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 iout\n");
            #(STEP_NS / 2.0);
            while (edge_ns == 0.0 || $realtime < edge_ns + 2.0 * PERIOD_NS - STEP_NS) begin
                dac.advance($realtime);
                $fwrite(wave, "%.6e %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %.9e\n",
                        $realtime * 1.0e-9, CLK, RST_N,
                        D[0], D[1], D[2], D[3], D[4], D[5], D[6], D[7],
                        (dac.avdd_v - dac.voltage) / dac.load_ohm);
                #(STEP_NS);
            end
            $fclose(wave);
        end
        wave_done = 1'b1;
    end

endmodule
