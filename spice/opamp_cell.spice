* One cell of the feedforward two-stage fully differential op-amp
.subckt opamp_cell inp inn outp outn first_p first_n ffd_p ffd_n second_p second_n cmfb ibias enable enable_b vdd vss scale=1 compensation=1 degeneration=1

* Every current-carrying device has its own source switch, so a cut cell keeps its
* gates and drains on the joined nodes but conducts nothing: all conductances halve.

* tail gate: ibias when enabled, vss when cut
* pass device, carries no current; low Vt, since ibias sits near 0.6 V
XMGATE tailgate enable ibias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pulls the tail gate to its off rail
XMOFF tailgate enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gm1 input pair
* 4x the bias diode; long for low Vdsat under the input pair at ss
XMT1 tail1 tailgate vss vss sky130_fd_pr__nfet_01v8 w={16*scale} l=1 nf=1 ad={4.64*scale} as={4.64*scale} pd={2*(16*scale+0.29)} ps={2*(16*scale+0.29)}
* low Vt for headroom at 0.8 V, ss -40 C; 0.25 um long to keep the virtual-ground capacitance low
XM1P first_p inp tail1 vss sky130_fd_pr__nfet_01v8_lvt w={10*scale} l=0.25 nf=1 ad={0.29*10*scale} as={0.29*10*scale} pd={2*(10*scale+0.29)} ps={2*(10*scale+0.29)}
* matched to M1P
XM1N first_n inn tail1 vss sky130_fd_pr__nfet_01v8_lvt w={10*scale} l=0.25 nf=1 ad={0.29*10*scale} as={0.29*10*scale} pd={2*(10*scale+0.29)} ps={2*(10*scale+0.29)}

* first-stage load: diode plus cross-coupled device
* long diode sets the first-stage common mode
XM3P first_p first_p load3p vdd sky130_fd_pr__pfet_01v8_lvt w={3*scale} l=1 nf=1 ad={0.87*scale} as={0.87*scale} pd={2*(3*scale+0.29)} ps={2*(3*scale+0.29)}
* matched to M3P
XM3N first_n first_n load3n vdd sky130_fd_pr__pfet_01v8_lvt w={3*scale} l=1 nf=1 ad={0.87*scale} as={0.87*scale} pd={2*(3*scale+0.29)} ps={2*(3*scale+0.29)}
* 0.97x of the diode for 55 dB at ff, within 3% of the ratio where the stage latches
XM4P first_p first_n load4p vdd sky130_fd_pr__pfet_01v8_lvt w={2.9*scale} l=1 nf=1 ad={0.29*2.9*scale} as={0.29*2.9*scale} pd={2*(2.9*scale+0.29)} ps={2*(2.9*scale+0.29)}
* matched to M4P
XM4N first_n first_p load4n vdd sky130_fd_pr__pfet_01v8_lvt w={2.9*scale} l=1 nf=1 ad={0.29*2.9*scale} as={0.29*2.9*scale} pd={2*(2.9*scale+0.29)} ps={2*(2.9*scale+0.29)}
* source switches, a few mV at ss
XS3P load3p enable_b vdd vdd sky130_fd_pr__pfet_01v8 w={2*scale} l=0.15 nf=1 ad={0.58*scale} as={0.58*scale} pd={2*(2*scale+0.29)} ps={2*(2*scale+0.29)}
XS3N load3n enable_b vdd vdd sky130_fd_pr__pfet_01v8 w={2*scale} l=0.15 nf=1 ad={0.58*scale} as={0.58*scale} pd={2*(2*scale+0.29)} ps={2*(2*scale+0.29)}
XS4P load4p enable_b vdd vdd sky130_fd_pr__pfet_01v8 w={2*scale} l=0.15 nf=1 ad={0.58*scale} as={0.58*scale} pd={2*(2*scale+0.29)} ps={2*(2*scale+0.29)}
XS4N load4n enable_b vdd vdd sky130_fd_pr__pfet_01v8 w={2*scale} l=0.15 nf=1 ad={0.58*scale} as={0.58*scale} pd={2*(2*scale+0.29)} ps={2*(2*scale+0.29)}

* differential compensation cap: sets the feedforward zero below the crossover
* compensation stretches each unit; scale leaves it alone
XCC0 first_p first_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l={4.85*compensation}
XCC1 first_p first_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l={4.85*compensation}
XCC2 first_p first_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l={4.85*compensation}
XCC3 first_p first_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l={4.85*compensation}
XCC4 first_p first_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l={4.85*compensation}
XCC5 first_p first_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l={4.85*compensation}

