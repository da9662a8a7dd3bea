* three blocks, a level and the cell's pins (typed out for the tests)
.subckt pair d g s b
XA d g m b sg13_lv_nmos w=1u l=0.5u ng=1
XB m g s b half
.ends pair

.subckt half d g s b
XH d g s b sg13_lv_nmos w=0.5u l=0.5u ng=1
.ends half

.subckt mirror a b VDD VSS
XP1 a a VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XS1 b a VSS VSS pair
XS2 a a VSS VSS pair
.ends mirror

.subckt string top mid VSS
XR1 top mid VSS rppd w=1u l=12u b=0
XR2 mid VSS VSS rppd w=1u l=12u b=0 mm_ok=1
XC1 mid VSS cap_cmim w=10u l=10u
.ends string

.subckt level a b top mid VDD VSS
XM a b VDD VSS mirror
XD top mid VSS string
CW a VSS 2f
.ends level

.subckt buffer A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends buffer

* a second copy of a block, as the netlist of a level repeats its blocks
.subckt string top mid VSS
XR1 top mid VSS rppd w=1u l=12u b=0
XR2 mid VSS VSS rppd w=1u l=12u b=0 mm_ok=1
XC1 mid VSS cap_cmim w=10u l=10u
.ends string
