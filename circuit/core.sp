* drawn core

.subckt core IN q nb pbh TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

XDACA nb da VDD TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS trim_dac
XDACB nb dn VDD TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS trim_dac
XMIR da pb pc von_n VDD VSS ramp_mirror
XSTEER IN cmp q qb pc dn ramp von_n von_p nb VDD VSS steer
XCMP ramp ref vh vl q qb cmp pbh VDD VSS comparator
XDIV pbh vh vl VDD VSS divider
XCAP ramp VSS ramp_cap

* estimated wire loads, removed once the core is drawn and extracted
CW_RAMP ramp VSS 4f
CW_DN dn VSS 4f
CW_PC pc VSS 4f
CW_DA da VSS 3f
CW_PB pb VSS 6f
CW_NB nb VSS 20f
CW_REF ref VSS 3f
CW_CMP cmp VSS 3f
CW_Q q VSS 5f
CW_QB qb VSS 4f
CW_VONN von_n VSS 4f
CW_VONP von_p VSS 4f
CW_PBH pbh VSS 8f

.ends core
