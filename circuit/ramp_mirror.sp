* charge mirror

.subckt ramp_mirror da pb pc von_n VDD VSS

* copy of the conducting discharge steering device, so DAC A sees DAC B's drain voltage
XMR pb von_n da VSS sg13_lv_nmos w=12u l=0.3u ng=1

* P0 diode and charge copy Pc, 1:1
* W/L 6 keeps zero-VGS leakage at 125 C below a tenth of 82 nA and VSD under 0.55 V at 23 uA
XP0 pb pb VDD VDD sg13_lv_pmos w=24u l=4u ng=1
XPC pc pb VDD VDD sg13_lv_pmos w=24u l=4u ng=1

.ends ramp_mirror
