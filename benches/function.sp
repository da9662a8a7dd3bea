gantry-delay function from a supply ramp
* code 7, I_ch 1 uA, I_hy 2 uA; supply, control currents and clock start from 0
* judged after 24 us, because DAC B alone charges the 40 pF gate line of N0 and Nc from 0 V,
* which takes about 15 us at 1 uA

.include circuit/gantry_delay.sp
.option method=gear reltol=1e-4 trtol=1
.param tramp=2u

vdd vdd 0 pwl(0 0 {tramp} {vdd})
vaux aux 0 pwl(0 0 {tramp} {vdd})

* control currents drawn out of the pins, an ideal sink and 50 fF to VSS each, rising with the supply
iich ich 0 pwl(0 0 {tramp} 1u)
cich ich 0 50f
iihy ihy 0 pwl(0 0 {tramp} 2u)
cihy ihy 0 50f

* clock of 320 ns, eight nominal delays, through a copy of the output buffer
vsrc src 0 pulse(0 {vdd} 1u 1n 1n 159n 320n)
xdrv src in aux 0 out_buffer

* code 7
xdut in out ich ihy 0 vdd vdd vdd vdd 0 gantry_delay

* next cell's IN pin, its switch stage biased by a ramp_bias of its own at 1 uA, and 5 fF
xload out 0 aux lq lqb aux 0 0 lvonn lvonp lich aux aux 0 aux 0 steer
xlbias lich lihy aux 0 ramp_bias
ilich lich 0 1u
ilihy lihy 0 2u
cload out 0 5f

.control
set wr_singlescale
set wr_vecnames
save v(in) v(out)
tran 1n 25.3u
wrdata function.txt v(in) v(out)
.endc
.end
