okaloop DACs: output current at codes 0, 3, 4, 7 in both modes, the step response and the wake-up
.include $ROOT/spice/dac.spice

.option method=gear
.param tr=50p
Vlow vss 0 0
Vhigh vhigh 0 {vdd}
* power-down from 900 ns to 1.5 us
Vpd pd 0 pwl(0 0 900n 0 {900n+tr} {vdd} 1.5u {vdd} {1.5u+tr} 0)
Vpd_b pd_b 0 pwl(0 {vdd} 900n {vdd} {900n+tr} 0 1.5u 0 {1.5u+tr} {vdd})

* thermometer code 0, 3, 4, 7, 0 at 0, 200, 400, 600, 800 ns
Vb0 d0 0 pwl(0 0 200n 0 {200n+tr} {vdd} 800n {vdd} {800n+tr} 0)
Vb1 d1 0 pwl(0 0 200n 0 {200n+tr} {vdd} 800n {vdd} {800n+tr} 0)
Vb2 d2 0 pwl(0 0 200n 0 {200n+tr} {vdd} 800n {vdd} {800n+tr} 0)
Vb3 d3 0 pwl(0 0 400n 0 {400n+tr} {vdd} 800n {vdd} {800n+tr} 0)
Vb4 d4 0 pwl(0 0 600n 0 {600n+tr} {vdd} 800n {vdd} {800n+tr} 0)
Vb5 d5 0 pwl(0 0 600n 0 {600n+tr} {vdd} 800n {vdd} {800n+tr} 0)
Vb6 d6 0 pwl(0 0 600n 0 {600n+tr} {vdd} 800n {vdd} {800n+tr} 0)
Vc0 d0_b 0 pwl(0 {vdd} 200n {vdd} {200n+tr} 0 800n 0 {800n+tr} {vdd})
Vc1 d1_b 0 pwl(0 {vdd} 200n {vdd} {200n+tr} 0 800n 0 {800n+tr} {vdd})
Vc2 d2_b 0 pwl(0 {vdd} 200n {vdd} {200n+tr} 0 800n 0 {800n+tr} {vdd})
Vc3 d3_b 0 pwl(0 {vdd} 400n {vdd} {400n+tr} 0 800n 0 {800n+tr} {vdd})
Vc4 d4_b 0 pwl(0 {vdd} 600n {vdd} {600n+tr} 0 800n 0 {800n+tr} {vdd})
Vc5 d5_b 0 pwl(0 {vdd} 600n {vdd} {600n+tr} 0 800n 0 {800n+tr} {vdd})
Vc6 d6_b 0 pwl(0 {vdd} 600n {vdd} {600n+tr} 0 800n 0 {800n+tr} {vdd})

* references as the bias block gives them, off in power-down: DAC1 15 uA, DAC2 scaled for 2.56 uA units;
* back at once on release, so the wake-up is the DACs' own
.param iref1=15u iref2={15u*0.896}
I1f vhigh iref1f pwl(0 {iref1} 900n {iref1} {900n+tr} 0 1.5u 0 {1.5u+tr} {iref1})
I1h vhigh iref1h pwl(0 {iref1} 900n {iref1} {900n+tr} 0 1.5u 0 {1.5u+tr} {iref1})
I2f vhigh iref2f pwl(0 {iref2} 900n {iref2} {900n+tr} 0 1.5u 0 {1.5u+tr} {iref2})
I2h vhigh iref2h pwl(0 {iref2} 900n {iref2} {900n+tr} 0 1.5u 0 {1.5u+tr} {iref2})

