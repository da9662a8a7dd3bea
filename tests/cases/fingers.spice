* fingers of two devices, typed out for the tests
.subckt pair a b g VSS
X1 a g m VSS sg13_lv_nmos ad=95f pd=0.88u as=50f ps=0.5u w=0.5u l=0.13u pre_layout=0
X2 m g a VSS sg13_lv_nmos ad=40f pd=0.4u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X3 a g m VSS sg13_lv_nmos ad=95f pd=0.88u as=50f ps=0.5u w=0.5u l=0.13u pre_layout=0
X4 m g b VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X5 m g b VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.3u pre_layout=0
X6 b VSS cap_cmim l=10u w=10u
C1 a VSS 1e-15
.ends
