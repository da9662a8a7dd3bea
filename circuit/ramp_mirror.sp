* discharge mirror

* ten 0.13 um segments of a stack
* segments this short keep the halo threshold: 0.28 nA a square at zero V_GS, ff and 125 C
* 0.5 um fingers, because a 145 um wide finger loses it (V_GS 0.08 V at 90 nA, fast_hot)
.subckt nstack10 d g s b
XS1 d g n1 b sg13_lv_nmos w=145u l=0.13u ng=290
XS2 n1 g n2 b sg13_lv_nmos w=145u l=0.13u ng=290
XS3 n2 g n3 b sg13_lv_nmos w=145u l=0.13u ng=290
XS4 n3 g n4 b sg13_lv_nmos w=145u l=0.13u ng=290
XS5 n4 g n5 b sg13_lv_nmos w=145u l=0.13u ng=290
XS6 n5 g n6 b sg13_lv_nmos w=145u l=0.13u ng=290
XS7 n6 g n7 b sg13_lv_nmos w=145u l=0.13u ng=290
XS8 n7 g n8 b sg13_lv_nmos w=145u l=0.13u ng=290
XS9 n8 g n9 b sg13_lv_nmos w=145u l=0.13u ng=290
XS10 n9 g s b sg13_lv_nmos w=145u l=0.13u ng=290
.ends nstack10

.subckt nstack9 d g s b
XS1 d g n1 b sg13_lv_nmos w=145u l=0.13u ng=290
XS2 n1 g n2 b sg13_lv_nmos w=145u l=0.13u ng=290
XS3 n2 g n3 b sg13_lv_nmos w=145u l=0.13u ng=290
XS4 n3 g n4 b sg13_lv_nmos w=145u l=0.13u ng=290
XS5 n4 g n5 b sg13_lv_nmos w=145u l=0.13u ng=290
XS6 n5 g n6 b sg13_lv_nmos w=145u l=0.13u ng=290
XS7 n6 g n7 b sg13_lv_nmos w=145u l=0.13u ng=290
XS8 n7 g n8 b sg13_lv_nmos w=145u l=0.13u ng=290
XS9 n8 g s b sg13_lv_nmos w=145u l=0.13u ng=290
.ends nstack9

* 80 segments, W/L 14 and 1500 um2, the top one an eighth as wide
* W/L 14 keeps 6 nA a square at 100 nA and fast_hot (V_GS near 0.17 V) and
* 2 uA a square at 28 uA and slow_cold (V_GS near 0.70 V)
* the narrow top segment holds the stack's inner node still, so dn carries about 20 fF of drain
* instead of 150 fF; with the full width, the 16 mV that dn moved over a traverse took 8 % of the charge
.subckt nstack d g s b
XTOP d g t0 b sg13_lv_nmos w=9u l=0.13u ng=18
XT0 t0 g t1 b nstack9
XT1 t1 g t2 b nstack10
XT2 t2 g t3 b nstack10
XT3 t3 g t4 b nstack10
XT4 t4 g t5 b nstack10
XT5 t5 g t6 b nstack10
XT6 t6 g t7 b nstack10
XT7 t7 g s b nstack10
.ends nstack

.subckt ramp_mirror db dn nn von_n von_p VDD VSS

* N0's diode runs through copies of both conducting steering devices, so DAC B's drain
* sits at pc like DAC A's, and N0's drain at dn like Nc's
XMR nn von_p db VDD sg13_lv_pmos w=9u l=0.3u ng=1
XMN nn von_n n0d VSS sg13_lv_nmos w=12u l=0.3u ng=1

* N0 and the discharge copy Nc, 1:1
XN0 n0d nn VSS VSS nstack
XNC dn nn VSS VSS nstack

.ends ramp_mirror
