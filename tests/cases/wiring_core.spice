* core, extracted by Magic (a few nets typed out for the tests)
.subckt core IN q ICH IHY TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
X12 ramp xsteer_gate_pr pc VDD sg13_lv_pmos ad=3.06p pd=18.68u as=3.06p ps=18.68u w=9u l=0.3u ng=1 pre_layout=0
X16152 pc VSS cap_cmim l=10u w=10u
Rfloat0 net_101_03_154_43 0 1e15
C0 xcmp_cs VSS 1f
C1 xcmp_d1 VSS 2f
C2 xcmp_d2 VSS 3f
C3 cmp VSS 4f
C4 cmpb VSS 5f
C5 xsteer_nandc VSS 6f
C6 xsteer_nandd VSS 7f
C7 xsteer_chg VSS 8f
C8 xsteer_dis VSS 9f
C9 xsteer_gate_pr VSS 10f
C10 xsteer_gate_pd VSS 11f
C11 xsteer_gate_nr VSS 12f
C12 xsteer_gate_nd VSS 13f
C13 q VSS 14f
C14 qb VSS 15f
C15 pc VSS 16f
C16 dn VSS 17f
C17 cmp cmpb 0.5f
C18 xcmp_cs VDD 2e-15
C19 q qb 1e-15
C20 xcmp_cs VDD 3e-15
C21 nandc VSS 40f
C22 xsteer_dis xsteer_dis 7f
.ends
