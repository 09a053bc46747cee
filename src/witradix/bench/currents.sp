* source currents of dac10_array at the stack's drains and at the unit drain
.option klu
.include "array.inc"

* REFERENCE LOOP
vss vss 0 0
iref 0 ref_d {reference_current}
vset set hold_ref {unit_drain}
ehold_ref hold_ref 0 at 0 {reference_drain - unit_drain}
eloop ref_g 0 ref_d set 1000
vline vg ref_g 0

* POINT
vat at 0 0

* Sweep from the unit drain (vat = 0) to the stack's drains (vat = 1), each point starting from the one before.
* A wired array has a second solution at the stack's drains, with the reference in triode, that a lone op can reach.
.control
set wr_singlescale
set wr_vecnames
dc vat 0 1 0.25
wrdata currents.txt all
.endc
.end
