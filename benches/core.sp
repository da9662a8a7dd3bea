gantry-delay drawn core alone
* code 7, 1 uA and 2 uA drawn from copies of the ramp_bias diodes, a 320 ns clock straight into IN
* and the output buffer's input on q; judged after 0.5 us, once the operating point has given way

.option method=gear reltol=1e-4 trtol=1

vdd vdd 0 {vdd}

* control currents through the pin diodes
xpr ich ich vdd vdd sg13_lv_pmos w=44u l=10u ng=22
xhp0 ihy ihy vdd vdd sg13_lv_pmos w=16u l=2u ng=1
iich ich 0 1u
iihy ihy 0 2u

vin in 0 pulse(0 {vdd} 200n 1n 1n 159n 320n)
xcore in q ich ihy 0 vdd vdd vdd vdd 0 core

* output buffer's first inverter
xn1 mid q 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xp1 mid q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.control
set wr_singlescale
set wr_vecnames
save v(in) v(q)
tran 0.2n 1.44u
wrdata core.txt v(in) v(q)
.endc
.end
