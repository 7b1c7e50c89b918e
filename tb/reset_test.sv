// -----------------------------------------------------------------------------
// reset_test.sv -- reset of the frontend from unknown inputs
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_test;

    localparam real PERIOD_NS = 50.0;
    localparam real DATA_NS   = 2.0;
    localparam real CHECK_NS  = 10.0;
    localparam int  CODES     = 8;

    logic [7:0]  D     = 'x;
    logic        CLK   = 1'bx;
    logic        RST_N = 1'b0;
    logic [15:0] COL;
    logic [15:0] COLB;
    logic [15:0] ROW;
    logic [15:0] ROWB;
    logic        STB;
    logic        STBB;

    frontend frontend (
        .D     (D),
        .CLK   (CLK),
        .RST_N (RST_N),
        .COL   (COL),
        .COLB  (COLB),
        .ROW   (ROW),
        .ROWB  (ROWB),
        .STB   (STB),
        .STBB  (STBB)
    );

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    // A bit that is known but wrong counts as a failure, not as unknown.

    integer unknown_outputs = 0;
    integer failures        = 0;

    task automatic check(input string moment, input logic [7:0] code, input logic strobe);
        logic [65:0] outputs;
        logic [65:0] wanted;
        integer      unknown;
        integer      wrong;

        outputs = {ROW, ROWB, COL, COLB, STB, STBB};
        wanted  = {16'd1 << code[7:4], ~(16'd1 << code[7:4]),
                   16'd1 << code[3:0], ~(16'd1 << code[3:0]), strobe, ~strobe};

        unknown = 0;
        wrong   = 0;
        for (int i = 0; i < 66; i++)
            if ($isunknown(outputs[i]))
                unknown++;
            else if (outputs[i] != wanted[i])
                wrong++;

        unknown_outputs += unknown;
        failures        += wrong;
        if (unknown > 0 || wrong > 0)
            $display("reset_test: %0.1f ns, %s: %0d unknown, %0d wrong of code %0d", $realtime, moment,
                     unknown, wrong, code);
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    // The reset is released with the clock low, so the open latch takes the
    // data and no race with the reset arises.

    logic [7:0] codes [0:CODES-1] = '{8'd0, 8'd255, 8'd128, 8'd127, 8'd64, 8'd63, 8'd165, 8'd90};

    initial begin
        #(CHECK_NS);
        check("reset, inputs unknown", 8'd0, 1'b1);

        CLK = 1'b1;
        #(CHECK_NS);
        check("reset, clock high", 8'd0, 1'b1);

        CLK = 1'b0;
        #(CHECK_NS);
        check("reset, clock low", 8'd0, 1'b1);

        D = codes[0];
        RST_N = 1'b1;

        // One period a code: data in the low half, then held against a change
        foreach (codes[n]) begin
            CLK = 1'b0;
            #(DATA_NS);
            D = codes[n];
            #(CHECK_NS - DATA_NS);
            check("clock low", codes[n], 1'b0);

            #(PERIOD_NS / 2.0 - CHECK_NS);
            CLK = 1'b1;
            #(CHECK_NS);
            check("clock high", codes[n], 1'b1);

            D = ~codes[n];
            #(CHECK_NS);
            check("clock high, data moved", codes[n], 1'b1);
            #(PERIOD_NS / 2.0 - 2.0 * CHECK_NS);
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
