* Modulator fixture: supplies, references, clock and control pins around the okaloop instance.
* The deck sets period, halfmode, trim and release_time, and drives input_p and input_n.

.include $ROOT/spice/okaloop.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/dac.spice
.include $ROOT/spice/retiming.spice
.include $ROOT/spice/modulator_logic.spice

* KLU solves this size of matrix about a quarter faster than the default solver. Bypass skips
* devices whose terminals have not moved: 17% less CPU with the same codes. It is set here and
* not for every bench, because it led the stability bench's operating point to a false state
* of the bias core at tt, -40 C.
.option klu bypass=1

.include $ROOT/benches/trim.inc

* supply and references through their source resistance; the clock buffers and output loads
* have a supply of their own, so i(vdd) is the modulator's alone
Vdd vdd 0 {vdd}
Vfixture fixture 0 {vdd}
Vrefp refp_source 0 1.1
Rrefp refp_source vrefp 20
Crefp vrefp 0 20p
Vrefn refn_source 0 0.5
Rrefn refn_source vrefn 20
Crefn vrefn 0 20p

* clock: rises at every multiple of the period, real edges from a kit buffer
Vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
Xclock1 clock_source 0 0 fixture fixture clock_b sky130_fd_sc_hd__clkinv_2
Xclock2 clock_b 0 0 fixture fixture clk sky130_fd_sc_hd__clkinv_2

* static pins: mode and trim code
Vhalf half 0 {halfmode*vdd}
Vtrim0 trim0 0 {vdd*floor(trim-2*floor(trim/2))}
Vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
Vtrim2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
Vtrim3 trim3 0 {vdd*floor(trim/8)}

* power-down released at release_time
Vpd pd 0 pwl(0 {vdd} {release_time} {vdd} {release_time+1n} 0)

* differential input through 50 Ohm per side
Rinp input_p inp 50
Rinn input_n inn 50
Cinp inp 0 1p
Cinn inn 0 1p

Xdut inp inn clk half pd trim0 trim1 trim2 trim3 vrefp vrefn d0 d1 d2 d3 d4 d5 d6 vdd 0 okaloop

* output loads: one kit buffer input each
Xload0 d0 0 0 fixture fixture out0 sky130_fd_sc_hd__buf_1
Xload1 d1 0 0 fixture fixture out1 sky130_fd_sc_hd__buf_1
Xload2 d2 0 0 fixture fixture out2 sky130_fd_sc_hd__buf_1
Xload3 d3 0 0 fixture fixture out3 sky130_fd_sc_hd__buf_1
Xload4 d4 0 0 fixture fixture out4 sky130_fd_sc_hd__buf_1
Xload5 d5 0 0 fixture fixture out5 sky130_fd_sc_hd__buf_1
Xload6 d6 0 0 fixture fixture out6 sky130_fd_sc_hd__buf_1

.save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(vdd) i(vdd)
.save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.ready) v(trim_drive) v(trim_virtual)
.save v(clk) v(xdut.bit0) v(xdut.bit1) v(xdut.bit2) v(xdut.bit3) v(xdut.bit4) v(xdut.bit5) v(xdut.bit6)
