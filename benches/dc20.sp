okaloop dc20: 128-cycle DC averages at +-50% of full scale and integrator swing, 20 MHz mode
.param period=50n halfmode=1 trim=6 release_time=0.1u
.include $ROOT/benches/modulator.inc

* zero input until the integrators are free (1.28 us at the latest, ss), ramp to +50% FS over
* 16 cycles, settle 4, average 128,
* ramp to -50% FS over 24 cycles, settle 4, average 128
Vinp input_p 0 pwl(0 0.8 1.4u 0.8 2.2u 1.0 8.8u 1.0 10.0u 0.6)
Vinn input_n 0 pwl(0 0.8 1.4u 0.8 2.2u 0.6 8.8u 0.6 10.0u 1.0)

.control
set num_threads=1
tran 50n 16.8u 0 8n

* largest integrator output from power-down release on
let released = time ge 0.1u
let swing1 = vecmax(released * abs(v(xdut.x1p) - v(xdut.x1n)))
let swing2 = vecmax(released * abs(v(xdut.x2p) - v(xdut.x2n)))
let swing = max(swing1, swing2)
let x1_swing = released * abs(v(xdut.x1p) - v(xdut.x1n))
let x2_swing = released * abs(v(xdut.x2p) - v(xdut.x2n))
meas tran x1_peak max x1_swing
meas tran x2_peak max x2_swing
echo "swing_v = $&swing"

* for the model agreement: x1 where each window's DAC current starts and ends (the falling
* edges before its first and after its last code), and the register delay: falling edge at the
* clk pin to each DAC bit line's first rise and fall after 3u
let vhalf = v(vdd)[0] / 2
set half_volts = "$&vhalf"
meas tran x1p_high_start find v(xdut.x1p) at=2.375u
meas tran x1n_high_start find v(xdut.x1n) at=2.375u
meas tran x1p_high_end find v(xdut.x1p) at=8.775u
meas tran x1n_high_end find v(xdut.x1n) at=8.775u
meas tran x1p_low_start find v(xdut.x1p) at=10.175u
meas tran x1n_low_start find v(xdut.x1n) at=10.175u
meas tran x1p_low_end find v(xdut.x1p) at=16.575u
meas tran x1n_low_end find v(xdut.x1n) at=16.575u
let x1_high_start = x1p_high_start - x1n_high_start
let x1_high_end = x1p_high_end - x1n_high_end
let x1_low_start = x1p_low_start - x1n_low_start
let x1_low_end = x1p_low_end - x1n_low_end
echo "x1_high_start = $&x1_high_start"
echo "x1_high_end = $&x1_high_end"
echo "x1_low_start = $&x1_low_start"
echo "x1_low_end = $&x1_low_end"
let clock_fall = -1
meas tran clock_fall when v(clk)=$half_volts fall=1 td=3u
let rises = 0
let falls = 0
let rise_sum = 0
let fall_sum = 0
foreach k 0 1 2 3 4 5 6
  let bit_rise = -1
  let bit_fall = -1
  meas tran bit_rise when v(xdut.bit$k)=$half_volts rise=1 td=3u
  meas tran bit_fall when v(xdut.bit$k)=$half_volts fall=1 td=3u
  if (bit_rise > 0) & (clock_fall > 0)
    let rises = rises + 1
    let rise_sum = rise_sum + (bit_rise - clock_fall) - 50e-9 * floor((bit_rise - clock_fall) / 50e-9)
  end
  if (bit_fall > 0) & (clock_fall > 0)
    let falls = falls + 1
    let fall_sum = fall_sum + (bit_fall - clock_fall) - 50e-9 * floor((bit_fall - clock_fall) / 50e-9)
  end
end
* the mean of the rising and the falling bits' delays; either missing gives no figure
if (rises > 0) & (falls > 0)
  let register_ns = (rise_sum / rises + fall_sum / falls) / 2 * 1e9
  echo "register_delay_ns = $&register_ns"
else
  echo "no rising or no falling DAC bit after 3u: no register delay"
end

* the code in the middle of each output period: d changes half a period after each multiple of it
let supply = v(vdd)[0]
set supply_volts = "$&supply"
linearize v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
let ones = (v(d0) + v(d1) + v(d2) + v(d3) + v(d4) + v(d5) + v(d6)) / $supply_volts
let value = (2 * floor(ones + 0.5) - 7) / 7

* windows start 4 cycles after each ramp: samples 48 to 175 and 204 to 331
let high = mean(value[48,175])
let low = mean(value[204,331])
let error = 100 * max(abs(high - 0.5), abs(low + 0.5))
echo "average at +50% FS: $&high, at -50% FS: $&low (fraction of FS)"
echo "error_pct = $&error"
wrdata codes.txt value
.endc
.end
