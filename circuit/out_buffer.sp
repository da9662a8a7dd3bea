* output buffer

.subckt out_buffer A Y VDD VSS
* small first stage keeps the load on q low
XN1 mid A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP1 mid A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* drives the next cell's IN and 5 fF
XN2 Y mid VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XP2 Y mid VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends out_buffer
