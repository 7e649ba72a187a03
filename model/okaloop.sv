// Timed real-number model of okaloop. Both integrators are continuous states advanced exactly
// between events (clock edges, DAC switching, input and control changes) by the matrix
// exponential of the loop's linear equations, cached per distinct interval. The comparators decide
// on the rising edge, the project's DWA logic and output registers take the falling edge, and the
// DACs switch a register delay later. Every corner and mismatch figure comes from the parameter
// file named by +params=FILE; +seed=N seeds the noise and +noise=0 turns it off.
//
// Variables are differential volts (x1 = x1p - x1n) and "currents" J are twice the per-side
// current, so with per-side R and C the equations read as single-ended ones:
//   J1 = (u - vg1) / R_in - Jdac1                         input and DAC1 into C1
//   d(vg1 - o1)/dt = J1 / C1,  d(o1)/dt = -wp1 (o1 + A1 (vg1 - vos))   op-amp 1, x1 = -o1
//   vg2 = (o2 + vc2 + Rz (x1 / R_12 - Jdac2)) / (1 + Rz / R_12)          Rz in series with C2
//   J2 = (x1 - vg2) / R_12 - Jdac2,  d(vc2)/dt = J2 / C2,  d(o2)/dt = -wp2 (o2 + A2 vg2), x2 = -o2
`timescale 1ns / 1fs

module okaloop #(
    parameter string PARAMETERS_PLUSARG = "params"  // plusarg that names the parameter file
) (
    input  real        inp,
    input  real        inn,
    input  logic       clk,
    input  logic       half,
    input  logic       pd,
    input  logic [3:0] trim,
    input  real        vrefp,
    input  real        vrefn,
    output logic [6:0] d
);
    localparam real REFERENCE_NOMINAL = 0.6;  // vrefp - vrefn at which the file's figures hold
    localparam int  CACHE_SIZE = 64;
    localparam int  TAYLOR_ORDER = 14;

    // parameters, index 0 for the 40 MHz mode and 1 for the 20 MHz mode
    string corner_name;
    string sample_name;
    int    trim_code;
    real   c1_file, c2_file;
    real   register_delay, ready_delay;
    real   r_in [0:1], r_12 [0:1], r_z [0:1];
    real   opamp1_gain [0:1], opamp1_gbw [0:1], opamp2_gain [0:1], opamp2_gbw [0:1];
    real   opamp1_offset [0:1];
    real   dac1_unit [0:1][0:6], dac2_unit [0:1][0:6], threshold [0:1][0:6];
    real   noise_input [0:1], noise_quantizer [0:1];

    string mode_keys [0:12] = '{"r_in", "r_12", "r_z", "opamp1_gain", "opamp1_gbw", "opamp2_gain",
                                "opamp2_gbw", "opamp1_offset", "dac1_units", "dac2_units", "thresholds",
                                "noise_input", "noise_quantizer"};

    // options
    string parameter_path;
    int    seed;
    bit    noise_on;

    // states: o1, vg1, o2, vc2
    real   state [0:3];
    real   x1, x2;
    real   x1_falling;  // x1 at the last falling clock edge, for charge-balance readings
    real   last_time;
    real   input_now, dac1_now, dac2_now;
    real   noise_draw;
    int    mode;
    int    trim_now;
    real   reference_scale;

    // matrices of the current mode and trim, and the per-interval cache
    real   a_matrix [0:3][0:3];
    real   b_matrix [0:3][0:3];
    longint cache_key [0:CACHE_SIZE-1];
    real   phi [0:16*CACHE_SIZE-1];
    real   gamma [0:16*CACHE_SIZE-1];
    int    cache_count, cache_next, cache_hit;
    bit    matrices_valid;

    // start sequence and logic
    logic  ready = 1'b0;
    logic  run_registers = 1'b0;
    logic  divide1 = 1'b0, divide2 = 1'b0;
    logic  start2 = 1'b0, start3 = 1'b0, hold_b = 1'b0;
    logic  hold;
    logic  [6:0] level = 7'd0;
    logic  [6:0] units;
    logic  [6:0] code;
    logic  [6:0] dac_register = 7'b0000111;
    logic  [6:0] dac_bits = 7'b0000111;
    int    release_count = 0;
    int    ready_count = 0;

    // ------------------------------------------------------------------------------------------
    // parameter file

    function automatic bit is_number(string text);
        int  digits = 0;
        byte c;
        for (int i = 0; i < text.len(); i++) begin
            c = text[i];
            if (c >= "0" && c <= "9") digits++;
            else if (!(c == "." || c == "e" || c == "E" || c == "+" || c == "-")) return 0;
        end
        return digits > 0;
    endfunction

    function automatic real number(string text, string key);
        real value;
        if (!is_number(text) || $sscanf(text, "%g", value) != 1)
            $fatal(1, "okaloop: %s: value %s of %s is not a number", parameter_path, text, key);
        return value;
    endfunction

    string seen_keys [$];

    function automatic bit was_seen(string key);
        foreach (seen_keys[i]) if (seen_keys[i] == key) return 1;
        return 0;
    endfunction

    string tokens [0:15];

    // one 'name = value [value ...]' line
    task automatic store_line(input int count, input int line_number);
        string key, base;
        int    index;
        real   value;

        if (count < 3 || tokens[1] != "=")
            $fatal(1, "okaloop: %s:%0d: expected 'name = value'", parameter_path, line_number);

        key = tokens[0];
        if (was_seen(key)) $fatal(1, "okaloop: %s:%0d: %s given twice", parameter_path, line_number, key);
        seen_keys.push_back(key);

        // mode suffix
        index = -1;
        base = key;
        if (key.len() > 3 && key.substr(key.len() - 3, key.len() - 1) == "_40") index = 0;
        if (key.len() > 3 && key.substr(key.len() - 3, key.len() - 1) == "_20") index = 1;
        if (index >= 0) base = key.substr(0, key.len() - 4);

        if (base == "dac1_units" || base == "dac2_units" || base == "thresholds") begin
            if (index < 0 || count != 9)
                $fatal(1, "okaloop: %s:%0d: %s needs a mode suffix and seven values", parameter_path, line_number, key);
            for (int k = 0; k < 7; k++) begin
                value = number(tokens[k + 2], key);
                if (base == "dac1_units") dac1_unit[index][k] = value;
                else if (base == "dac2_units") dac2_unit[index][k] = value;
                else threshold[index][k] = value;
            end
        end else if (count != 3) begin
            $fatal(1, "okaloop: %s:%0d: %s takes one value", parameter_path, line_number, key);
        end else if (key == "corner") corner_name = tokens[2];
        else if (key == "sample") sample_name = tokens[2];
        else if (key == "trim_code") begin
            value = number(tokens[2], key);
            if (value != $floor(value) || value < 0 || value > 15)
                $fatal(1, "okaloop: %s:%0d: trim_code must be 0 to 15", parameter_path, line_number);
            trim_code = $rtoi(value);
        end
        else if (key == "c1") c1_file = number(tokens[2], key);
        else if (key == "c2") c2_file = number(tokens[2], key);
        else if (key == "register_delay") register_delay = number(tokens[2], key);
        else if (key == "ready_delay") ready_delay = number(tokens[2], key);
        else if (index < 0) $fatal(1, "okaloop: %s:%0d: unknown key %s", parameter_path, line_number, key);
        else if (base == "r_in") r_in[index] = number(tokens[2], key);
        else if (base == "r_12") r_12[index] = number(tokens[2], key);
        else if (base == "r_z") r_z[index] = number(tokens[2], key);
        else if (base == "opamp1_gain") opamp1_gain[index] = number(tokens[2], key);
        else if (base == "opamp1_gbw") opamp1_gbw[index] = number(tokens[2], key);
        else if (base == "opamp2_gain") opamp2_gain[index] = number(tokens[2], key);
        else if (base == "opamp2_gbw") opamp2_gbw[index] = number(tokens[2], key);
        else if (base == "opamp1_offset") opamp1_offset[index] = number(tokens[2], key);
        else if (base == "noise_input") noise_input[index] = number(tokens[2], key);
        else if (base == "noise_quantizer") noise_quantizer[index] = number(tokens[2], key);
        else $fatal(1, "okaloop: %s:%0d: unknown key %s", parameter_path, line_number, key);
    endtask

    task automatic read_parameters();
        int    file;
        string line;
        int    count;
        int    line_number = 0;
        string required [$];

        file = $fopen(parameter_path, "r");
        if (file == 0) $fatal(1, "okaloop: cannot open parameter file %s", parameter_path);

        while ($fgets(line, file) > 0) begin
            int  start;
            byte c;
            bit  comment;
            start = -1;
            line_number++;
            count = 0;

            // tokens before the comment
            comment = 0;
            for (int i = 0; i <= line.len(); i++) begin
                c = (i < line.len()) ? line[i] : " ";
                if (c == "#") comment = 1;
                if (comment || c == " " || c == 8'd9 || c == 8'd10 || c == 8'd13) begin
                    if (start >= 0) begin
                        if (count > 15) $fatal(1, "okaloop: %s:%0d: too many values", parameter_path, line_number);
                        tokens[count] = line.substr(start, i - 1);
                        count++;
                        start = -1;
                    end
                end else if (start < 0) start = i;
            end
            if (count > 0) store_line(count, line_number);
        end
        $fclose(file);

        // every key once
        required = '{"corner", "sample", "trim_code", "c1", "c2", "register_delay", "ready_delay"};
        foreach (required[i]) if (!was_seen(required[i]))
            $fatal(1, "okaloop: %s: missing key %s", parameter_path, required[i]);
        foreach (mode_keys[i]) begin
            if (!was_seen({mode_keys[i], "_40"})) $fatal(1, "okaloop: %s: missing key %s_40", parameter_path, mode_keys[i]);
            if (!was_seen({mode_keys[i], "_20"})) $fatal(1, "okaloop: %s: missing key %s_20", parameter_path, mode_keys[i]);
        end

        // values that must be positive
        if (c1_file <= 0 || c2_file <= 0 || register_delay < 0 || ready_delay < 0)
            $fatal(1, "okaloop: %s: c1, c2 must be positive and the delays not negative", parameter_path);
        for (int m = 0; m < 2; m++) begin
            if (r_in[m] <= 0 || r_12[m] <= 0 || r_z[m] < 0 || opamp1_gain[m] <= 0 || opamp1_gbw[m] <= 0
                || opamp2_gain[m] <= 0 || opamp2_gbw[m] <= 0 || noise_input[m] < 0 || noise_quantizer[m] < 0)
                $fatal(1, "okaloop: %s: a resistor, gain, bandwidth or noise figure is out of range", parameter_path);
            for (int k = 0; k < 7; k++)
                if (dac1_unit[m][k] <= 0 || dac2_unit[m][k] <= 0)
                    $fatal(1, "okaloop: %s: DAC unit currents must be positive", parameter_path);
        end
    endtask

    // ------------------------------------------------------------------------------------------
    // loop equations

    // time derivative of s = [o1, vg1, o2, vc2] for inputs w = [u, Jdac1, Jdac2, vos]
    real s [0:3], w [0:3], ds [0:3];

    function automatic void derivative();
        real c1, c2, wp1, wp2, j1, x1_local, vg2, j2;
        c1 = c1_file * (14.0 + trim_now) / (14.0 + trim_code);
        c2 = c2_file * (14.0 + trim_now) / (14.0 + trim_code);
        wp1 = 2.0 * 3.14159265358979 * opamp1_gbw[mode] / opamp1_gain[mode];
        wp2 = 2.0 * 3.14159265358979 * opamp2_gbw[mode] / opamp2_gain[mode];

        // first integrator
        j1 = (w[0] - s[1]) / r_in[mode] - w[1];
        ds[0] = -wp1 * (s[0] + opamp1_gain[mode] * (s[1] - w[3]));
        ds[1] = ds[0] + j1 / c1;

        // second integrator, Rz in series with C2
        x1_local = -s[0];
        vg2 = (s[2] + s[3] + r_z[mode] * (x1_local / r_12[mode] - w[2])) / (1.0 + r_z[mode] / r_12[mode]);
        j2 = (x1_local - vg2) / r_12[mode] - w[2];
        ds[2] = -wp2 * (s[2] + opamp2_gain[mode] * vg2);
        ds[3] = j2 / c2;
    endfunction

    // columns of A and B from the derivative of unit vectors
    task automatic build_matrices();
        if ((^trim) === 1'bx || (half !== 1'b0 && half !== 1'b1))
            $fatal(1, "okaloop: trim or half is unknown while the integrators run");
        for (int column = 0; column < 4; column++) begin
            for (int i = 0; i < 4; i++) begin s[i] = (i == column); w[i] = 0.0; end
            derivative();
            for (int i = 0; i < 4; i++) a_matrix[i][column] = ds[i];
            for (int i = 0; i < 4; i++) begin s[i] = 0.0; w[i] = (i == column); end
            derivative();
            for (int i = 0; i < 4; i++) b_matrix[i][column] = ds[i];
        end
        cache_count = 0;
        cache_next = 0;
        cache_hit = 0;
        matrices_valid = 1;
    endtask

    // exact zero-order-hold step over dt seconds: exponential of [[A, B], [0, 0]] dt
    function automatic void discretize(input real dt, input int entry);
        real m [0:7][0:7], result [0:7][0:7], term [0:7][0:7], product [0:7][0:7];
        real norm, row;
        int  squarings;
        for (int i = 0; i < 8; i++) for (int j = 0; j < 8; j++) begin
            m[i][j] = 0.0;
            if (i < 4) m[i][j] = (j < 4 ? a_matrix[i][j] : b_matrix[i][j - 4]) * dt;
        end
        norm = 0.0;
        for (int i = 0; i < 8; i++) begin
            row = 0.0;
            for (int j = 0; j < 8; j++) row += (m[i][j] < 0 ? -m[i][j] : m[i][j]);
            if (row > norm) norm = row;
        end
        squarings = (norm > 0.5) ? $rtoi($ceil($ln(norm) / $ln(2.0))) + 1 : 0;
        for (int i = 0; i < 8; i++) for (int j = 0; j < 8; j++) begin
            m[i][j] = m[i][j] / (2.0 ** squarings);
            result[i][j] = (i == j);
            term[i][j] = (i == j);
        end

        // Taylor series, then squaring
        for (int order = 1; order <= TAYLOR_ORDER; order++) begin
            for (int i = 0; i < 8; i++) for (int j = 0; j < 8; j++) begin
                product[i][j] = 0.0;
                for (int k = 0; k < 8; k++) product[i][j] += term[i][k] * m[k][j];
            end
            for (int i = 0; i < 8; i++) for (int j = 0; j < 8; j++) begin
                term[i][j] = product[i][j] / order;
                result[i][j] += term[i][j];
            end
        end
        repeat (squarings) begin
            for (int i = 0; i < 8; i++) for (int j = 0; j < 8; j++) begin
                product[i][j] = 0.0;
                for (int k = 0; k < 8; k++) product[i][j] += result[i][k] * result[k][j];
            end
            for (int i = 0; i < 8; i++) for (int j = 0; j < 8; j++) result[i][j] = product[i][j];
        end

        for (int i = 0; i < 4; i++) for (int j = 0; j < 4; j++) begin
            phi[16 * entry + 4 * i + j] = result[i][j];
            gamma[16 * entry + 4 * i + j] = result[i][j + 4];
        end
    endfunction

    // cache entry of an interval, by femtoseconds
    function int lookup(input longint key, input real dt);
        int entry;
        if (cache_count > 0 && cache_key[cache_hit] == key) return cache_hit;
        for (int i = 0; i < cache_count; i++) if (cache_key[i] == key) begin
            cache_hit = i;
            return i;
        end

        // Intervals that are not repeated (inputs changed at arbitrary times) replace the
        // oldest entry, so the model stays exact at the cost of speed.
        entry = cache_next;
        cache_next = (cache_next + 1) % CACHE_SIZE;
        if (cache_count < CACHE_SIZE) cache_count++;
        cache_key[entry] = key;
        discretize(dt, entry);
        cache_hit = entry;
        return entry;
    endfunction

    // ------------------------------------------------------------------------------------------
    // noise

    // standard normal draws, two a Box-Muller pair
    real normal_spare;
    bit  normal_spare_valid = 0;

    function real normal();
        real radius, angle;
        if (normal_spare_valid) begin
            normal_spare_valid = 0;
            return normal_spare;
        end
        radius = $sqrt(-2.0 * $ln((($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0));
        angle = 2.0 * 3.14159265358979 * ($random(seed) & 32'h7fffffff) / 2147483648.0;
        normal_spare = radius * $sin(angle);
        normal_spare_valid = 1;
        return radius * $cos(angle);
    endfunction

    // ------------------------------------------------------------------------------------------
    // state advance to the present

    real    advance_now, advance_dt, drive;
    real    s0, s1, s2, s3;
    longint advance_key;
    int     base;

    task advance();
        advance_now = $realtime;
        advance_dt = (advance_now - last_time) * 1e-9;
        last_time = advance_now;
        if (advance_dt <= 0.0) return;

        if (hold) begin
            state[0] = 0.0;
            state[1] = 0.0;
            state[2] = 0.0;
            state[3] = 0.0;
        end else begin
            if (!matrices_valid) build_matrices();

            // white input noise, piecewise constant over the interval: variance S / (2 dt)
            drive = input_now;
            if (noise_on) drive += noise_draw * $sqrt(noise_input[mode] / (2.0 * advance_dt));

            advance_key = $rtoi(advance_dt * 1e15 + 0.5);
            base = 16 * lookup(advance_key, advance_dt);
            s0 = state[0];
            s1 = state[1];
            s2 = state[2];
            s3 = state[3];
            for (int i = 0; i < 4; i++)
                state[i] = phi[base + 4 * i] * s0 + phi[base + 4 * i + 1] * s1
                         + phi[base + 4 * i + 2] * s2 + phi[base + 4 * i + 3] * s3
                         + gamma[base + 4 * i] * drive + gamma[base + 4 * i + 1] * dac1_now
                         + gamma[base + 4 * i + 2] * dac2_now + gamma[base + 4 * i + 3] * opamp1_offset[mode];
        end

        if (noise_on) noise_draw = normal();
        x1 = -state[0];
        x2 = -state[2];
    endtask

    // DAC currents of the registered units, J = twice the per-side current
    real sum1, sum2;

    task update_dacs();
        sum1 = 0.0;
        sum2 = 0.0;
        for (int k = 0; k < 7; k++) begin
            sum1 += (dac_bits[k] ? 1.0 : -1.0) * dac1_unit[mode][k];
            sum2 += (dac_bits[k] ? 1.0 : -1.0) * dac2_unit[mode][k];
        end
        dac1_now = 2.0 * sum1 * reference_scale;
        dac2_now = 2.0 * sum2 * reference_scale;
    endtask

    // ------------------------------------------------------------------------------------------
    // set-up

    initial begin
        int noise_option;
        if (!$value$plusargs({PARAMETERS_PLUSARG, "=%s"}, parameter_path))
            $fatal(1, "okaloop: no parameter file: give +%s=FILE", PARAMETERS_PLUSARG);
        noise_on = 1;
        if ($value$plusargs("noise=%d", noise_option)) noise_on = (noise_option != 0);
        if (!$value$plusargs("seed=%d", seed)) begin
            if (noise_on) $fatal(1, "okaloop: noise is on and no seed is given: give +seed=N or +noise=0");
            seed = 0;
        end
        read_parameters();

        for (int i = 0; i < 4; i++) state[i] = 0.0;
        last_time = $realtime;
        input_now = inp - inn;
        matrices_valid = 0;
        noise_draw = noise_on ? normal() : 0.0;
        x1 = 0.0;
        x2 = 0.0;
        x1_falling = 0.0;
        apply_controls();
    end

    // mode, trim and references
    task automatic apply_controls();
        mode = (half === 1'b1) ? 1 : 0;
        trim_now = trim;
        reference_scale = (vrefp - vrefn) / REFERENCE_NOMINAL;
        matrices_valid = 0;
        update_dacs();
    endtask

    always @(half or trim or vrefp or vrefn or pd) begin
        advance();
        apply_controls();
    end

    // differential input
    always @(inp or inn) begin
        advance();
        input_now = inp - inn;
    end

    // ------------------------------------------------------------------------------------------
    // start sequence: ready, then the registers, then the integrators 9 to 13 periods later

    always @(pd) begin
        release_count++;
        ready = 1'b0;
        if (pd === 1'b0) ready_count <= #(ready_delay * 1e9) release_count;
    end

    always @(ready_count) if (ready_count == release_count && pd === 1'b0) ready = 1'b1;

    always @(negedge clk or posedge pd)
        if (pd) run_registers <= 1'b0;
        else    run_registers <= ready;

    // divide by four, stopped once the integrators run
    always @(negedge clk or posedge pd)
        if (pd) divide1 <= 1'b0;
        else    divide1 <= !(divide1 | hold_b);

    always @(negedge divide1 or posedge pd)
        if (pd) divide2 <= 1'b0;
        else    divide2 <= !(divide2 | hold_b);

    always @(negedge divide2 or posedge pd)
        if (pd) {hold_b, start3, start2} <= 3'b000;
        else    {hold_b, start3, start2} <= {start3, start2, run_registers};

    assign hold = !hold_b;

    // integrators shorted while held
    always @(hold) advance();

    // ------------------------------------------------------------------------------------------
    // quantizer, logic and DACs

    always @(posedge clk) begin
        real decision;
        advance();
        for (int k = 0; k < 7; k++) begin
            decision = x2 - threshold[mode][k] * reference_scale;
            if (noise_on) decision += noise_quantizer[mode] * normal();
            level[k] <= (decision > 0.0);
        end
    end

    modulator_logic logic_block (
        .clk(clk),
        .reset_n(run_registers),
        .level(level),
        .units(units),
        .code(code)
    );

    assign d = code;

    // DAC registers: code 3 in reset, like the retiming cells
    always @(negedge clk or negedge run_registers) begin
        if (!run_registers) dac_register <= 7'b0000111;
        else                dac_register <= units;
        advance();
        x1_falling = x1;
    end

    always @(dac_register) dac_bits <= #(register_delay * 1e9) dac_register;

    always @(dac_bits) begin
        advance();
        update_dacs();
    end
endmodule
