* Stand-in for the modulator fixture in the bench tests: a programmed output code, known integrator
* outputs, a ready signal, one DAC1 unit of level-1 devices named as in the real hierarchy, and a
* supply load that differs between the modes. The test sets the parameters and the code expression.

Vdd vdd 0 {vdd}
Vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
Vhalf half 0 {halfmode*vdd}

* supply load: 1.8 V over 1 kOhm in the 40 MHz mode, half of it in the 20 MHz mode, none in the
* first microsecond, so a swapped mode or a window moved into the start reads differently
Bload vdd 0 I = (time > 1u) * v(vdd) / 1k * (1 - 0.5 * v(half) / v(vdd))

* output code: changes half a period after each multiple of the period, like the retiming registers
Bd0 d0 0 V = {vdd} * (CODE > 0)
Bd1 d1 0 V = {vdd} * (CODE > 1)
Bd2 d2 0 V = {vdd} * (CODE > 2)
Bd3 d3 0 V = {vdd} * (CODE > 3)
Bd4 d4 0 V = {vdd} * (CODE > 4)
Bd5 d5 0 V = {vdd} * (CODE > 5)
Bd6 d6 0 V = {vdd} * (CODE > 6)

* clock at the pin, and DAC bit lines that toggle at every falling edge, bit k BITDELAY + k 0.1 ns late
Vclk clk 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
Vbit0 xdut.bit0 0 pulse(0 {vdd} {period/2 + BITDELAY + 0*0.1n} 100p 100p {period-100p} {2*period})
Vbit1 xdut.bit1 0 pulse(0 {vdd} {period/2 + BITDELAY + 1*0.1n} 100p 100p {period-100p} {2*period})
Vbit2 xdut.bit2 0 pulse(0 {vdd} {period/2 + BITDELAY + 2*0.1n} 100p 100p {period-100p} {2*period})
Vbit3 xdut.bit3 0 pulse(0 {vdd} {period/2 + BITDELAY + 3*0.1n} 100p 100p {period-100p} {2*period})
Vbit4 xdut.bit4 0 pulse(0 {vdd} {period/2 + BITDELAY + 4*0.1n} 100p 100p {period-100p} {2*period})
Vbit5 xdut.bit5 0 pulse(0 {vdd} {period/2 + BITDELAY + 5*0.1n} 100p 100p {period-100p} {2*period})
Vbit6 xdut.bit6 0 pulse(0 {vdd} {period/2 + BITDELAY + 6*0.1n} 100p 100p {period-100p} {2*period})

* integrator outputs: 0.6 V differential peak on x1, 0.2 V on x2 around X2SHIFT
Vx1p xdut.x1p 0 sin(0.8 0.3 1Meg)
Vx1n xdut.x1n 0 sin(0.8 -0.3 1Meg)
Vx2p xdut.x2p 0 sin({0.8 + X2SHIFT/2} 0.1 1Meg)
Vx2n xdut.x2n 0 sin({0.8 - X2SHIFT/2} -0.1 1Meg)
Rinp input_p 0 1k
Rinn input_n 0 1k

* ready rises at READY
Vready xdut.ready 0 pwl(0 0 READY 0 {READY + 1n} {vdd})

* trim replica nodes, saved by the fixture
Vtrim_drive trim_drive 0 0.8
Rtrim trim_drive trim_virtual 1k

* DAC1 unit 0: eight devices whose gate steps by 1% of the overdrive at CELLSTEP, 2% of current
.model stand_in_n nmos level=1 vto=0.5 kp=100u
.model stand_in_p pmos level=1 vto=-0.5 kp=100u
.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b stand_in_n w=1u l=1u
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b
msky130_fd_pr__pfet_01v8 d g s b stand_in_p w=1u l=1u
.ends
.subckt unit_stand_in ngate pgate supply
Xpa1 0 pgate supply supply sky130_fd_pr__pfet_01v8
Xpa2 0 pgate supply supply sky130_fd_pr__pfet_01v8
Xpb1 0 pgate supply supply sky130_fd_pr__pfet_01v8
Xpb2 0 pgate supply supply sky130_fd_pr__pfet_01v8
Xna1 supply ngate 0 0 sky130_fd_pr__nfet_01v8
Xna2 supply ngate 0 0 sky130_fd_pr__nfet_01v8
Xnb1 supply ngate 0 0 sky130_fd_pr__nfet_01v8
Xnb2 supply ngate 0 0 sky130_fd_pr__nfet_01v8
.ends
.subckt dac_stand_in ngate pgate supply
Xu0 ngate pgate supply unit_stand_in
.ends
.subckt okaloop_stand_in ngate pgate supply
Xdac1 ngate pgate supply dac_stand_in
.ends
Vcells cells_supply 0 1.8
Vngate cells_ngate 0 pwl(0 1.005 CELLSTEP 1.005 {CELLSTEP + 1n} 1.0)
Vpgate cells_pgate 0 pwl(0 0.795 CELLSTEP 0.795 {CELLSTEP + 1n} 0.8)
Xdut cells_ngate cells_pgate cells_supply okaloop_stand_in

* what the trim search leaves for the benches: R_in C1 at the chosen code, 1.6 periods
.control
set trim_rc_seconds = 40e-9
.endc
