* discharge mirror

* one column of N0 or Nc, a narrow top over 66 segments of 0.13 um in 0.5 um fingers
* the kit draws its length and width errors once an instance, so each device is three columns
* of separate instances (one column of 80 segments matched its twin to only 0.9 %)
* the 8 um top, W/L 62 against the column's 6.7, works as a self-cascode and keeps dn's capacitance small
* (with 4 um tops Nc lost 2.1 % of 20 uA at fast_hot with the ramp 50 mV below vl, with 8 um 1.6 %)
.subckt ncolumn d g s b
XTOP d g n1 b sg13_lv_nmos w=8u l=0.13u ng=16
XS1 n1 g n2 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS2 n2 g n3 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS3 n3 g n4 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS4 n4 g n5 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS5 n5 g n6 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS6 n6 g n7 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS7 n7 g n8 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS8 n8 g n9 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS9 n9 g n10 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS10 n10 g n11 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS11 n11 g n12 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS12 n12 g n13 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS13 n13 g n14 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS14 n14 g n15 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS15 n15 g n16 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS16 n16 g n17 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS17 n17 g n18 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS18 n18 g n19 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS19 n19 g n20 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS20 n20 g n21 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS21 n21 g n22 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS22 n22 g n23 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS23 n23 g n24 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS24 n24 g n25 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS25 n25 g n26 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS26 n26 g n27 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS27 n27 g n28 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS28 n28 g n29 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS29 n29 g n30 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS30 n30 g n31 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS31 n31 g n32 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS32 n32 g n33 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS33 n33 g n34 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS34 n34 g n35 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS35 n35 g n36 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS36 n36 g n37 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS37 n37 g n38 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS38 n38 g n39 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS39 n39 g n40 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS40 n40 g n41 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS41 n41 g n42 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS42 n42 g n43 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS43 n43 g n44 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS44 n44 g n45 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS45 n45 g n46 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS46 n46 g n47 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS47 n47 g n48 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS48 n48 g n49 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS49 n49 g n50 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS50 n50 g n51 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS51 n51 g n52 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS52 n52 g n53 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS53 n53 g n54 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS54 n54 g n55 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS55 n55 g n56 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS56 n56 g n57 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS57 n57 g n58 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS58 n58 g n59 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS59 n59 g n60 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS60 n60 g n61 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS61 n61 g n62 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS62 n62 g n63 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS63 n63 g n64 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS64 n64 g n65 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS65 n65 g n66 b sg13_lv_nmos w=57.5u l=0.13u ng=115
XS66 n66 g s b sg13_lv_nmos w=57.5u l=0.13u ng=115
.ends ncolumn

.subckt ramp_mirror db dn nn von_n von_p VDD VSS

* N0's diode runs through copies of both conducting steering devices, so DAC B's drain
* sits at pc like DAC A's, and N0's drain at dn like Nc's
XMR nn von_p db VDD sg13_lv_pmos w=9u l=0.3u ng=1
XMN nn von_n n0d VSS sg13_lv_nmos w=6u l=0.13u ng=12

* N0 and the discharge copy Nc, 1:1, W/L 20 and 1480 um2 each
* V_GS stays near 0.15 V at 100 nA and fast_hot, and nn sits 30 mV lower than at W/L 14 at
* 28 uA and slow_cold, which leaves the columns and XMR more room
* every instance on nn draws V(nn) / 10 GOhm at its gate through the sign-off's rshunt
XN0_1 n0d nn VSS VSS ncolumn
XN0_2 n0d nn VSS VSS ncolumn
XN0_3 n0d nn VSS VSS ncolumn
XNC_1 dn nn VSS VSS ncolumn
XNC_2 dn nn VSS VSS ncolumn
XNC_3 dn nn VSS VSS ncolumn

.ends ramp_mirror
