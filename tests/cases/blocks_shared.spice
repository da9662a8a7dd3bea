* a helper called by two blocks
.subckt helper d g s b
XH d g s b sg13_lv_nmos w=0.5u l=0.5u ng=1
.ends helper

.subckt first a b VSS
XF a b VSS VSS helper
XG b b VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
.ends first

.subckt second a b VSS
XS a b VSS VSS helper
XT a a VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
.ends second

.subckt level a b VSS
X1 a b VSS first
X2 a b VSS second
.ends level
