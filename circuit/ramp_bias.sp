* control current pins

.subckt ramp_bias ICH IHY VDD VSS

* PR, the I_ch diode at its pin, 22 units of the trim DACs
* W/L 4.4: 23 nA a square at 100 nA keeps V_SG near 0.15 V at ff and 125 C,
* with 4.4 nA of leakage, and 0.72 V at 20 uA and slow_cold
XPR ICH ICH VDD VDD sg13_lv_pmos w=44u l=10u ng=22

* HP0, the I_hy diode at its pin
* W/L 8 keeps its copies in weak inversion, so the comparator tail saturates at about 0.1 V
XHP0 IHY IHY VDD VDD sg13_lv_pmos w=16u l=2u ng=1

* pin clamps, drain junctions only: an ideal sink cannot pull a pin far below VSS, where
* the copies of PR and HP0 would carry milliamperes into the divider and the mirrors
* 1 um by 0.13 um: 1.6 pA at 1.26 V, ff and 125 C, and 2 uA at -0.6 V there
XJCH ICH ICH ICH VSS sg13_lv_nmos w=1u l=0.13u ng=1
XJHY IHY IHY IHY VSS sg13_lv_nmos w=1u l=0.13u ng=1

.ends ramp_bias
