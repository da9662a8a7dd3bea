* drawn core

.subckt core IN q ICH IHY TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

XDACA ICH pc TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS trim_dac
XDACB ICH db TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS trim_dac
XMIR db dn nn von_n von_p VDD VSS ramp_mirror
XSTEER IN cmp cmpb q qb pc dn ramp von_n von_p ICH vt vh vd VDD VSS steer
XCMP ramp ref vh vl q qb cmp cmpb IHY VDD VSS comparator
XDIV IHY vt vh vl vd VDD VSS divider
XCAP ramp VSS ramp_cap

* estimated wire loads of the stop-path floorplan, removed once the core is drawn again and extracted
* the ramp keeps the 13 fF of the last extraction, pc and dn take their 10 fF budget
CW_RAMP ramp VSS 13f
CW_DN dn VSS 10f
CW_PC pc VSS 10f
CW_DB db VSS 20f
CW_NN nn VSS 20f
CW_REF ref VSS 3f
CW_CMP cmp VSS 3f
CW_CMPB cmpb VSS 3f
CW_Q q VSS 3f
CW_QB qb VSS 3f
CW_VONN von_n VSS 4f
CW_VONP von_p VSS 4f

.ends core