* DAC1 and DAC2, 40 MHz mode (f) and 20 MHz mode (h), each from its own supply
Vs1f vdd1f 0 {vdd}
Vs1h vdd1h 0 {vdd}
Vs2f vdd2f 0 {vdd}
Vs2h vdd2h 0 {vdd}
X1f p1f m1f d0 d1 d2 d3 d4 d5 d6 d0_b d1_b d2_b d3_b d4_b d5_b d6_b iref1f vss vhigh pd pd_b vdd1f vss dac
X1h p1h m1h d0 d1 d2 d3 d4 d5 d6 d0_b d1_b d2_b d3_b d4_b d5_b d6_b iref1h vhigh vss pd pd_b vdd1h vss dac
X2f p2f m2f d0 d1 d2 d3 d4 d5 d6 d0_b d1_b d2_b d3_b d4_b d5_b d6_b iref2f vss vhigh pd pd_b vdd2f vss dac
X2h p2h m2h d0 d1 d2 d3 d4 d5 d6 d0_b d1_b d2_b d3_b d4_b d5_b d6_b iref2h vhigh vss pd pd_b vdd2h vss dac

* virtual grounds at 0.8 V
Vp1f p1f 0 0.8
Vm1f m1f 0 0.8
Vp1h p1h 0 0.8
Vm1h m1h 0 0.8
Vp2f p2f 0 0.8
Vm2f m2f 0 0.8
Vp2h p2h 0 0.8
Vm2h m2h 0 0.8

.control
set num_threads=1
save i(vp1f) i(vm1f) i(vp1h) i(vm1h) i(vp2f) i(vm2f) i(vp2h) i(vm2h) i(vs1f) i(vs1h) i(vs2f) i(vs2h)
tran 0.5n 3u

* per-side differential current (plus minus minus, halved) and common-mode current
let dif1f = (i(vp1f) - i(vm1f))/2
let dif1h = (i(vp1h) - i(vm1h))/2
let dif2f = (i(vp2f) - i(vm2f))/2
let dif2h = (i(vp2h) - i(vm2h))/2
let cm1f = (i(vp1f) + i(vm1f))/2
let cm1h = (i(vp1h) + i(vm1h))/2
let cm2f = (i(vp2f) + i(vm2f))/2
let cm2h = (i(vp2h) + i(vm2h))/2

* settled values at the end of each code
meas tran a1f0 avg dif1f from=150n to=200n
meas tran a1f3 avg dif1f from=350n to=400n
meas tran a1f4 avg dif1f from=550n to=600n
meas tran a1f7 avg dif1f from=750n to=800n
meas tran a1h0 avg dif1h from=150n to=200n
meas tran a1h3 avg dif1h from=350n to=400n
meas tran a1h4 avg dif1h from=550n to=600n
meas tran a1h7 avg dif1h from=750n to=800n
meas tran a2f0 avg dif2f from=150n to=200n
meas tran a2f3 avg dif2f from=350n to=400n
meas tran a2f4 avg dif2f from=550n to=600n
meas tran a2f7 avg dif2f from=750n to=800n
meas tran a2h0 avg dif2h from=150n to=200n
meas tran a2h3 avg dif2h from=350n to=400n
meas tran a2h4 avg dif2h from=550n to=600n
meas tran a2h7 avg dif2h from=750n to=800n
meas tran c1f avg cm1f from=750n to=800n
meas tran c1h avg cm1h from=750n to=800n
meas tran c2f avg cm2f from=750n to=800n
meas tran c2h avg cm2h from=750n to=800n
meas tran s1f avg i(vs1f) from=750n to=800n
meas tran s1h avg i(vs1h) from=750n to=800n
meas tran s2f avg i(vs2f) from=750n to=800n
meas tran s2h avg i(vs2h) from=750n to=800n

* step 7 to 0 at 800 ns: last exit from 1% of the step
let e1f = abs(dif1f - a1f0)/abs(a1f7 - a1f0)
let e2f = abs(dif2f - a2f0)/abs(a2f7 - a2f0)
let t1f = -1
let t2f = -1
meas tran t1f when e1f=0.01 cross=last from=800n to=900n
meas tran t2f when e2f=0.01 cross=last from=800n to=900n

