* ramp capacitor

.subckt ramp_cap ramp VSS
* 106 fF of MIM; with the steering drains, comparator gate and wiring C_r is about 125 fF,
* which puts the 40 ns delay near code 7 at typical
XC1 ramp VSS cap_cmim w=10u l=10u
.ends ramp_cap
