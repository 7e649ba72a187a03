// Logic between the quantizer's SR latches and the DAC registers: the DWA rotator and pointer,
// and the output registers that keep d[6:0] a thermometer code. Both take the falling edge, so
// d[6:0] and the DAC bits change together half a period after the quantizer decides.
module modulator_logic (
    input  logic       clk,      // falling edge active
    input  logic       reset_n,  // asynchronous, low while the modulator is held
    input  logic [6:0] level,    // thermometer code from the SR latches
    output logic [6:0] units,    // rotated code, to the DAC registers
    output logic [6:0] code      // d[6:0], low in reset
);
    dwa rotation (.clk, .reset_n, .level, .units);

    // output registers, fed ahead of the rotator
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) code <= 7'd0;
        else          code <= level;
    end
endmodule
