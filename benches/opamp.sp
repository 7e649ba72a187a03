okaloop op-amp: open-loop gain, unity-gain frequency, supply current, output swing
.include $ROOT/spice/opamp.spice

.param scale=1 compensation=2.5 degeneration=7
vsup vdd 0 {vdd}
vcm vcm 0 0.8
ibias 0 ib 10u
vhalf half 0 0
vhalfb half_b 0 {vdd}
vpd pd 0 0
vpdb pd_b 0 {vdd}

* differential DC feedback through a very slow low-pass, inputs held at vcm
efb fbx 0 outp outn 1
rfb fbx fb 1meg
cfb fb 0 1
vin vin 0 dc 0 ac 1
einpac inpac vcm vin 0 0.5
einnac innac vcm vin 0 -0.5
einp inp inpac fb 0 -0.5
einn inn innac fb 0 0.5
Xop inp inn outp outn outp outn vcm ib half half_b pd pd_b vdd 0 opamp scale={scale} compensation={compensation} degeneration={degeneration}
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
save all
op
print v(outp) v(outn) v(inp) v(xop.first_p) v(xop.ffd_p) v(xop.second_p) v(xop.cmfb) v(xop.xa.tail1) v(xop.xa.source_p) v(xop.xcmfb.sense)
let idd = -i(vsup)
print idd
ac dec 40 1k 10g
let a = v(outp)-v(outn)
meas ac a0 find vdb(a) at=1k
meas ac ugf when vdb(a)=0 fall=1
meas ac ph find vp(a) when vdb(a)=0 fall=1
let pmdeg = ph*180/pi
echo "a0_db = $&a0"
echo "ugf = $&ugf"
print pmdeg
let f = frequency
print f[80] vdb(a)[80] vp(a)[80] f[200] vdb(a)[200] vp(a)[200] f[240] vdb(a)[240] vp(a)[240]
.endc
.end
