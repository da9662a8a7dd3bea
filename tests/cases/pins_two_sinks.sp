control pins with a second sink on IHY
vdd vdd 0 1.2
iich ich 0 1u
cich ich 0 50f
iihy ihy 0 2u
iihy2 ihy 0 10n
cihy ihy 0 50f
xdut in out ich ihy 0 vdd vdd vdd vdd 0 gantry_delay
.end