* gm2 output devices
* 2.5x the diode, class-AB standing current
XM6P outp first_p out6p vdd sky130_fd_pr__pfet_01v8_lvt w={7.5*scale} l=1 nf=1 ad={0.29*7.5*scale} as={0.29*7.5*scale} pd={2*(7.5*scale+0.29)} ps={2*(7.5*scale+0.29)}
* matched to M6P
XM6N outn first_n out6n vdd sky130_fd_pr__pfet_01v8_lvt w={7.5*scale} l=1 nf=1 ad={0.29*7.5*scale} as={0.29*7.5*scale} pd={2*(7.5*scale+0.29)} ps={2*(7.5*scale+0.29)}
* source switches, sized for the class-AB peaks
XS6P out6p enable_b vdd vdd sky130_fd_pr__pfet_01v8 w={4*scale} l=0.15 nf=1 ad={0.29*4*scale} as={0.29*4*scale} pd={2*(4*scale+0.29)} ps={2*(4*scale+0.29)}
XS6N out6n enable_b vdd vdd sky130_fd_pr__pfet_01v8 w={4*scale} l=0.15 nf=1 ad={0.29*4*scale} as={0.29*4*scale} pd={2*(4*scale+0.29)} ps={2*(4*scale+0.29)}

* gm3 feedforward pair, degenerated so its mirrors can carry the output current
* 10 uA, one tail per side keeps the degeneration out of the headroom
XMT3P source_p tailgate vss vss sky130_fd_pr__nfet_01v8 w={4*scale} l=1 nf=1 ad={1.16*scale} as={1.16*scale} pd={2*(4*scale+0.29)} ps={2*(4*scale+0.29)}
* matched to MT3P
XMT3N source_n tailgate vss vss sky130_fd_pr__nfet_01v8 w={4*scale} l=1 nf=1 ad={1.16*scale} as={1.16*scale} pd={2*(4*scale+0.29)} ps={2*(4*scale+0.29)}
* low Vt, same headroom as the input pair
XM9P ffd_n inp source_p vss sky130_fd_pr__nfet_01v8_lvt w={4*scale} l=0.5 nf=1 ad={0.29*4*scale} as={0.29*4*scale} pd={2*(4*scale+0.29)} ps={2*(4*scale+0.29)}
* matched to M9P
XM9N ffd_p inn source_n vss sky130_fd_pr__nfet_01v8_lvt w={4*scale} l=0.5 nf=1 ad={0.29*4*scale} as={0.29*4*scale} pd={2*(4*scale+0.29)} ps={2*(4*scale+0.29)}
* light degeneration: more gm3 pulls the feedforward zero under the op-amp 2 crossover;
* degeneration lengthens it to lower gm3 and the crossover where the feedback factor is high
XRDEG source_p source_n vss sky130_fd_pr__res_high_po_0p35 l={4*degeneration/scale}
* diode, 10 uA; short so the cut cell's gate capacitance barely moves its pole
XM11P ffd_p ffd_p mirror11p vdd sky130_fd_pr__pfet_01v8_lvt w={2.8*scale} l=0.35 nf=1 ad={0.29*2.8*scale} as={0.29*2.8*scale} pd={2*(2.8*scale+0.29)} ps={2*(2.8*scale+0.29)}
* matched to M11P
XM11N ffd_n ffd_n mirror11n vdd sky130_fd_pr__pfet_01v8_lvt w={2.8*scale} l=0.35 nf=1 ad={0.29*2.8*scale} as={0.29*2.8*scale} pd={2*(2.8*scale+0.29)} ps={2*(2.8*scale+0.29)}
* 1.25x copy after channel-length modulation, about 14 uA; the extra share feeds the common-mode control
XM12P second_p ffd_p mirror12p vdd sky130_fd_pr__pfet_01v8_lvt w={3.5*scale} l=0.35 nf=1 ad={0.29*3.5*scale} as={0.29*3.5*scale} pd={2*(3.5*scale+0.29)} ps={2*(3.5*scale+0.29)}
* matched to M12P
XM12N second_n ffd_n mirror12n vdd sky130_fd_pr__pfet_01v8_lvt w={3.5*scale} l=0.35 nf=1 ad={0.29*3.5*scale} as={0.29*3.5*scale} pd={2*(3.5*scale+0.29)} ps={2*(3.5*scale+0.29)}
* source switches
XS11P mirror11p enable_b vdd vdd sky130_fd_pr__pfet_01v8 w={2*scale} l=0.15 nf=1 ad={0.58*scale} as={0.58*scale} pd={2*(2*scale+0.29)} ps={2*(2*scale+0.29)}
XS11N mirror11n enable_b vdd vdd sky130_fd_pr__pfet_01v8 w={2*scale} l=0.15 nf=1 ad={0.58*scale} as={0.58*scale} pd={2*(2*scale+0.29)} ps={2*(2*scale+0.29)}
XS12P mirror12p enable_b vdd vdd sky130_fd_pr__pfet_01v8 w={2.8*scale} l=0.15 nf=1 ad={0.812*scale} as={0.812*scale} pd={2*(2.8*scale+0.29)} ps={2*(2.8*scale+0.29)}
XS12N mirror12n enable_b vdd vdd sky130_fd_pr__pfet_01v8 w={2.8*scale} l=0.15 nf=1 ad={0.812*scale} as={0.812*scale} pd={2*(2.8*scale+0.29)} ps={2*(2.8*scale+0.29)}
* diode, about 10 uA after the common-mode share; short for the same reason as M11
XM13P second_p second_p sink13p vss sky130_fd_pr__nfet_01v8 w={1*scale} l=0.25 nf=1 ad={0.29*1*scale} as={0.29*1*scale} pd={2*(1*scale+0.29)} ps={2*(1*scale+0.29)}
* matched to M13P
XM13N second_n second_n sink13n vss sky130_fd_pr__nfet_01v8 w={1*scale} l=0.25 nf=1 ad={0.29*1*scale} as={0.29*1*scale} pd={2*(1*scale+0.29)} ps={2*(1*scale+0.29)}
* 2.4x the diode current (narrow-width effect trimmed), sinks the PMOS standing current
XM5P outp second_p sink5p vss sky130_fd_pr__nfet_01v8 w={2.0*scale} l=0.25 nf=1 ad={0.29*2.0*scale} as={0.29*2.0*scale} pd={2*(2.0*scale+0.29)} ps={2*(2.0*scale+0.29)}
* matched to M5P
XM5N outn second_n sink5n vss sky130_fd_pr__nfet_01v8 w={2.0*scale} l=0.25 nf=1 ad={0.29*2.0*scale} as={0.29*2.0*scale} pd={2*(2.0*scale+0.29)} ps={2*(2.0*scale+0.29)}
* source switches; the diode's and the output device's keep the same drop per uA
XS13P sink13p enable vss vss sky130_fd_pr__nfet_01v8 w={1*scale} l=0.15 nf=1 ad={0.29*1*scale} as={0.29*1*scale} pd={2*(1*scale+0.29)} ps={2*(1*scale+0.29)}
XS13N sink13n enable vss vss sky130_fd_pr__nfet_01v8 w={1*scale} l=0.15 nf=1 ad={0.29*1*scale} as={0.29*1*scale} pd={2*(1*scale+0.29)} ps={2*(1*scale+0.29)}
XS5P sink5p enable vss vss sky130_fd_pr__nfet_01v8 w={3*scale} l=0.15 nf=1 ad={0.29*3*scale} as={0.29*3*scale} pd={2*(3*scale+0.29)} ps={2*(3*scale+0.29)}
XS5N sink5n enable vss vss sky130_fd_pr__nfet_01v8 w={3*scale} l=0.15 nf=1 ad={0.29*3*scale} as={0.29*3*scale} pd={2*(3*scale+0.29)} ps={2*(3*scale+0.29)}

