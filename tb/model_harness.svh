// -----------------------------------------------------------------------------
// model_harness.svh -- clock, pins and model of the model benches
// -----------------------------------------------------------------------------

    localparam real PERIOD_NS = 50.0;
    localparam real DATA_NS   = 2.0;
    localparam int  RESET     = 4;

    logic [7:0] D     = 8'd0;
    logic       CLK   = 1'b0;
    logic       RST_N = 1'b0;
    real        IOUT;
    real        VOUT;

    dac_model dac (
        .D     (D),
        .CLK   (CLK),
        .RST_N (RST_N),
        .IOUT  (IOUT),
        .VOUT  (VOUT)
    );

    // Clock, low in the first half period
    always #(PERIOD_NS / 2.0) CLK = ~CLK;
