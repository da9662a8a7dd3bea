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

* input pair, n-well on the common source
* 24 um in 4 um fingers: V_SG 0.46 V at 8 uA and slow_cold, so the tail keeps about 38 mV above
* V_DSsat with both inputs at vh; at 2 um by 0.3 um it was 68 mV below
XM1 d1 ramp cs cs sg13_lv_pmos w=24u l=0.3u ng=6
XM2 d2 ref cs cs sg13_lv_pmos w=24u l=0.3u ng=6

* bleed, one copy of HP0 into each load, so neither load turns off while the pair is steered
XB1 d1 pbh VDD VDD sg13_lv_pmos w=16u l=2u ng=1
XB2 d2 pbh VDD VDD sg13_lv_pmos w=16u l=2u ng=1

* diode loads
XL1 d1 d1 VSS VSS sg13_lv_nmos w=1u l=0.25u ng=1
XL2 d2 d2 VSS VSS sg13_lv_nmos w=1u l=0.25u ng=1

* gain stage, twice each branch into gain: d2 pulls it down directly, d1 pulls it up through
* the PMOS mirror, so the rising trip, the slower one at vh, takes the direct path
XG1 gain d2 VSS VSS sg13_lv_nmos w=2u l=0.25u ng=1
XG2 fold d1 VSS VSS sg13_lv_nmos w=1u l=0.25u ng=1
XG3 fold fold VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XG4 gain fold VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* gain swings rail to rail, so the inverters rest without crowbar current
XI1N cmp gain VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XI1P cmp gain VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XI2N cmpb cmp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XI2P cmpb cmp VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* tap select, vh while q is low
XSH vh qb ref VSS sg13_lv_nmos w=4u l=0.13u ng=1
XSL vl q ref VSS sg13_lv_nmos w=4u l=0.13u ng=1

* estimated wiring of the stop-path floorplan
CW_CS cs VSS 3f
CW_D1 d1 VSS 3f
CW_D2 d2 VSS 3f
CW_FOLD fold VSS 3f
CW_GAIN gain VSS 3f

.ends comparator
