* threshold comparator

.subckt comparator ramp ref vh vl q qb cmp cmpb pbh VDD VSS

* tail, 8 x I_hy from eight copies of HP0
XT1 cs pbh VDD VDD sg13_lv_pmos w=16u l=2u ng=1
XT2 cs pbh VDD VDD sg13_lv_pmos w=16u l=2u ng=1
XT3 cs pbh VDD VDD sg13_lv_pmos w=16u l=2u ng=1
XT4 cs pbh VDD VDD sg13_lv_pmos w=16u l=2u ng=1
XT5 cs pbh VDD VDD sg13_lv_pmos w=16u l=2u ng=1
XT6 cs pbh VDD VDD sg13_lv_pmos w=16u l=2u ng=1
XT7 cs pbh VDD VDD sg13_lv_pmos w=16u l=2u ng=1
XT8 cs pbh VDD VDD sg13_lv_pmos w=16u l=2u ng=1

* input pair, n-well on the common source for headroom at slow_cold
XM1 d1 ramp cs cs sg13_lv_pmos w=2u l=0.3u ng=1
XM2 d2 ref cs cs sg13_lv_pmos w=2u l=0.3u ng=1

* mirror load, d2 is the only high-impedance node
* 2 um by 0.5 um: at 0.5 um by 0.13 um their flicker noise took the jitter estimate to 286 ps at fast_hot
XM3 d1 d1 VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XM4 d2 d1 VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1

* two inverters, cmp high when the ramp is above ref
* the first is skewed low, because d2 rises no higher than cs, 0.63 V at fast_hot
XI1N cmpb d2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XI1P cmpb d2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XI2N cmp cmpb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XI2P cmp cmpb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* tap select, vh while q is low
XSH vh qb ref VSS sg13_lv_nmos w=4u l=0.13u ng=1
XSL vl q ref VSS sg13_lv_nmos w=4u l=0.13u ng=1

.ends comparator
