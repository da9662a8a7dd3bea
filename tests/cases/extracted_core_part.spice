* core, extracted by Magic (a few lines typed out for the tests)
.subckt core IN q ICH IHY TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
X12 ramp xsteer_gate_pr pc VDD sg13_lv_pmos ad=3.06p pd=18.68u as=3.06p ps=18.68u w=9u l=0.3u ng=1 pre_layout=0
X40 dn xsteer_gate_nr ramp VSS sg13_lv_nmos ad=4.08p pd=24.68u as=4.08p ps=24.68u w=12u l=0.3u ng=1 pre_layout=0
X41 xsteer_dumpn xsteer_gate_nd dn VSS sg13_lv_nmos ad=4.08p pd=24.68u as=2.28p ps=12.38u w=12u l=0.3u ng=1 pre_layout=0
X77 xcmp_d2 xcmp_d1 VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u ng=1 pre_layout=0
C3 ramp VSS 1.3e-14
.ends