* output current in power-down
let off1 = abs(i(vp1f)) + abs(i(vm1f))
let off2 = abs(i(vp2h)) + abs(i(vm2h))
meas tran o1 max off1 from=1.4u to=1.5u
meas tran o2 max off2 from=1.4u to=1.5u
let dac_pd_na = max(o1, o2)*1e9

* wake-up at code 0 from the release at 1.5 us: last exit from 1% of the final current
meas tran z1f avg dif1f from=2.9u to=3u
meas tran z2f avg dif2f from=2.9u to=3u
let w1f = abs(dif1f/z1f - 1)
let w2f = abs(dif2f/z2f - 1)
meas tran u1f when w1f=0.01 cross=last from=1.5u to=3u
meas tran u2f when w2f=0.01 cross=last from=1.5u to=3u
let dac1_wake_ns = (u1f - 1.5u)*1e9
let dac2_wake_ns = (u2f - 1.5u)*1e9

* full scale per side at code 7, unit currents, mode ratio, code-step linearity
let dac1_fs_ua = a1f7*1e6
let dac2_fs_ua = a2f7*1e6
let dac1_fs20_ua = a1h7*1e6
let dac2_fs20_ua = a2h7*1e6
let dac1_zero_ua = a1f0*1e6
let dac1_mode_ratio = (a1f7 - a1f0)/(a1h7 - a1h0)
let dac2_mode_ratio = (a2f7 - a2f0)/(a2h7 - a2h0)
let dac1_unit_ua = (a1f7 - a1f0)/14*1e6
let dac2_unit_ua = (a2f7 - a2f0)/14*1e6
let dac1_mid_err_pct = ((a1f4 - a1f3)/((a1f7 - a1f0)/7) - 1)*100
let dac1_sym_na = (a1f7 + a1f0)*1e9
let dac1_cm_na = c1f*1e9
let dac1_cm20_na = c1h*1e9
let dac2_cm_na = c2f*1e9
let dac1_supply_ua = -s1f*1e6
let dac1_supply20_ua = -s1h*1e6
let dac2_supply_ua = -s2f*1e6
let dac2_supply20_ua = -s2h*1e6
let dac1_settle_ns = (t1f - 800n)*1e9
let dac2_settle_ns = (t2f - 800n)*1e9
echo "dac1_fs_ua = $&dac1_fs_ua"
echo "dac2_fs_ua = $&dac2_fs_ua"
echo "dac1_fs20_ua = $&dac1_fs20_ua"
echo "dac2_fs20_ua = $&dac2_fs20_ua"
echo "dac1_zero_ua = $&dac1_zero_ua"
echo "dac1_unit_ua = $&dac1_unit_ua"
echo "dac2_unit_ua = $&dac2_unit_ua"
echo "dac1_mode_ratio = $&dac1_mode_ratio"
echo "dac2_mode_ratio = $&dac2_mode_ratio"
echo "dac1_mid_err_pct = $&dac1_mid_err_pct"
echo "dac1_sym_na = $&dac1_sym_na"
echo "dac1_cm_na = $&dac1_cm_na"
echo "dac1_cm20_na = $&dac1_cm20_na"
echo "dac2_cm_na = $&dac2_cm_na"
echo "dac_pd_na = $&dac_pd_na"
echo "dac1_wake_ns = $&dac1_wake_ns"
echo "dac2_wake_ns = $&dac2_wake_ns"
echo "dac1_supply_ua = $&dac1_supply_ua"
echo "dac1_supply20_ua = $&dac1_supply20_ua"
echo "dac2_supply_ua = $&dac2_supply_ua"
echo "dac2_supply20_ua = $&dac2_supply20_ua"
if t1f > 0
  echo "dac1_settle_ns = $&dac1_settle_ns"
end
if t2f > 0
  echo "dac2_settle_ns = $&dac2_settle_ns"
end
.endc
.end
