* switch stage

.subckt steer IN cmp cmpb q qb pc dn ramp von_n von_p pb vt vh vd VDD VSS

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

* charge enable, IN high, q low and the ramp below the tap
* cmpb comes straight from the comparator, so the ramp stops without waiting for q
XAC1 nandc cmpb ac1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XAC2 ac1 IN ac2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XAC3 ac2 qb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XAC4 nandc cmpb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XAC5 nandc IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XAC6 nandc qb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XCHN chg nandc VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCHP chg nandc VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* discharge enable, IN low, q high and the ramp above the tap
XAD1 nandd cmp ad1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XAD2 ad1 inb ad2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XAD3 ad2 q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XAD4 nandd cmp VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XAD5 nandd inb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XAD6 nandd q VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XDSN dis nandd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDSP dis nandd VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* charge pair drivers, inverters whose low rail is von_p
* the pull-ups are 0.26 um long: at 0.13 um an off pull-up leaked 12 nA into von_p at
* fast_hot, more than the replica's 14 nA at 100 nA
* a transmission gate reaches von_p, which sits near VSS at 20 uA and near 0.6 V at 100 nA
XGRU gate_pr chg VDD VDD sg13_lv_pmos w=2u l=0.26u ng=1
XGRN gate_pr chg von_p VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGRP gate_pr nandc von_p VDD sg13_lv_pmos w=1u l=0.13u ng=1
XGDU gate_pd nandc VDD VDD sg13_lv_pmos w=2u l=0.26u ng=1
XGDN gate_pd nandc von_p VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGDP gate_pd chg von_p VDD sg13_lv_pmos w=1u l=0.13u ng=1

* discharge pair drivers, inverters whose high rail is von_n
XNRD gate_nr nandd VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRN gate_nr dis von_n VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNRP gate_nr nandd von_n VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNDD gate_nd dis VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNDN gate_nd nandd von_n VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNDP gate_nd dis von_n VDD sg13_lv_pmos w=1u l=0.13u ng=1

* steering pairs, wide for an inversion coefficient near 1 at 28 uA
XPR ramp gate_pr pc VDD sg13_lv_pmos w=9u l=0.3u ng=1
XPD dumpp gate_pd pc VDD sg13_lv_pmos w=9u l=0.3u ng=1

* 0.13 um keeps the halo threshold, so an off XNR leaks 0.3 nA off the ramp at fast_hot with dn
* 0.18 V above its gate, against 3.8 nA at 0.3 um, and its drain-induced shift is no larger
* 0.5 um fingers, as in the replica, so both sit at one threshold
XNR ramp gate_nr dn VSS sg13_lv_nmos w=6u l=0.13u ng=12
XND dumpn gate_nd dn VSS sg13_lv_nmos w=6u l=0.13u ng=12

* dumps near the level where each traverse ends, so the two sides of each pair leave dn and pc
* where the ramp side will hold them at the crossing and move no charge onto the ramp
* the discharge dump follows vh one V_GS down, near vl; with it near vh, dn moved about
* 9 mV a traverse on 100 fF and the fall ran 3 % long
XDF VDD vh dumpn VSS sg13_lv_nmos w=20u l=0.5u ng=1
XPF VSS VSS dumpp VDD sg13_lv_pmos w=20u l=0.5u ng=1

* on-levels: replicas of XNR and XPR at their density, with their sources on the divider
* taps vd and vt, so dn sits at vd and pc at vt
* the discharge replica needs two PR units against the drivers' leakage on von_n at fast_hot,
* and its current into vd lifts every tap; the charge replica is sunk to VSS through its own mirror
XBNS1 von_n pb VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XBNS2 von_n pb VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XBN von_n von_n vd VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCBN von_n VDD cap_cmim w=45u l=45u

* return of one unit from vd
* with vd eight R_1 units above VSS, the one unit left lifts vl and vh by 23 mV at 20 uA,
* 6 mV less than two units did at five
XVS von_v pb VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XVD1 von_v von_v vv1 VSS sg13_lv_nmos w=1u l=0.13u ng=2
XVD2 vv1 von_v vv2 VSS sg13_lv_nmos w=1u l=0.13u ng=2
XVD3 vv2 von_v vv3 VSS sg13_lv_nmos w=1u l=0.13u ng=2
XVD4 vv3 von_v VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2
XVK1 vd von_v vk1 VSS sg13_lv_nmos w=1u l=0.13u ng=2
XVK2 vk1 von_v vk2 VSS sg13_lv_nmos w=1u l=0.13u ng=2
XVK3 vk2 von_v vk3 VSS sg13_lv_nmos w=1u l=0.13u ng=2
XVK4 vk3 von_v VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2

XBPS1 vt pb VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XBPS2 vt pb VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XBPS3 vt pb VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XBP von_p von_p vt VDD sg13_lv_pmos w=1.08u l=0.3u ng=1
XCBP von_p VSS cap_cmim w=45u l=45u

* sink for the charge replica, fed by three more PR units
* 0.13 um segments, so it stays off at zero V_GS at fast_hot
XSUS1 sg pb VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XSUS2 sg pb VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XSUS3 sg pb VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XSD1 sg sg sd1 VSS sg13_lv_nmos w=1u l=0.13u ng=2
XSD2 sd1 sg sd2 VSS sg13_lv_nmos w=1u l=0.13u ng=2
XSD3 sd2 sg sd3 VSS sg13_lv_nmos w=1u l=0.13u ng=2
XSD4 sd3 sg VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2
XSK1 von_p sg sk1 VSS sg13_lv_nmos w=1u l=0.13u ng=2
XSK2 sk1 sg sk2 VSS sg13_lv_nmos w=1u l=0.13u ng=2
XSK3 sk2 sg sk3 VSS sg13_lv_nmos w=1u l=0.13u ng=2
XSK4 sk3 sg VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2

.ends steer
