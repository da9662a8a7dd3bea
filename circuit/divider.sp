* threshold divider

.subckt divider pbh vt vh vl vd VDD VSS

* 4 x I_hy into the string, four copies of HP0
XPD1 vt pbh VDD VDD sg13_lv_pmos w=16u l=2u ng=1
XPD2 vt pbh VDD VDD sg13_lv_pmos w=16u l=2u ng=1
XPD3 vt pbh VDD VDD sg13_lv_pmos w=16u l=2u ng=1
XPD4 vt pbh VDD VDD sg13_lv_pmos w=16u l=2u ng=1

* R_3, 11 units from vt to vh, so vt sits near 0.76 V, where the replicas put pc
XR31 vt r3_1 VSS rppd w=1u l=12u b=0
XR32 r3_1 r3_2 VSS rppd w=1u l=12u b=0
XR33 r3_2 r3_3 VSS rppd w=1u l=12u b=0
XR34 r3_3 r3_4 VSS rppd w=1u l=12u b=0
XR35 r3_4 r3_5 VSS rppd w=1u l=12u b=0
XR36 r3_5 r3_6 VSS rppd w=1u l=12u b=0
XR37 r3_6 r3_7 VSS rppd w=1u l=12u b=0
XR38 r3_7 r3_8 VSS rppd w=1u l=12u b=0
XR39 r3_8 r3_9 VSS rppd w=1u l=12u b=0
XR310 r3_9 r3_10 VSS rppd w=1u l=12u b=0
XR311 r3_10 vh VSS rppd w=1u l=12u b=0

* R_2, 7 units of 3.15 kOhm between the taps
XR21 vh r2_1 VSS rppd w=1u l=12u b=0
XR22 r2_1 r2_2 VSS rppd w=1u l=12u b=0
XR23 r2_2 r2_3 VSS rppd w=1u l=12u b=0
XR24 r2_3 r2_4 VSS rppd w=1u l=12u b=0
XR25 r2_4 r2_5 VSS rppd w=1u l=12u b=0
XR26 r2_5 r2_6 VSS rppd w=1u l=12u b=0
XR27 r2_6 vl VSS rppd w=1u l=12u b=0

* R_1, 11 units from vl to VSS, so vl sits near 0.3 V where dn and XNR both keep their V_DS
* vd, eight units above VSS, is where the replicas put dn; their current into it moves vl and vh alike
* at five units dn sat near 0.12 V at fast_hot, below what Nc's columns need, and Nc's current
* fell 2 % from vh to vl at 1 uA, against 0.7 % at eight units
XR11 vl r1_1 VSS rppd w=1u l=12u b=0
XR12 r1_1 r1_2 VSS rppd w=1u l=12u b=0
XR13 r1_2 vd VSS rppd w=1u l=12u b=0
XR14 vd r1_4 VSS rppd w=1u l=12u b=0
XR15 r1_4 r1_5 VSS rppd w=1u l=12u b=0
XR16 r1_5 r1_6 VSS rppd w=1u l=12u b=0
XR17 r1_6 r1_7 VSS rppd w=1u l=12u b=0
XR18 r1_7 r1_8 VSS rppd w=1u l=12u b=0
XR19 r1_8 r1_9 VSS rppd w=1u l=12u b=0
XR110 r1_9 r1_10 VSS rppd w=1u l=12u b=0
XR111 r1_10 VSS VSS rppd w=1u l=12u b=0

* tap bypass, 2 pF each, keeps tap noise at the trips near 0.2 mV
XCH vh VSS cap_cmim w=36.5u l=36.5u
XCL vl VSS cap_cmim w=36.5u l=36.5u
.ends divider
