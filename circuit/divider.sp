* threshold divider

.subckt divider pbh vh vl VDD VSS

* 4 x I_hy into the string, four copies of HP0
XPD1 vh pbh VDD VDD sg13_lv_pmos w=8u l=4u ng=1
XPD2 vh pbh VDD VDD sg13_lv_pmos w=8u l=4u ng=1
XPD3 vh pbh VDD VDD sg13_lv_pmos w=8u l=4u ng=1
XPD4 vh pbh VDD VDD sg13_lv_pmos w=8u l=4u ng=1

* R_2, 8 units of 3.15 kOhm between the taps
XR21 vh r2_1 VSS rppd w=1u l=12u b=0
XR22 r2_1 r2_2 VSS rppd w=1u l=12u b=0
XR23 r2_2 r2_3 VSS rppd w=1u l=12u b=0
XR24 r2_3 r2_4 VSS rppd w=1u l=12u b=0
XR25 r2_4 r2_5 VSS rppd w=1u l=12u b=0
XR26 r2_5 r2_6 VSS rppd w=1u l=12u b=0
XR27 r2_6 r2_7 VSS rppd w=1u l=12u b=0
XR28 r2_7 vl VSS rppd w=1u l=12u b=0

* R_1, 10 units from vl to VSS
XR11 vl r1_1 VSS rppd w=1u l=12u b=0
XR12 r1_1 r1_2 VSS rppd w=1u l=12u b=0
XR13 r1_2 r1_3 VSS rppd w=1u l=12u b=0
XR14 r1_3 r1_4 VSS rppd w=1u l=12u b=0
XR15 r1_4 r1_5 VSS rppd w=1u l=12u b=0
XR16 r1_5 r1_6 VSS rppd w=1u l=12u b=0
XR17 r1_6 r1_7 VSS rppd w=1u l=12u b=0
XR18 r1_7 r1_8 VSS rppd w=1u l=12u b=0
XR19 r1_8 r1_9 VSS rppd w=1u l=12u b=0
XR110 r1_9 VSS VSS rppd w=1u l=12u b=0

* tap bypass, 2 pF each, keeps tap noise at the trips near 0.2 mV
XCH vh VSS cap_cmim w=36.5u l=36.5u
XCL vl VSS cap_cmim w=36.5u l=36.5u
.ends divider
