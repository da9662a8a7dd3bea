* ramp capacitor

.subckt ramp_cap ramp VSS
* 106 fF of MIM; with the steering drains, the comparator's gate and the wiring, C_r came to 156 fF
* in each direction at 1 uA and code 7 (design notes, ramp load in each direction),
* which puts the 40 ns delay near code 7 at typical
XC1 ramp VSS cap_cmim w=10u l=10u
.ends ramp_cap
