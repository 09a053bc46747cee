* source currents of dac10_array at the stack's drains and at the unit drain
.option klu
.param at_stack = 1
.include "array.inc"

* REFERENCE LOOP
vss vss 0 0
iref 0 ref_d {reference_current}
vset set 0 {unit_drain + at_stack * (reference_drain - unit_drain)}
eloop ref_g 0 ref_d set 1e5
vline vg ref_g 0

* alterparam takes effect only through reset, which reads the kit and the netlist again
.control
op
echo operating point stack
print all
alterparam at_stack = 0
reset
op
echo operating point unit
print all
.endc
.end
