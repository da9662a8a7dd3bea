gantry-delay started with the ramp at VSS and at VDD, then input pulses of half the delay
* code 7, I_ch 1 uA, I_hy 2 uA; the ramp is held at its rail in the operating point

.include circuit/gantry_delay.sp

.option method=gear reltol=1e-4 trtol=1

* longest first delay from each rail in normal delays, as the datasheet states it
.param bound_vss=3.0 bound_vdd=6.5 margin=1.05

* the delay of 50 ns is a guess for the setup run, which then sets it
.param delay=50n at_vdd=0
.param level={2 * delay} pulse={0.5 * delay} edge=1n
.param first={(at_vdd ? bound_vdd : bound_vss) * margin * delay}
.param start={at_vdd ? vdd : 0} other={at_vdd ? 0 : vdd}

* first level, three normal levels, then each pulse with the normal level after it
* from VDD every level is inverted, and the run stops after t2
.param t0=20n t1={t0 + first} t2={t1 + level} t3={t2 + level}
.param t4={t3 + level} t5={t4 + pulse} t6={t5 + level}
.param t7={t6 + level} t8={t7 + pulse} t9={t8 + level}
.csparam setup_stop={t1 + 1.5 * delay}
.csparam pulse_stop={t9 + 1.5 * delay}
.csparam rail_stop={t2 + 1.5 * delay}
.csparam half={vdd / 2}

vdd vdd 0 {vdd}
vaux aux 0 {vdd}

* control currents drawn out of the pins, an ideal sink and 50 fF to VSS each
iich ich 0 1u
cich ich 0 50f
iihy ihy 0 2u
cihy ihy 0 50f

vsrc src 0 pwl(0 {start}
+ {t0} {start} {t0 + edge} {other} {t1} {other} {t1 + edge} {start}
+ {t2} {start} {t2 + edge} {other} {t3} {other} {t3 + edge} {start}
+ {t4} {start} {t4 + edge} {other} {t5} {other} {t5 + edge} {start}
+ {t6} {start} {t6 + edge} {other} {t7} {other} {t7 + edge} {start}
+ {t8} {start} {t8 + edge} {other} {t9} {other} {t9 + edge} {start})
xdrv src in aux 0 out_buffer

* code 7
xdut in out ich ihy 0 vdd vdd vdd vdd 0 gantry_delay

* next cell's IN pin, its switch stage biased by a ramp_bias of its own at 1 uA, and 5 fF
xload out 0 aux lq lqb aux 0 0 lvonn lvonp lich aux aux 0 aux 0 steer
xlbias lich lihy aux 0 ramp_bias
ilich lich 0 1u
ilihy lihy 0 2u
cload out 0 5f

* IN starts at the rail where the ramp sits, so q agrees with IN and cmp
.ic v(xdut.xcore.ramp)={start}
.nodeset v(xdut.xcore.von_n)=0.55 v(xdut.xcore.von_p)=0.4

.control
set wr_singlescale
set wr_vecnames

* setup run from VSS, whose falling delay after the first trip sets the levels of the two runs
save v(in) v(out)
tran 1n $&setup_stop
meas tran setup_fall trig v(in) val=$&half fall=1 targ v(out) val=$&half fall=1
alterparam delay=$&setup_fall
reset

save v(in) v(out) v(xdut.xcore.ramp) v(xdut.xcore.vl) v(xdut.xcore.vh)
* from VSS, with the pulses
tran 1n $&pulse_stop
wrdata first_edge_vss.txt v(in) v(out) v(xdut.xcore.ramp) v(xdut.xcore.vl) v(xdut.xcore.vh)

* from VDD
alterparam at_vdd=1
reset
save v(in) v(out) v(xdut.xcore.ramp)
tran 1n $&rail_stop
wrdata first_edge_vdd.txt v(in) v(out) v(xdut.xcore.ramp)
.endc
.end
