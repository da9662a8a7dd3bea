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
* each replica's drain current is compared with PR units, and four times the difference drives
* a shunt on its rail; the steering gates' charge (0.31 I_ch into von_p and 0.13 I_ch out of
* von_n at levels of 1.5 delays) then moves the replica's current by an eighth of that

* discharge side: XBN puts its 2 units into vd, which lifts every tap
XBN nbc von_n vd VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCBN von_n VDD cap_cmim w=45u l=45u
* cascode from vt, so XBN's drain stays 0.2 V to 0.5 V above vd, as when it was a diode
XNC nbd vt nbc VSS sg13_lv_nmos w=8u l=1u ng=4
* XBN's current read by a PMOS diode and copied twice into nq, against 5 units out of it
XNDD nbd nbd VDD VDD sg13_lv_pmos w=4u l=1u ng=2
XNDM nq nbd VDD VDD sg13_lv_pmos w=8u l=1u ng=4
XNSK1 nq sg nsk1 VSS sg13_lv_nmos w=1.68u l=0.13u ng=3
XNSK2 nsk1 sg nsk2 VSS sg13_lv_nmos w=1.68u l=0.13u ng=3
XNSK3 nsk2 sg nsk3 VSS sg13_lv_nmos w=1.68u l=0.13u ng=3
XNSK4 nsk3 sg VSS VSS sg13_lv_nmos w=1.68u l=0.13u ng=3
* the unit left over, 4 times on the rail: a fall of XBN's current lifts the shunt's
* 1.3 squares: lv PMOS leak about 1 nA a square at fast_hot, and with no I_ch 8 squares held
* von_n at 0.27 V, so the ramp current rose from 3.6 nA to 8.2 nA
XNGD nq nq VDD VDD sg13_lv_pmos w=0.5u l=1.5u ng=1
XNSH von_n nq VDD VDD sg13_lv_pmos w=2u l=1.5u ng=1
* the shunt's 4 units at rest taken out of von_n
XNDK1 von_n sg ndk1 VSS sg13_lv_nmos w=1.34u l=0.13u ng=2
XNDK2 ndk1 sg ndk2 VSS sg13_lv_nmos w=1.34u l=0.13u ng=2
XNDK3 ndk2 sg ndk3 VSS sg13_lv_nmos w=1.34u l=0.13u ng=2
XNDK4 ndk3 sg VSS VSS sg13_lv_nmos w=1.34u l=0.13u ng=2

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

* charge side: XBP's 3 units out of vt, fed by three PR units
XBPS1 vt pb VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XBPS2 vt pb VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XBPS3 vt pb VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XBP prd von_p vt VDD sg13_lv_pmos w=1.08u l=0.3u ng=1
XCBP von_p VSS cap_cmim w=45u l=45u
* XBP's current read by a stack diode, which leaves XBP 0.2 V to 0.55 V below vt, and copied
* twice out of pg against 7 PR units
XRD1 prd prd rd1 VSS sg13_lv_nmos w=2u l=0.13u ng=4
XRD2 rd1 prd rd2 VSS sg13_lv_nmos w=2u l=0.13u ng=4
XRD3 rd2 prd rd3 VSS sg13_lv_nmos w=2u l=0.13u ng=4
XRD4 rd3 prd VSS VSS sg13_lv_nmos w=2u l=0.13u ng=4
XRM1 pg prd rm1 VSS sg13_lv_nmos w=4u l=0.13u ng=8
XRM2 rm1 prd rm2 VSS sg13_lv_nmos w=4u l=0.13u ng=8
XRM3 rm2 prd rm3 VSS sg13_lv_nmos w=4u l=0.13u ng=8
XRM4 rm3 prd VSS VSS sg13_lv_nmos w=4u l=0.13u ng=8
XPGS1 pg pb VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XPGS2 pg pb VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XPGS3 pg pb VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XPGS4 pg pb VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XPGS5 pg pb VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XPGS6 pg pb VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XPGS7 pg pb VDD VDD sg13_lv_pmos w=2u l=10u ng=1
* the unit left over, 4 times on the rail: a fall of XBP's current lifts the shunt's
* 0.13 um segments, so the shunt is off at zero V_GS at fast_hot
XPGD1 pg pg pgd1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPGD2 pgd1 pg pgd2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPGD3 pgd2 pg pgd3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPGD4 pgd3 pg VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPSH1 von_p pg psh1 VSS sg13_lv_nmos w=2u l=0.13u ng=4
XPSH2 psh1 pg psh2 VSS sg13_lv_nmos w=2u l=0.13u ng=4
XPSH3 psh2 pg psh3 VSS sg13_lv_nmos w=2u l=0.13u ng=4
XPSH4 psh3 pg VSS VSS sg13_lv_nmos w=2u l=0.13u ng=4
* the shunt's 4 units at rest put into von_p
XPUS1 von_p pb VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XPUS2 von_p pb VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XPUS3 von_p pb VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XPUS4 von_p pb VDD VDD sg13_lv_pmos w=2u l=10u ng=1

* reference for the discharge side's sinks, fed by three PR units
* 0.13 um segments, so the sinks stay off at zero V_GS at fast_hot
XSUS1 sg pb VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XSUS2 sg pb VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XSUS3 sg pb VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XSD1 sg sg sd1 VSS sg13_lv_nmos w=1u l=0.13u ng=2
XSD2 sd1 sg sd2 VSS sg13_lv_nmos w=1u l=0.13u ng=2
XSD3 sd2 sg sd3 VSS sg13_lv_nmos w=1u l=0.13u ng=2
XSD4 sd3 sg VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2

.ends steer