* common-mode control
* takes about 4 uA at balance, up to 8 uA; long like the control diode it copies
XM14P second_p cmfb sink14p vss sky130_fd_pr__nfet_01v8 w={2*scale} l=0.5 nf=1 ad={0.29*2*scale} as={0.29*2*scale} pd={2*(2*scale+0.29)} ps={2*(2*scale+0.29)}
* matched to M14P
XM14N second_n cmfb sink14n vss sky130_fd_pr__nfet_01v8 w={2*scale} l=0.5 nf=1 ad={0.29*2*scale} as={0.29*2*scale} pd={2*(2*scale+0.29)} ps={2*(2*scale+0.29)}
* source switches
XS14P sink14p enable vss vss sky130_fd_pr__nfet_01v8 w={1*scale} l=0.15 nf=1 ad={0.29*scale} as={0.29*scale} pd={2*(1*scale+0.29)} ps={2*(1*scale+0.29)}
XS14N sink14n enable vss vss sky130_fd_pr__nfet_01v8 w={1*scale} l=0.15 nf=1 ad={0.29*scale} as={0.29*scale} pd={2*(1*scale+0.29)} ps={2*(1*scale+0.29)}

* estimated wire loads
Cwire1 first_p vss 2f
Cwire2 first_n vss 2f
Cwire3 ffd_p vss 2f
Cwire4 ffd_n vss 2f
Cwire5 second_p vss 2f
Cwire6 second_n vss 2f
Cwire7 outp vss 2f
Cwire8 outn vss 2f
Cwire9 tail1 vss 2f
Cwire10 source_p vss 2f
Cwire11 source_n vss 2f
.ends opamp_cell
