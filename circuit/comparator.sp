* threshold comparator

.subckt comparator ramp ref vh vl q qb cmp pbh VDD VSS

* tail, 4 x I_hy from four copies of HP0
XT1 cs pbh VDD VDD sg13_lv_pmos w=8u l=4u ng=1
XT2 cs pbh VDD VDD sg13_lv_pmos w=8u l=4u ng=1
XT3 cs pbh VDD VDD sg13_lv_pmos w=8u l=4u ng=1
XT4 cs pbh VDD VDD sg13_lv_pmos w=8u l=4u ng=1

* input pair, n-well on the common source for headroom at slow_cold
* small gate area keeps the ramp's direction-dependent load low
XM1 d1 ramp cs cs sg13_lv_pmos w=2u l=0.3u ng=1
XM2 d2 ref cs cs sg13_lv_pmos w=2u l=0.3u ng=1
* 1 uA bleed into each load diode, so neither gate collapses while the pair is switched hard;
* without it the idle diode took over a nanosecond to recover at 20 uA
XB1 d1 pbh VDD VDD sg13_lv_pmos w=4u l=4u ng=1
XB2 d2 pbh VDD VDD sg13_lv_pmos w=4u l=4u ng=1
XM3 d1 d1 VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XM4 d2 d2 VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1

* push-pull gain stage, each side copies one branch at twice its current,
* so out is driven both ways by up to twice the tail
XM5 out d2 VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XM6 pm d1 VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XM7 pm pm VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1
XM8 out pm VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1

* output inverter, cmp high when ramp is above ref
XON cmp out VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XOP cmp out VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* tap select, vh while q is low
XSH vh qb ref VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSL vl q ref VSS sg13_lv_nmos w=1u l=0.13u ng=1

.ends comparator
