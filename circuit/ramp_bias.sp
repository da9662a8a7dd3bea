* control current inputs

.subckt ramp_bias ICH IHY pbh VDD VSS

* I_ch diode, 22 trim units wide, fingers as wide as a unit because the threshold depends on width
* four 0.13 um segments keep the high short-channel threshold, so the diode still
* sits 0.14 V above VSS at 100 nA and 125 C where a long device would need VGS < 0
XM0a ICH ICH m0_1 VSS sg13_lv_nmos w=11u l=0.13u ng=22
XM0b m0_1 ICH m0_2 VSS sg13_lv_nmos w=11u l=0.13u ng=22
XM0c m0_2 ICH m0_3 VSS sg13_lv_nmos w=11u l=0.13u ng=22
XM0d m0_3 ICH VSS VSS sg13_lv_nmos w=11u l=0.13u ng=22

* I_hy diode and its copy into the PMOS diode
* fixed 2 uA, so long devices for output resistance, and no leakage concern
XH0 IHY IHY VSS VSS sg13_lv_nmos w=4u l=8u ng=1
XH1 pbh IHY VSS VSS sg13_lv_nmos w=4u l=8u ng=1
XHP0 pbh pbh VDD VDD sg13_lv_pmos w=8u l=4u ng=1

.ends ramp_bias
