gantry-delay function from a supply ramp
* code 7, I_ch 1 uA, I_hy 2 uA; supply, control currents and clock start from 0

.include circuit/core.sp
.include circuit/gantry_delay.sp
.option method=gear reltol=1e-4
.param tramp=2u

vdd vdd 0 pwl(0 0 {tramp} {vdd})
vaux aux 0 pwl(0 0 {tramp} {vdd})

* control currents, 100 MOhm and 50 fF from VDD, rising with the supply
iich vdd ich pwl(0 0 {tramp} 1u)
rich vdd ich 100meg
cich vdd ich 50f
iihy vdd ihy pwl(0 0 {tramp} 2u)
rihy vdd ihy 100meg
cihy vdd ihy 50f

* clock of 320 ns, eight nominal delays, through a copy of the output buffer
vsrc src 0 pulse(0 {vdd} 1u 1n 1n 159n 320n)
xdrv src in aux 0 out_buffer

* code 7
xdut in out ich ihy 0 vdd vdd vdd vdd 0 gantry_delay

* next cell's IN pin, its switch stage, and 5 fF
xload out 0 lq lqb aux 0 0 lvonn lvonp 0 aux 0 steer
cload out 0 5f

.control
set wr_singlescale
set wr_vecnames
save v(in) v(out)
tran 1n 7.3u
wrdata function.txt v(in) v(out)
.endc
.end
