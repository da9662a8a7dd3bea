control pins with a resistor beside the I_ch sink
vdd vdd 0 1.2
iich ich 0 1u
rich ich 0 100meg
cich ich 0 50f
iihy ihy 0 2u
cihy ihy 0 50f
xdut in out ich ihy 0 vdd vdd vdd vdd 0 gantry_delay
.end
