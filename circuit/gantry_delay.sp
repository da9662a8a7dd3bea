* delay cell

.subckt gantry_delay IN OUT ICH IHY TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

XBIAS ICH IHY VDD VSS ramp_bias
XCORE IN q ICH IHY TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS core
XBUF q OUT VDD VSS out_buffer

* estimated wire loads between the core and the blocks outside it
CW_ICH ICH VSS 20f
CW_IHY IHY VSS 5f
CW_Q q VSS 3f
CW_IN IN VSS 2f
CW_OUT OUT VSS 2f

.ends gantry_delay
