* drawn core

.subckt core IN q ICH IHY TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

XDACA ICH pc TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS trim_dac
XDACB ICH db TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS trim_dac
XMIR db dn nn von_n von_p VDD VSS ramp_mirror
XSTEER IN cmp cmpb q qb pc dn ramp von_n von_p ICH vt vh vd VDD VSS steer
XCMP ramp ref vh vl q qb cmp cmpb IHY VDD VSS comparator
XDIV IHY vt vh vl vd VDD VSS divider
XCAP ramp VSS ramp_cap

.ends core
