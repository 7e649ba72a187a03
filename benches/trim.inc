* Trim search: a replica of one R_in bank and one C1 bank at code 6, measured at the corner
* before the run. The deck declares the parameter trim; this sets it and reloads the circuit.
* The replica has its own mismatch draw, a few tenths of a percent against 4% trim steps.

Vtrim_drive trim_drive 0 dc 0.8 ac 1
Xtrim_resistor trim_drive trim_virtual 0 vdd vdd 0 resistor_bank length=169
Xtrim_capacitor trim_top trim_virtual 0 trim_high trim_high 0 trim_high 0 0 trim_high vdd 0 capacitor_bank
Vtrim_top trim_top 0 0.8
Vtrim_high trim_high 0 {vdd}

.control
* R C from the replica's pole; code 6 gives 20 of the bank's 62.8 fF units and each step one more.
* The target is the product at tt, 27 C, code 6, where the loop coefficients were set.
let trim_target = 27.16e-9
ac lin 1 1meg 1meg
let trim_rc = imag(v(trim_drive) / v(trim_virtual)) / (2 * pi * 1e6)
let trim_rc_ns = trim_rc * 1e9
let trim_code = floor(20 * trim_target / trim_rc - 14 + 0.5)
if trim_code < 0
  let trim_code = 0
end
if trim_code > 15
  let trim_code = 15
end
echo "trim_rc_ns = $&trim_rc_ns"
echo "trim_code = $&trim_code"
* R_in C1 at the chosen code, for the benches' charge-balance corrections
let trim_rc_at_code = trim_rc * (14 + trim_code) / 20
set trim_rc_seconds = "$&trim_rc_at_code"
alterparam trim = $&trim_code
reset
.endc
