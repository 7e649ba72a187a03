// Self-checking bench of the DWA logic inside the okaloop model, 40 MHz mode, noise off.
//
// Three model instances share the clock and power-down. A large slow tone drives one with spread
// DAC units, so every code meets every pointer position; two take the DC benches' +-50% FS
// windows, one with matched and one with spread units. Every period of every instance is checked:
// d[6:0] must be a thermometer code, and the DAC register must hold the next n units in the ring
// after the last one used (n = the code). The spread instance's corrected DC averages must stay
// within a bound of the matched instance's (see dc_bound). Each failure prints a line, and the
// last line is "failures = N".
`timescale 1ns / 1fs

module dwa_bench;
    localparam real PERIOD = 25.0;
    localparam real FULL_SCALE = 0.8;
    localparam int  RECORDS = 353;
    localparam int  TONE_RECORDS = 4000;
    localparam int  WINDOW_HIGH_FIRST = 68, WINDOW_HIGH_LAST = 195;
    localparam int  WINDOW_LOW_FIRST = 224, WINDOW_LOW_LAST = 351;
    // a jump of the code across a window edge leaves up to register delay / T of a code step in
    // the charge-balance correction: 0.03% FS covers 7 steps at 0.5 ns in 25 ns over 128 periods
    localparam real CORRECTION_RESIDUE = 0.0003;

    logic       clk = 1'b0, half = 1'b0, pd = 1'b1;
    logic [3:0] trim = 4'd6;
    real        vrefp = 1.1, vrefn = 0.5;
    real        tone_p = 0.8, tone_n = 0.8, dc_p = 0.8, dc_n = 0.8;
    wire  [6:0] d_tone, d_matched, d_spread;
    int         failures = 0;

    okaloop #(.PARAMETERS_PLUSARG("params_spread")) tone (
        .inp(tone_p), .inn(tone_n), .clk, .half, .pd, .trim, .vrefp, .vrefn, .d(d_tone));
    okaloop #(.PARAMETERS_PLUSARG("params_matched")) matched (
        .inp(dc_p), .inn(dc_n), .clk, .half, .pd, .trim, .vrefp, .vrefn, .d(d_matched));
    okaloop #(.PARAMETERS_PLUSARG("params_spread")) spread (
        .inp(dc_p), .inn(dc_n), .clk, .half, .pd, .trim, .vrefp, .vrefn, .d(d_spread));

    // period failures print the first 50 lines; summary failures always print
    task automatic fail(string text, bit summary = 0);
        failures++;
        if (summary || failures <= 50) $display("failure: %s", text);
    endtask

    // clock rising at multiples of the period; inputs change on the edges
    always begin
        clk = 1'b1;
        #(PERIOD / 2);
        clk = 1'b0;
        #(PERIOD / 2);
    end

    initial begin
        #100 pd = 1'b0;
    end

    // tone at 0.9 of full scale, 83 periods of it in 8192 clock periods
    always @(clk) begin
        real t, volts;
        t = $realtime + PERIOD / 4;
        volts = 0.9 * FULL_SCALE * $sin(2.0 * 3.14159265358979 * 83.0 * t / (8192.0 * PERIOD));
        tone_p = 0.8 + volts / 2;
        tone_n = 0.8 - volts / 2;
    end

    // DC benches' input: zero, +50% FS from 1.2 to 1.6 us, -50% FS from 4.9 to 5.5 us
    always @(clk) begin
        real t, volts;
        t = ($realtime + PERIOD / 4) * 1e-3;
        if (t < 1.2)      volts = 0.0;
        else if (t < 1.6) volts = 0.4 * (t - 1.2) / 0.4;
        else if (t < 4.9) volts = 0.4;
        else if (t < 5.5) volts = 0.4 - 0.8 * (t - 4.9) / 0.6;
        else              volts = -0.4;
        dc_p = 0.8 + volts / 2;
        dc_n = 0.8 - volts / 2;
    end

    // rotation and thermometer checks of one instance, read at each rising edge
    int covered [0:7][0:6];

    task automatic check_period(string name, logic [6:0] d, logic [6:0] register, bit live, inout int pointer,
                                input int record);
        int         n;
        logic [6:0] expected;
        n = $countones(d);
        if (!live) begin
            if (d !== 7'd0) fail($sformatf("%s record %0d: d = %b in reset", name, record, d));
            if (register !== 7'b0000111)
                fail($sformatf("%s record %0d: DAC register %b in reset, expected code 3", name, record, register));
            pointer = 0;
        end else begin
            if (d !== 7'((1 << n) - 1))
                fail($sformatf("%s record %0d: d = %b is not a thermometer code", name, record, d));
            expected = 7'd0;
            for (int k = 0; k < n; k++) expected[(pointer + k) % 7] = 1'b1;
            if (register !== expected)
                fail($sformatf("%s record %0d: code %0d after unit %0d used %b, expected %b",
                               name, record, n, (pointer + 6) % 7, register, expected));
            covered[n][pointer]++;
            pointer = (pointer + n) % 7;
        end
    endtask

    // DC windows of the matched and spread instances
    real value_matched [0:RECORDS-1], value_spread [0:RECORDS-1];
    real x1_matched [0:RECORDS-1], x1_spread [0:RECORDS-1];

    function automatic real corrected(bit is_spread, int first, int last);
        real sum = 0.0, ratio, x1_start, x1_end;
        for (int k = first; k <= last; k++) sum += is_spread ? value_spread[k] : value_matched[k];
        x1_start = is_spread ? x1_spread[first] : x1_matched[first];
        x1_end = is_spread ? x1_spread[last + 1] : x1_matched[last + 1];
        ratio = is_spread ? spread.r_in[0] * spread.c1_file / (PERIOD * 1e-9)
                          : matched.r_in[0] * matched.c1_file / (PERIOD * 1e-9);
        return sum / (last - first + 1) + ratio * (x1_end - x1_start) / ((last - first + 1) * FULL_SCALE);
    endfunction

    // Bound on the DC difference that the spread units may cause through DWA. With unit k at
    // I (1 + e_k) and mean error e, the DAC's charge over a window is the ideal one times (1 + e)
    // plus the difference of the cumulative ring sum S(p) = sum of (e_j - e) for j < p between the
    // pointer's positions at the window's ends. In fractions of FS that is |e| |average| plus
    // 2 (max S - min S) / (7 N), and the correction's residue.
    function automatic real dc_bound(real average, int cycles);
        real mean_spread = 0.0, mean_matched = 0.0, e, sum = 0.0, low = 0.0, high = 0.0;
        for (int k = 0; k < 7; k++) begin
            mean_spread += spread.dac1_unit[0][k] / 7.0;
            mean_matched += matched.dac1_unit[0][k] / 7.0;
        end
        e = mean_spread / mean_matched - 1.0;
        for (int k = 0; k < 7; k++) begin
            sum += spread.dac1_unit[0][k] / mean_spread - 1.0;
            if (sum < low) low = sum;
            if (sum > high) high = sum;
        end
        return (e < 0 ? -e : e) * (average < 0 ? -average : average) + 2.0 * (high - low) / (7.0 * cycles)
               + CORRECTION_RESIDUE;
    endfunction

    int  record = 0;
    int  pointer_tone = 0, pointer_matched = 0, pointer_spread = 0;
    bit  was_running = 0;

    always @(posedge clk) begin
        bit live;
        live = was_running && tone.run_registers;
        check_period("tone", d_tone, tone.dac_register, live, pointer_tone, record);
        check_period("matched", d_matched, matched.dac_register, live, pointer_matched, record);
        check_period("spread", d_spread, spread.dac_register, live, pointer_spread, record);
        if (matched.run_registers !== tone.run_registers || spread.run_registers !== tone.run_registers)
            fail($sformatf("record %0d: the instances' start sequences differ", record));
        was_running = tone.run_registers;

        if (record < RECORDS) begin
            value_matched[record] = (2.0 * $countones(d_matched) - 7.0) / 7.0;
            value_spread[record] = (2.0 * $countones(d_spread) - 7.0) / 7.0;
            x1_matched[record] = matched.x1_falling;
            x1_spread[record] = spread.x1_falling;
        end
        record++;
        if (record == TONE_RECORDS) finish();
    end

    task automatic finish();
        real high_matched, high_spread, low_matched, low_spread, bound;
        int  missing = 0;

        // every code at every pointer position
        for (int n = 0; n < 8; n++) for (int p = 0; p < 7; p++) if (covered[n][p] == 0) missing++;
        if (missing > 0) fail($sformatf("%0d of the 56 code and pointer pairs never occurred", missing), 1);

        high_matched = corrected(0, WINDOW_HIGH_FIRST, WINDOW_HIGH_LAST);
        high_spread = corrected(1, WINDOW_HIGH_FIRST, WINDOW_HIGH_LAST);
        low_matched = corrected(0, WINDOW_LOW_FIRST, WINDOW_LOW_LAST);
        low_spread = corrected(1, WINDOW_LOW_FIRST, WINDOW_LOW_LAST);
        bound = dc_bound(0.5, WINDOW_HIGH_LAST - WINDOW_HIGH_FIRST + 1);
        $display("# corrected +50%% FS window: matched %.6f, spread %.6f; -50%%: matched %.6f, spread %.6f",
                 high_matched, high_spread, low_matched, low_spread);
        $display("# DC bound with the spread units: %.4f%% FS", 100 * bound);
        if ((high_spread - high_matched > bound) || (high_matched - high_spread > bound))
            fail($sformatf("+50%% FS: spread units move the DC average by %.4f%% FS, bound %.4f%%",
                           100 * (high_spread - high_matched), 100 * bound), 1);
        if ((low_spread - low_matched > bound) || (low_matched - low_spread > bound))
            fail($sformatf("-50%% FS: spread units move the DC average by %.4f%% FS, bound %.4f%%",
                           100 * (low_spread - low_matched), 100 * bound), 1);
        if (high_matched < 0.49 || high_matched > 0.51 || low_matched < -0.51 || low_matched > -0.49)
            fail("the matched instance's DC averages are not within 1% FS of +-50%", 1);

        $display("failures = %0d", failures);
        $finish;
    endtask
endmodule
