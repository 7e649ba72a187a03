* Stand-in for the modulator fixture in the bench tests: a programmed output code, known integrator
* outputs and a resistive supply load. The test sets the parameters and the code expression.

Vdd vdd 0 {vdd}
Rload vdd 0 1k
Vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
Vhalf half 0 {halfmode*vdd}

* output code: changes half a period after each multiple of the period, like the retiming registers
Bd0 d0 0 V = {vdd} * (CODE > 0)
Bd1 d1 0 V = {vdd} * (CODE > 1)
Bd2 d2 0 V = {vdd} * (CODE > 2)
Bd3 d3 0 V = {vdd} * (CODE > 3)
Bd4 d4 0 V = {vdd} * (CODE > 4)
Bd5 d5 0 V = {vdd} * (CODE > 5)
Bd6 d6 0 V = {vdd} * (CODE > 6)

* integrator outputs: 0.6 V differential peak on x1, 0.2 V on x2
Vx1p xdut.x1p 0 sin(0.8 0.3 1Meg)
Vx1n xdut.x1n 0 sin(0.8 -0.3 1Meg)
Vx2p xdut.x2p 0 sin(0.8 0.1 1Meg)
Vx2n xdut.x2n 0 sin(0.8 -0.1 1Meg)
Rinp input_p 0 1k
Rinn input_n 0 1k
