okaloop spectrum40: 8192-sample output record for the in-band SNDR, -6 dBFS tone, 40 MHz mode
.param period=25n halfmode=0 trim=6 release_time=0.1u
.include $ROOT/benches/modulator.inc

* tone at bin 83 of 8192 (405.27 kHz), 0.4 V differential
Vinp input_p 0 sin(0.8 0.2 405.2734375k 1.5u)
Vinn input_n 0 sin(0.8 -0.2 405.2734375k 1.5u)

.control
set num_threads=1
tran 25n 213.2u 0 4n

* one code a period, 256 periods of start-up first
let supply = v(vdd)[0]
set supply_volts = "$&supply"
linearize v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
let ones = (v(d0) + v(d1) + v(d2) + v(d3) + v(d4) + v(d5) + v(d6)) / $supply_volts
let code = floor(ones + 0.5)
wrdata codes.txt code
.endc
.end
