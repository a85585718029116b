typ: whole CAMSI woken by EN, staircase photocurrent, held error of each level
* ==============================================================================
* typ.sp    Whole-circuit function after wake, staircase input
* ==============================================================================

.include ../ip/camsi.spice
.include parts/photodiode.spice
.include parts/next_stage.spice
.include parts/reference.spice
.include parts/staircase.spice

.param vdd=3.3 range_hi=1

* ------------------------------------------------------------------------------
* Record for the post script, which takes the second hold of each level
* against the end of its track
* ------------------------------------------------------------------------------
.control
save i(v.xnext.vsense) i(v.xpd.vsense) v(scale)
tran 0.5n 5u
let iout = i(v.xnext.vsense)
let iin = i(v.xpd.vsense)
let scale = v(scale)
settype notype iout iin scale
write typ.raw iout iin scale
.endc

.end
