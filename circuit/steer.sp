* switch stage

.subckt steer IN cmp q qb pc dn ramp von_n von_p nb VDD VSS

* C-element, q moves only the way IN asks
XCP1 cp1 IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XCP2 qb cmp cp1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XCN2 qb cmp cn1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCN1 cn1 IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XQN q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XQP q qb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* weak keeper holds qb while IN and cmp disagree
XKN qb q VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XKP qb q VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1

* input inverter
XIN inb IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XIP inb IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* charge enable, IN high and q low
XAC1 nandc IN ac1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XAC2 ac1 qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XAC3 nandc IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XAC4 nandc qb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XCHN chg nandc VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XCHP chg nandc VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* discharge enable, IN low and q high
XAD1 nandd inb ad1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XAD2 ad1 q VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XAD3 nandd inb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XAD4 nandd q VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XDSN dis nandd VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XDSP dis nandd VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* charge pair drivers, inverters whose low rail is von_p
* a transmission gate reaches von_p, which sits near VSS at 20 uA and near 0.6 V at 100 nA
XGRU gate_pr chg VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XGRN gate_pr chg von_p VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGRP gate_pr nandc von_p VDD sg13_lv_pmos w=1u l=0.13u ng=1
XGDU gate_pd nandc VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XGDN gate_pd nandc von_p VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGDP gate_pd chg von_p VDD sg13_lv_pmos w=1u l=0.13u ng=1

* discharge pair drivers, inverters whose high rail is von_n
XNRD gate_nr nandd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNRN gate_nr dis von_n VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRP gate_nr nandd von_n VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNDD gate_nd dis VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNDN gate_nd nandd von_n VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNDP gate_nd dis von_n VDD sg13_lv_pmos w=1u l=0.13u ng=1

* steering pairs, wide for an inversion coefficient near 1 at 23 uA
* XNR at W/L 40 keeps its overdrive near 60 mV at 23 uA, so the replica holds dn near 0.2 V there
* 0.3 um rather than 0.13 um: at 0.13 um the drain-induced shift moved dn by 30 mV between
* the ramp side and the dump side, which skewed rise against fall by 6 %
XPR ramp gate_pr pc VDD sg13_lv_pmos w=9u l=0.3u ng=1
XPD VSS gate_pd pc VDD sg13_lv_pmos w=9u l=0.3u ng=1
XNR ramp gate_nr dn VSS sg13_lv_nmos w=12u l=0.3u ng=1
XND VDD gate_nd dn VSS sg13_lv_nmos w=12u l=0.3u ng=1

* discharge on-level: XNR at 20 times its density, fed by I_ch/3.7 from the charge-side replica
* holds dn about 3 n U_T above VSS in weak inversion and 3.5 XNR overdrives above it at 20 uA
* it must not be fed from pb, because pb only conducts once von_n is up
XBNS1 von_n von_p bs11 VDD sg13_lv_pmos w=0.3u l=0.3u ng=1
XBNS2 bs11 von_p bs12 VDD sg13_lv_pmos w=0.3u l=0.3u ng=1
XBNS3 bs12 von_p bs13 VDD sg13_lv_pmos w=0.3u l=0.3u ng=1
XBNS4 bs13 von_p bs14 VDD sg13_lv_pmos w=0.3u l=0.3u ng=1
XBNS5 bs14 von_p bs15 VDD sg13_lv_pmos w=0.3u l=0.3u ng=1
XBNS6 bs15 von_p VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1
XBN1 von_n von_n bn1 VSS sg13_lv_nmos w=0.3u l=0.3u ng=1
XBN2 bn1 von_n VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1
XCBN von_n VSS cap_cmim w=18.3u l=18.3u

* charge on-level: XPR at about 40 times its density, fed by I_ch/3.7 from the I_ch diode
* keeps pc low enough for Pc's overdrive at 20 uA and high enough for XPR at 100 nA
* each edge of the pair drivers pumps gate charge into von_p and out of von_n, and only
* the replica current restores them, so it is I_ch/3.7 rather than the I_ch/7 first tried
XBPS1 von_p nb bs1 VSS sg13_lv_nmos w=3u l=0.13u ng=6
XBPS2 bs1 nb bs2 VSS sg13_lv_nmos w=3u l=0.13u ng=6
XBPS3 bs2 nb bs3 VSS sg13_lv_nmos w=3u l=0.13u ng=6
XBPS4 bs3 nb VSS VSS sg13_lv_nmos w=3u l=0.13u ng=6
XBP1 von_p von_p bp1 VDD sg13_lv_pmos w=0.3u l=0.3u ng=1
XBP2 bp1 von_p bp2 VDD sg13_lv_pmos w=0.3u l=0.3u ng=1
XBP3 bp2 von_p bp3 VDD sg13_lv_pmos w=0.3u l=0.3u ng=1
XBP4 bp3 von_p bp4 VDD sg13_lv_pmos w=0.3u l=0.3u ng=1
XBP5 bp4 von_p bp5 VDD sg13_lv_pmos w=0.3u l=0.3u ng=1
XBP6 bp5 von_p VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1
XCBP von_p VDD cap_cmim w=18.3u l=18.3u

.ends steer
