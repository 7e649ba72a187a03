* DAC reference mirror, cascode bias and mode switches of the unit bias lines
.subckt dac_bias iref pbias_a nbias_a pbias_b nbias_b pcasc ncasc half half_b pd pd_b vdd vss

* reference diode: 21 sink cells take 15 uA, so a half unit (two cells) carries 1.429 uA
* separate cells, each like the units': the narrow-width effect moves the ratio by 2% at the corners otherwise
XND1 nmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XND2 nmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XND3 nmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XND4 nmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XND5 nmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XND6 nmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XND7 nmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XND8 nmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XND9 nmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XND10 nmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XND11 nmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XND12 nmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XND13 nmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XND14 nmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XND15 nmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XND16 nmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XND17 nmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XND18 nmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XND19 nmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XND20 nmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XND21 nmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
* wide-swing cascode, as the units'
XNDC iref ncasc nmiddle vss sky130_fd_pr__nfet_01v8 w=21 l=1 nf=21 ad=6.09 as=6.09 pd=42.58 ps=42.58

* cascoded copy of the diode feeds the pmos diode
XNC1 cmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNC2 cmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNC3 cmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNC4 cmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNC5 cmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNC6 cmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNC7 cmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNC8 cmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNC9 cmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNC10 cmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNC11 cmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNC12 cmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNC13 cmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNC14 cmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNC15 cmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNC16 cmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNC17 cmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNC18 cmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNC19 cmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNC20 cmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNC21 cmiddle iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNCC pdiode ncasc cmiddle vss sky130_fd_pr__nfet_01v8 w=21 l=1 nf=21 ad=6.09 as=6.09 pd=42.58 ps=42.58

* pmos diode: 21 source cells
XPD1 pmiddle pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPD2 pmiddle pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPD3 pmiddle pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPD4 pmiddle pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPD5 pmiddle pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPD6 pmiddle pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPD7 pmiddle pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPD8 pmiddle pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPD9 pmiddle pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPD10 pmiddle pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPD11 pmiddle pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPD12 pmiddle pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPD13 pmiddle pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPD14 pmiddle pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPD15 pmiddle pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPD16 pmiddle pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPD17 pmiddle pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPD18 pmiddle pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPD19 pmiddle pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPD20 pmiddle pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPD21 pmiddle pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPDC pdiode pcasc pmiddle vdd sky130_fd_pr__pfet_01v8_lvt w=63 l=2 nf=21 ad=18.27 as=18.27 pd=126.6 ps=126.6

* pmos cascode gate: two unit currents through a narrow diode, about 0.4 V under the sources;
* 5.7 uA rather than 1.4 uA so the 2.5 pF of cascode gates settle within 0.1 us of release
XNK1 pcasc iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNK2 pcasc iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNK3 pcasc iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNK4 pcasc iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNK5 pcasc iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNK6 pcasc iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNK7 pcasc iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNK8 pcasc iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XPK pcasc pcasc pkswitch vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos cascode gate from the pmos one, not through the cascoded mirrors, so there is no zero-current state
XPQ ncasc pcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* narrow diode, about 0.25 V of drain voltage under the sinks
XNQ ncasc ncasc nqswitch vss sky130_fd_pr__nfet_01v8 w=1.68 l=4 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* half a lines through gates held on, so both halves see the same path
* low Vt on both sides: a standard NMOS pass gate let DAC1's current take 1.4 us to settle at ss -40 C
* lvt pmos at L = 1: at 0.35 it leaks 0.5% of the reference at ff 85 C when off
XTNA nbias_a vdd iref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTPA nbias_a vss iref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUNA pbias_a vdd pdiode vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPA pbias_a vss pdiode vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTNB nbias_b half_b iref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTPB nbias_b half iref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUNB pbias_b half_b pdiode vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPB pbias_b half pdiode vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 20 MHz mode: half b lines to their off rails; L = 1 keeps the leakage at ff 85 C off the reference
XNH nbias_b half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPH pbias_b half_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down: every mirror line to its off rail; the pmos lines carry 8 pF of gates
XNP1 iref pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPP1 pdiode pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP2 nbias_a pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPP2 pbias_a pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP3 nbias_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPP3 pbias_b pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down: both cascode gates to their on rail, with their diodes switched off, so the
* reference diodes conduct as plain diodes from the first current and the sinks and sources rise
* together; with the cascodes off at release the sink gate overshot by 0.28 V at ss, -40 C
XNP4 pcasc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPP4 ncasc pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* diode switches, a few mV at the diode currents
XSPK pkswitch pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNQ nqswitch pd_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up accelerator: a kick charges each mirror line until the line's detector sees a fraction of
* its final current, then stops; at rest both kicks are off, so the mirror ratios do not see them.
* Without it the pmos line waits for the nmos line and slews from above vdd (coupled in by the
* cascode gate at release) on the copy's 15 uA alone.
* nmos line: a detector of four cells' W/L against a weak pull-up, tripping at 10 to 40% of its current
XKN1 kick_n iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 0.3 to 1.2 uA over the corners; off in power-down
XKN2 kick_n pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN3 kick_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN4 kick_n_b kick_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XKN5 kick_n_b kick_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* kick, 25 to 120 uA over the corners into the reference diode's node
XKN6 iref kick_n_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pmos line: four source cells against one sink cell's W/L, so the kick waits for the nmos line and
* trips at about a quarter of the final current at every corner
XKP1 kick_p pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 nf=4 ad=3.48 as=3.48 pd=13.16 ps=13.16
XKP2 kick_p iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=2.58 ps=2.58
* detector held high, kick off, in power-down
XKP3 kick_p pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP4 kick_p_b kick_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XKP5 kick_p_b kick_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* kick, tens of uA out of the pmos diode's gate line
XKP6 pdiode kick_p_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
Cw1 iref vss 5f
Cw2 pdiode vss 5f
Cw3 nbias_a vss 10f
Cw4 pbias_a vss 10f
Cw5 nbias_b vss 10f
Cw6 pbias_b vss 10f
Cw7 pcasc vss 10f
Cw8 ncasc vss 10f
Cw9 nmiddle vss 2f
Cw10 cmiddle vss 2f
Cw11 pmiddle vss 2f
.ends dac_bias
