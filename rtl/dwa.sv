// Data-weighted averaging for the seven DAC units. Each period the quantizer's thermometer code
// selects as many units as it has ones, starting at the unit after the last one used, so every
// unit carries the same charge on average and the units' mismatch is shaped to first order.
// The rotator is logarithmic (by 1, 2 and 4 places in a ring of seven); the pointer is a
// mod-7 accumulator clocked on the falling edge, with the DAC registers that take the units.
module dwa (
    input  logic       clk,      // falling edge: DAC registers and pointer
    input  logic       reset_n,  // asynchronous, low while the modulator is held
    input  logic [6:0] level,    // thermometer code from the SR latches, level[0] lowest threshold
    output logic [6:0] units     // rotated code, to the DAC registers
);
    logic [2:0] pointer;
    logic [2:0] count;
    logic [3:0] sum;
    logic [6:0] by_one;
    logic [6:0] by_two;

    // ones in a thermometer code
    assign count[2] = level[3];
    assign count[1] = (level[1] & ~level[3]) | level[5];
    assign count[0] = (level[0] & ~level[1]) | (level[2] & ~level[3]) | (level[4] & ~level[5])
                    | level[6];

    // rotate left by pointer: unit (k + pointer) mod 7 takes level[k]
    assign by_one = pointer[0] ? {level[5:0], level[6]} : level;
    assign by_two = pointer[1] ? {by_one[4:0], by_one[6:5]} : by_one;
    assign units  = pointer[2] ? {by_two[2:0], by_two[6:3]} : by_two;

    // next pointer, mod 7
    assign sum = {1'b0, pointer} + {1'b0, count};

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) pointer <= 3'd0;
        else          pointer <= (sum >= 4'd7) ? 3'(sum - 4'd7) : sum[2:0];
    end
endmodule
