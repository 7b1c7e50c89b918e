// -----------------------------------------------------------------------------
// dac_model.sv -- real-number model of the converter
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module dac_model #(
    parameter real STEP_NS = 0.25
) (
    input  logic [7:0] D,
    input  logic       CLK,
    input  logic       RST_N,
    output real        IOUT,   // A, sunk from the load
    output real        VOUT    // V, at the pin
);

    localparam int CELLS = 255;
    localparam int KEYS  = 17;

    // -------------------------------------------------------------------------
    // Parameters of the corner
    // -------------------------------------------------------------------------

    string  corner;
    integer seed;
    real    avdd_v;
    real    load_ohm;
    real    load_pf;
    real    offset_a;
    real    strobe_ns;
    real    release_ns;
    real    string_ns;
    real    cell_on_ns;
    real    cell_off_ns;
    real    on_delay_ns;
    real    off_delay_ns;
    real    vbn_on_v;
    real    vbn_off_v;
    real    vbn_tau_ns;
    real    unit_gm_per_v;
    real    unit [0:CELLS-1];

    logic   ready = 1'b0;

    string  key_names [0:KEYS-1] = '{
        "corner", "seed", "avdd_v", "load_ohm", "load_pf", "offset_a",
        "strobe_ns", "release_ns", "string_ns", "cell_on_ns", "cell_off_ns",
        "on_delay_ns", "off_delay_ns",
        "vbn_on_v", "vbn_off_v", "vbn_tau_ns", "unit_gm_per_v"
    };

    // -------------------------------------------------------------------------
    // Parameter file
    // -------------------------------------------------------------------------

    // Number syntax
    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic bit is_integer(input string word);
        if (word.len() == 0)
            return 0;
        for (int i = 0; i < word.len(); i++)
            if (!is_digit(word[i]))
                return 0;
        return 1;
    endfunction

    function automatic bit is_number(input string word);
        int i      = 0;
        int digits = 0;

        if (i < word.len() && (word[i] == "+" || word[i] == "-"))
            i++;
        while (i < word.len() && is_digit(word[i])) begin
            i++;
            digits++;
        end
        if (i < word.len() && word[i] == ".") begin
            i++;
            while (i < word.len() && is_digit(word[i])) begin
                i++;
                digits++;
            end
        end
        if (digits == 0)
            return 0;

        if (i < word.len() && (word[i] == "e" || word[i] == "E")) begin
            i++;
            if (i < word.len() && (word[i] == "+" || word[i] == "-"))
                i++;
            digits = 0;
            while (i < word.len() && is_digit(word[i])) begin
                i++;
                digits++;
            end
            if (digits == 0)
                return 0;
        end
        return i == word.len();
    endfunction

    function automatic string without_comment(input string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] == "#")
                return line.substr(0, i - 1);
        return line;
    endfunction

    task automatic read_parameters;
        string  path;
        string  line;
        string  key;
        string  first;
        string  second;
        string  extra;
        bit     key_seen [0:KEYS-1];
        bit     unit_seen [0:CELLS-1];
        integer file;
        integer line_number;
        integer words;
        integer index;
        integer unit_index;
        real    value [0:KEYS-1];

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "dac_model: no parameter file, give +params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "dac_model: cannot open parameter file %s", path);

        foreach (key_seen[k])
            key_seen[k] = 0;
        foreach (unit_seen[j])
            unit_seen[j] = 0;

        // Entries
        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            words = $sscanf(without_comment(line), "%s %s %s %s", key, first, second, extra);
            if (words <= 0)
                continue;

            if (key == "unit") begin
                if (words != 3)
                    $fatal(1, "%s:%0d: expected 'unit INDEX VALUE'", path, line_number);
                if (!is_integer(first) || first.len() > 3 || first.atoi() >= CELLS)
                    $fatal(1, "%s:%0d: unit index '%s' is not in 0..%0d", path, line_number, first, CELLS - 1);
                unit_index = first.atoi();
                if (unit_seen[unit_index])
                    $fatal(1, "%s:%0d: unit %0d repeated", path, line_number, unit_index);
                if (!is_number(second))
                    $fatal(1, "%s:%0d: unit %0d value '%s' is not a number", path, line_number, unit_index, second);
                unit[unit_index]      = second.atoreal();
                unit_seen[unit_index] = 1;
                continue;
            end

            index = -1;
            for (int k = 0; k < KEYS; k++)
                if (key == key_names[k])
                    index = k;
            if (index < 0)
                $fatal(1, "%s:%0d: unknown key '%s'", path, line_number, key);
            if (words != 2)
                $fatal(1, "%s:%0d: expected '%s VALUE'", path, line_number, key);
            if (key_seen[index])
                $fatal(1, "%s:%0d: %s repeated", path, line_number, key);
            if (key == "seed" && !is_integer(first))
                $fatal(1, "%s:%0d: seed '%s' is not a whole number", path, line_number, first);
            if (key != "corner" && !is_number(first))
                $fatal(1, "%s:%0d: %s '%s' is not a number", path, line_number, key, first);
            if (key == "corner")
                corner = first;
            else
                value[index] = first.atoreal();
            key_seen[index] = 1;
        end
        $fclose(file);

        // Completeness
        for (int k = 0; k < KEYS; k++)
            if (!key_seen[k])
                $fatal(1, "%s: %s missing", path, key_names[k]);
        for (int j = 0; j < CELLS; j++)
            if (!unit_seen[j])
                $fatal(1, "%s: unit %0d missing", path, j);

        // Values
        seed          = $rtoi(value[1]);
        avdd_v        = value[2];
        load_ohm      = value[3];
        load_pf       = value[4];
        offset_a      = value[5];
        strobe_ns     = value[6];
        release_ns    = value[7];
        string_ns     = value[8];
        cell_on_ns    = value[9];
        cell_off_ns   = value[10];
        on_delay_ns   = value[11];
        off_delay_ns  = value[12];
        vbn_on_v      = value[13];
        vbn_off_v     = value[14];
        vbn_tau_ns    = value[15];
        unit_gm_per_v = value[16];

        // Ranges
        if (avdd_v <= 0.0)
            $fatal(1, "%s: avdd_v must be positive", path);
        if (load_ohm <= 0.0 || load_pf <= 0.0)
            $fatal(1, "%s: load_ohm and load_pf must be positive", path);
        if (strobe_ns < 0.0 || release_ns < 0.0 || string_ns < 0.0
                || on_delay_ns < 0.0 || off_delay_ns < 0.0)
            $fatal(1, "%s: delays must not be negative", path);
        if (cell_on_ns <= 0.0 || cell_off_ns <= 0.0)
            $fatal(1, "%s: cell time constants must be positive", path);
        if (vbn_tau_ns <= 0.0)
            $fatal(1, "%s: vbn_tau_ns must be positive", path);
        if (unit_gm_per_v < 0.0)
            $fatal(1, "%s: unit_gm_per_v must not be negative", path);
        for (int j = 0; j < CELLS; j++)
            if (unit[j] <= 0.0)
                $fatal(1, "%s: unit %0d must be positive", path, j);
    endtask

    // -------------------------------------------------------------------------
    // Frontend and decoded selection
    // -------------------------------------------------------------------------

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

    function automatic int line_index(input logic [15:0] lines);
        if ($isunknown(lines) || $countones(lines) != 1)
            return -1;
        for (int i = 0; i < 16; i++)
            if (lines[i])
                return i;
        return -1;
    endfunction

    // The strings select cell j when j < cells_selected, which is -1 while
    // ROW or COL is not one-hot.
    integer cells_selected;

    always_comb
        if (line_index(ROW) < 0 || line_index(COL) < 0)
            cells_selected = -1;
        else
            cells_selected = 16 * line_index(ROW) + line_index(COL);

    // -------------------------------------------------------------------------
    // String and strobe delays
    // -------------------------------------------------------------------------
    // Both are transport delays. The processes wake on ready, set in the NBA
    // region at time 0, so they see the parameters and the inputs of time 0.

    integer string_selected = -1;
    logic   strobe          = 1'bx;

    always @(cells_selected, ready)
        if (ready)
            string_selected <= #(string_ns) cells_selected;

    always @(STB, ready)
        if (ready)
            case (STB)
                1'b1:    strobe <= #(strobe_ns)  1'b1;
                1'b0:    strobe <= #(release_ns) 1'b0;
                default: strobe <= #(strobe_ns)  1'bx;
            endcase

    // -------------------------------------------------------------------------
    // Cells
    // -------------------------------------------------------------------------
    // The cells take the string level at the strobe; those that turn on start
    // to move on_delay_ns later and those that turn off off_delay_ns later.
    // Each cell relaxes from cell_start at cell_since toward unit[j] with
    // cell_on_ns or toward 0 with cell_off_ns. The on cells and the off cells
    // are summed apart, so between switching events the output needs only the
    // two sums, each relaxing toward its own target.
    //
    // Source bias
    // Each cell that turns on swings its source's drain, and the overlap
    // charge of the source kicks VBN by vbn_on_v / 255 as it switches; each
    // cell that turns off kicks it by vbn_off_v / 255. VBN recovers with
    // vbn_tau_ns, its decoupling over the diode's conductance, and every
    // unit's current follows it:
    //
    //     vbn_shift(t) = vbn_shift(t0) * exp(-(t - t0) / vbn_tau_ns)
    //     I(t)         = offset_a + (on_sum + off_sum) * (1 + unit_gm_per_v * vbn_shift(t))

    bit     cell_on    [0:CELLS-1];
    real    cell_start [0:CELLS-1];
    real    cell_since [0:CELLS-1];
    integer cells_on;

    real    on_sum;
    real    on_target;
    real    off_sum;
    real    vbn_shift;
    real    voltage;
    real    last_ns;

    function automatic real relax(input real x, input real target, input real tau, input real dt);
        return x + (target - x) * (1.0 - $exp(-dt / tau));
    endfunction

    function automatic real cell_current(input int j, input real now);
        if (cell_on[j])
            return relax(cell_start[j], unit[j], cell_on_ns, now - cell_since[j]);
        else
            return relax(cell_start[j], 0.0, cell_off_ns, now - cell_since[j]);
    endfunction

    // Output pole
    // Between switching events the load current is a constant and decaying
    // exponentials: the two sums, and the three products of the constant and
    // the sums with VBN's shift. The pole's response over a step is therefore
    // closed-form and exact at any step; the step sets only how often the
    // outputs are brought up to date.
    real pole_ns;
    real weighed_ns = -1.0;
    real on_decay;
    real off_decay;
    real vbn_decay;
    real pole_decay;
    real on_follow;
    real off_follow;
    real vbn_follow;
    real on_vbn_follow;
    real off_vbn_follow;

    // Pole's response to a unit current decaying with tau, over dt
    function automatic real follow(input real tau, input real dt);
        if (tau - pole_ns < 1.0e-6 * pole_ns && pole_ns - tau < 1.0e-6 * pole_ns)
            return dt / pole_ns * $exp(-dt / pole_ns);
        return tau / (tau - pole_ns) * ($exp(-dt / tau) - $exp(-dt / pole_ns));
    endfunction

    // time constant of the product of two decays
    function automatic real joint(input real first, input real second);
        return first * second / (first + second);
    endfunction

    task automatic weigh(input real dt);
        on_decay       = $exp(-dt / cell_on_ns);
        off_decay      = $exp(-dt / cell_off_ns);
        vbn_decay      = $exp(-dt / vbn_tau_ns);
        pole_decay     = $exp(-dt / pole_ns);
        on_follow      = follow(cell_on_ns, dt);
        off_follow     = follow(cell_off_ns, dt);
        vbn_follow     = follow(vbn_tau_ns, dt);
        on_vbn_follow  = follow(joint(cell_on_ns, vbn_tau_ns), dt);
        off_vbn_follow = follow(joint(cell_off_ns, vbn_tau_ns), dt);
        weighed_ns     = dt;
    endtask

    function automatic real sunk_current();
        return offset_a + (on_sum + off_sum) * (1.0 + unit_gm_per_v * vbn_shift);
    endfunction

    task automatic advance(input real now);
        real step;
        real settled;
        real gain;

        while (now - last_ns > 1.0e-6) begin
            step = now - last_ns < STEP_NS ? now - last_ns : STEP_NS;
            if (step != weighed_ns)
                weigh(step);

            gain      = unit_gm_per_v * vbn_shift;
            settled   = avdd_v - load_ohm * (offset_a + on_target);
            voltage   = settled + (voltage - settled) * pole_decay
                      - load_ohm * ((on_sum - on_target) * (on_follow + gain * on_vbn_follow)
                                    + off_sum * (off_follow + gain * off_vbn_follow)
                                    + on_target * gain * vbn_follow);
            on_sum    = on_target + (on_sum - on_target) * on_decay;
            off_sum   = off_sum * off_decay;
            vbn_shift = vbn_shift * vbn_decay;
            last_ns   = last_ns + step;
        end

        IOUT = sunk_current();
        VOUT = voltage;
    endtask

    // Switching
    // Only the cells that switch move between the sums. The cells keep their
    // state while the string level is unknown.
    task automatic switch_cells(input integer selected, input bit turning_on);
        real    now;
        real    current;
        integer turned_on;
        integer turned_off;

        if (selected < 0)
            return;
        now = $realtime;
        advance(now);

        turned_on  = 0;
        turned_off = 0;
        for (int j = 0; j < CELLS; j++)
            if (cell_on[j] != (j < selected) && cell_on[j] != turning_on) begin
                current       = cell_current(j, now);
                cell_on[j]    = turning_on;
                cell_start[j] = current;
                cell_since[j] = now;

                if (turning_on) begin
                    off_sum   -= current;
                    on_sum    += current;
                    on_target += unit[j];
                    cells_on++;
                    turned_on++;
                end else begin
                    on_sum    -= current;
                    on_target -= unit[j];
                    off_sum   += current;
                    cells_on--;
                    turned_off++;
                end
            end

        vbn_shift += (turned_on * vbn_on_v + turned_off * vbn_off_v) / CELLS;
        IOUT = sunk_current();
    endtask

    // -------------------------------------------------------------------------
    // Start and time steps
    // -------------------------------------------------------------------------
    // The cells start off and the output starts settled.

    initial begin
        read_parameters();

        for (int j = 0; j < CELLS; j++) begin
            cell_on[j]    = 0;
            cell_start[j] = 0.0;
            cell_since[j] = 0.0;
        end
        cells_on  = 0;
        on_sum    = 0.0;
        on_target = 0.0;
        off_sum   = 0.0;
        vbn_shift = 0.0;
        voltage   = avdd_v - load_ohm * offset_a;
        pole_ns   = load_ohm * load_pf * 1.0e-3;  // ohm times pF is ps
        last_ns   = $realtime;
        advance(last_ns);

        ready <= 1'b1;
    end

    integer on_selected  = -1;
    integer off_selected = -1;

    always @(strobe, string_selected)
        if (strobe === 1'b1 && string_selected >= 0) begin
            on_selected  <= #(on_delay_ns)  string_selected;
            off_selected <= #(off_delay_ns) string_selected;
        end

    always @(on_selected)
        switch_cells(on_selected, 1'b1);

    always @(off_selected)
        switch_cells(off_selected, 1'b0);

    initial begin
        wait (ready);
        forever begin
            #(STEP_NS);
            advance($realtime);
        end
    end

endmodule
