// Stimulus and recorder around the okaloop model: a clock, power-down release, a piecewise-linear
// differential input with an optional coherent tone, and one line a clock period of d[6:0] and x1.
`timescale 1ns / 1fs

module model_bench;
    real        period = 25.0;       // ns
    real        release_time = 100.0; // ns, pd falls
    int         cycles = 0;
    int         half_mode = 0;
    int         trim_code = -1;
    real        amplitude = 0.0;      // V differential, peak
    int         tone_bin = 83;
    string      stimulus_path = "";
    string      record_path = "";

    // stimulus: piecewise linear, time in s, differential volts
    real        point_time [0:255];
    real        point_value [0:255];
    int         point_count = 0;

    real        inp = 0.8, inn = 0.8, vrefp = 1.1, vrefn = 0.5;
    logic       clk = 1'b0, half = 1'b0, pd = 1'b1;
    logic [3:0] trim;
    wire  [6:0] d;
    int         record_file;

    okaloop dut (.inp, .inn, .clk, .half, .pd, .trim, .vrefp, .vrefn, .d);

    function automatic real level_at(real t);
        if (point_count == 0) return 0.0;
        if (t <= point_time[0]) return point_value[0];
        for (int i = 1; i < point_count; i++)
            if (t <= point_time[i])
                return point_value[i - 1] + (point_value[i] - point_value[i - 1])
                       * (t - point_time[i - 1]) / (point_time[i] - point_time[i - 1]);
        return point_value[point_count - 1];
    endfunction

    task automatic read_stimulus();
        int    file, items;
        real   t, v;
        string line;
        file = $fopen(stimulus_path, "r");
        if (file == 0) $fatal(1, "model_bench: cannot open %s", stimulus_path);
        while ($fgets(line, file) > 0) begin
            items = $sscanf(line, "%g %g", t, v);
            if (items <= 0) continue;
            if (items != 2 || point_count == 256) $fatal(1, "model_bench: bad stimulus line %s", line);
            if (point_count > 0 && t <= point_time[point_count - 1])
                $fatal(1, "model_bench: stimulus times must rise");
            point_time[point_count] = t;
            point_value[point_count] = v;
            point_count++;
        end
        $fclose(file);
    endtask

    initial begin
        void'($value$plusargs("period=%g", period));
        void'($value$plusargs("release=%g", release_time));
        void'($value$plusargs("half=%d", half_mode));
        void'($value$plusargs("amplitude=%g", amplitude));
        void'($value$plusargs("bin=%d", tone_bin));
        if (!$value$plusargs("cycles=%d", cycles) || cycles <= 0) $fatal(1, "model_bench: give +cycles=N");
        if (!$value$plusargs("trim=%d", trim_code) || trim_code < 0 || trim_code > 15)
            $fatal(1, "model_bench: give +trim=0..15");
        if (!$value$plusargs("record=%s", record_path)) $fatal(1, "model_bench: give +record=FILE");
        if ($value$plusargs("stimulus=%s", stimulus_path)) read_stimulus();

        half = half_mode[0];
        trim = trim_code[3:0];
        record_file = $fopen(record_path, "w");
        if (record_file == 0) $fatal(1, "model_bench: cannot write %s", record_path);
        $fdisplay(record_file, "# cycle ones x1_at_previous_falling_edge");
    end

    // Clock rising at every multiple of the period. The input changes on the clock edges, where
    // the model has events anyway, and holds the value of the middle of the half period.
    task automatic drive_input();
        real t, v;
        t = ($realtime + period / 4) * 1e-9;
        v = level_at(t) + amplitude * $sin(2.0 * 3.14159265358979 * tone_bin * t / (8192.0 * period * 1e-9));
        inp = 0.8 + v / 2;
        inn = 0.8 - v / 2;
    endtask

    always begin
        clk = 1'b1;
        drive_input();
        #(period / 2);
        clk = 1'b0;
        drive_input();
        #(period / 2);
    end

    initial begin
        #(release_time);
        pd = 1'b0;
    end

    // d at each rising edge holds the code decided one period earlier, as the transistor benches read it
    int cycle = 0;
    always @(posedge clk) begin
        $fdisplay(record_file, "%0d %0d %.9e", cycle, $countones(d), dut.x1_falling);
        cycle++;
        if (cycle == cycles) begin
            $fclose(record_file);
            $finish;
        end
    end
endmodule
