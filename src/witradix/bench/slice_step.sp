* step of one dac10 slice over one source, drivers into the switch gates
.include "slice.inc"

* Gear integration, because the trapezoidal rule can ring on the switched capacitor currents that the probes
* carry. The tight reltol keeps the error on a 0.5 mA branch well under the 1 uA band of the settling time.
.option method=gear reltol=1e-4

* SUPPLIES AND BIAS
vvdd vdd 0 {vdd}
vvss vss 0 0
vgate vg 0 {vg}
vcascode vcas 0 {vcas}

* STIMULUS
vd d 0 pulse(0 {vdd} 1n 50p 50p 19.95n 100n)

* LOAD
vip loadp outp 0
vin loadn outn 0
rp vdd loadp {load}
rn vdd loadn {load}
cp loadp vss {cap}
cn loadn vss {cap}

.control
set wr_singlescale
set wr_vecnames
tran 2p 41n 0 2p
let gp = v(xslice.gp)
let gn = v(xslice.gn)
let com = v(xslice.com)
let ioutp = i(vip)
let ioutn = i(vin)
wrdata slice_step.txt d gp gn com src ioutp ioutn
.endc
.end
