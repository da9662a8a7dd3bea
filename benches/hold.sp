gantry-delay with IN held 200 us high and 200 us low
* code 7, I_ch 1 uA, I_hy 2 uA, from an operating point

.include circuit/gantry_delay.sp

* trtol=1 keeps the run accurate without a small step cap, so the holds take few steps.
* At the default trtol the steps on the linear ramp grow to several ns, the overshoot
* after the trip comes out wrong, and the run can stop with a timestep too small at ich.
.option method=gear reltol=1e-4 trtol=1

vdd vdd 0 {vdd}
vaux aux 0 {vdd}

* control currents drawn out of the pins, an ideal sink and 50 fF to VSS each
iich ich 0 1u
cich ich 0 50f
iihy ihy 0 2u
cihy ihy 0 50f

* three cycles of 320 ns, 200 us high, 200 us low, then one more cycle
vsrc src 0 pwl(
+ 0 0 80n 0 81n {vdd} 240n {vdd} 241n 0
+ 400n 0 401n {vdd} 560n {vdd} 561n 0
+ 720n 0 721n {vdd} 880n {vdd} 881n 0
+ 1040n 0 1041n {vdd}
+ 201.04u {vdd} 201.041u 0
+ 401.04u 0 401.041u {vdd} 401.2u {vdd} 401.201u 0
+ 401.36u 0 401.361u {vdd} 401.52u {vdd} 401.521u 0)
xdrv src in aux 0 out_buffer

* code 7
xdut in out ich ihy 0 vdd vdd vdd vdd 0 gantry_delay

* next cell's IN pin, its switch stage biased by a ramp_bias of its own at 1 uA, and 5 fF
xload out 0 aux lq lqb aux 0 0 lvonn lvonp lich aux aux 0 aux 0 steer
xlbias lich lihy aux 0 ramp_bias
ilich lich 0 1u
ilihy lihy 0 2u
cload out 0 5f

* the parked ramp has no DC level of its own, so the operating point holds it at VSS, as after power-up
.ic v(xdut.xcore.ramp)=0
.nodeset v(xdut.xcore.von_n)=0.55 v(xdut.xcore.von_p)=0.4

.control
set wr_singlescale
set wr_vecnames
save v(in) v(out) v(xdut.xcore.ramp)
tran 1u 401.68u
wrdata hold.txt v(in) v(out) v(xdut.xcore.ramp)
.endc
.end
