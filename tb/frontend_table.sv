// -----------------------------------------------------------------------------
// frontend_table.sv -- one-hot lines of the RTL for a code list
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module frontend_table;

    localparam real PERIOD_NS = 50.0;
    localparam real DATA_NS   = 2.0;

    logic [7:0]  D     = 8'd0;
    logic        CLK   = 1'b0;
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

    // high lines as "i,j" or "-", and a complement that disagrees as "x"
    function automatic string high_lines(input logic [15:0] lines, input logic [15:0] complement);
        string text = "";
        if ($isunknown(lines) || $isunknown(complement) || complement !== ~lines)
            return "x";
        for (int i = 0; i < 16; i++)
            if (lines[i]) begin
                if (text.len() > 0)
                    text = {text, ","};
                text = {text, $sformatf("%0d", i)};
            end
        if (text.len() == 0)
            return "-";
        return text;
    endfunction

    string  codes_path;
    integer codes;
    integer code;

    // One code a period
    // Each code enters while CLK is low and is read while CLK is high, as the
    // transistor bench reads its lines just before the falling edge.
    initial begin
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "frontend_table: give +codes=FILE");
        codes = $fopen(codes_path, "r");
        if (codes == 0)
            $fatal(1, "frontend_table: cannot read %s", codes_path);

        #(PERIOD_NS / 2.0) RST_N = 1'b1;
        while ($fscanf(codes, "%d", code) == 1) begin
            if (code < 0 || code > 255)
                $fatal(1, "frontend_table: code %0d out of range", code);
            #(DATA_NS) D = code;
            #(PERIOD_NS / 2.0 - DATA_NS) CLK = 1'b1;
            #(PERIOD_NS / 2.0 - DATA_NS);
            $display("%0d %s %s", code, high_lines(COL, COLB), high_lines(ROW, ROWB));
            #(DATA_NS) CLK = 1'b0;
        end
        $fclose(codes);
        $finish;
    end

endmodule
