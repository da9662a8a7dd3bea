gantry-delay with IN held 200 us high and 200 us low, and a current forced onto the ramp
* code 7, I_hy 2 uA, from an operating point; I_ch and the forced current are set per run

.include circuit/gantry_delay.sp

* trtol=1 as in the hold bench, so the holds take few steps and the trip stays accurate
.option method=gear reltol=1e-4 trtol=1

.param ich=1u iforce=0
.param hold=200u edge=1n

* a level of about twice the delay at 100 nA, no less than 40 ns at 20 uA
.param level={max(40n, 1.2e-13/ich)}
.param start={12.5*level}
.param middle={start + hold}
.param finish={middle + hold}
.csparam stop={finish + 8*level}

vdd vdd 0 {vdd}
vaux aux 0 {vdd}

* control currents drawn out of the pins, an ideal sink and 50 fF to VSS each
iich ich 0 {ich}
cich ich 0 50f
iihy ihy 0 2u
cihy ihy 0 50f

* two settling levels, three cycles, the holds, two levels of three after them, then
* one more cycle
* the ramp can leave a hold at a rail, or past the tap so that OUT follows at once and
* the next edge starts from the rail; a delay of several normal delays then stays inside
* its own long level, and the operating point can leave the ramp at a rail too
vsrc src 0 pwl(
+ 0 0 {0.5*level} 0 {0.5*level + edge} {vdd}
+ {3.5*level} {vdd} {3.5*level + edge} 0
+ {6.5*level} 0 {6.5*level + edge} {vdd}
+ {7.5*level} {vdd} {7.5*level + edge} 0
+ {8.5*level} 0 {8.5*level + edge} {vdd}
+ {9.5*level} {vdd} {9.5*level + edge} 0
+ {10.5*level} 0 {10.5*level + edge} {vdd}
+ {11.5*level} {vdd} {11.5*level + edge} 0
+ {start} 0 {start + edge} {vdd}
+ {middle} {vdd} {middle + edge} 0
+ {finish} 0 {finish + edge} {vdd}
+ {finish + 3*level} {vdd} {finish + 3*level + edge} 0
+ {finish + 6*level} 0 {finish + 6*level + edge} {vdd}
+ {finish + 7*level} {vdd} {finish + 7*level + edge} 0)
xdrv src in aux 0 out_buffer

* code 7
xdut in out ich ihy 0 vdd vdd vdd vdd 0 gantry_delay

* test current onto the ramp, positive into it
iramp 0 xdut.xcore.ramp {iforce}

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
save v(in) v(out) v(xdut.xcore.ramp) v(xdut.xcore.vh) v(xdut.xcore.vl)
tran 1u $&stop
wrdata hold_forced.txt v(in) v(out) v(xdut.xcore.ramp) v(xdut.xcore.vh) v(xdut.xcore.vl)
.endc
.end
