okaloop power: supply power while converting, 40 MHz and 20 MHz modes
.param period=25n halfmode=0 trim=6 release_time=0.1u
.include $ROOT/benches/modulator.inc

* -6 dBFS tone near a third of the band
Vinp input_p 0 sin(0.8 0.1 400k)
Vinn input_n 0 sin(0.8 -0.1 400k)

.control
set num_threads=1

* 40 MHz mode: 60 cycles from 1 us after power-down release; the fixture has its own supply
tran 0.2n 2.6u 0 4n
let supply = v(vdd)[0]
set supply_volts = "$&supply"
let current40 = 1
meas tran current40 avg i(vdd) from=1.1u to=2.6u
let p40 = -1e3 * supply * current40
echo "p40_mw = $&p40"

* 20 MHz mode: mode and clock change with the modulator powered down at the start of the run
alter vhalf dc = $supply_volts
alter @vclock[pulse] = [ 0 $supply_volts 0 100p 100p 24.9n 50n ]
tran 0.4n 4.1u 0 8n
let current20 = 1
meas tran current20 avg i(vdd) from=1.1u to=4.1u
let p20 = -1e3 * $supply_volts * current20
echo "p20_mw = $&p20"
.endc
.end
