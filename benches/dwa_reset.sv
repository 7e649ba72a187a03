// Reset test of the DWA logic: unknown outputs after reset, on the RTL or the gate netlist
`timescale 1ns / 1ps

module dwa_reset_bench;
    localparam real PERIOD = 25.0;
    localparam int RUN_CYCLES = 16;

    logic       clk = 1'b1;
    logic       reset_n = 1'b0;
    logic [6:0] level = 7'bx;
    logic [6:0] units;
    logic [6:0] code;
    int         unknown = 0;
    int         samples = 0;

    modulator_logic dut (.clk, .reset_n, .level, .units, .code);

    always #(PERIOD / 2) clk = ~clk;

    function automatic logic [6:0] thermometer(int ones);
        return 7'((1 << ones) - 1);
    endfunction

    // every output bit that is x or z counts once per sample
    task automatic sample();
        logic [13:0] outputs;
        outputs = {units, code};
        for (int k = 0; k < 14; k++)
            if (outputs[k] === 1'bx || outputs[k] === 1'bz) unknown++;
        samples++;
    endtask

    initial begin
        // reset with unknown inputs, then known ones
        repeat (4) @(posedge clk);
        #2 level = thermometer(5);
        repeat (4) @(posedge clk);
        #(PERIOD / 2 - 3) sample();

        // release after a falling edge, as the start register does
        @(negedge clk);
        #0.5 reset_n = 1'b1;

        // levels change 2 ns after the rising edge, outputs read before the next one
        for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            @(posedge clk);
            #2 level = thermometer((3 * cycle + 5) % 8);
            #(PERIOD - 3) sample();
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
