gantry-delay at 100 nA with a 10 MHz input
* code 7, I_ch 100 nA, I_hy 2 uA, from an operating point

.include circuit/gantry_delay.sp

* trtol=1, since at the default the steps on the linear ramp grow long enough to misplace the trip
.option method=gear reltol=1e-4 trtol=1

vdd vdd 0 {vdd}
vaux aux 0 {vdd}

* control currents drawn out of the pins, an ideal sink and 50 fF to VSS each
iich ich 0 100n
cich ich 0 50f
iihy ihy 0 2u
cihy ihy 0 50f

* one slow cycle of 1 us levels parks the ramp at a trip point, so the first
* division starts from there and not from the operating point
vslow src mid pwl(0 0 100n 0 101n {vdd} 1.1u {vdd} 1.101u 0)
vclock mid 0 pulse(0 {vdd} 2.1u 1n 1n 49n 100n)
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
save v(in) v(out) v(xdut.xcore.ramp) v(xdut.xcore.cmp)
tran 10n 10u
wrdata divide.txt v(in) v(out) v(xdut.xcore.ramp) v(xdut.xcore.cmp)
.endc
.end
