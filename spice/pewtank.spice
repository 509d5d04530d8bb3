.subckt pewtank CLK EN DUTY0 DUTY1 DUTY2 DUTY3 CTRIM0 CTRIM1 CTRIM2 RFOUT VDD VDDPA VSS
Xcore CLK EN DUTY0 DUTY1 DUTY2 DUTY3 CTRIM0 CTRIM1 CTRIM2 X SW VDD VSS pewtank_core
Xcoil X SW pt_coil l=0.347n            ; L of the closed form at D = 0.40, R = 50 ohm
Xchoke VDDPA X pt_choke l=15n
Xtank RFOUT X VSS pt_tank

* WIRE ESTIMATES
Cwire_x X VSS 60f      ; drain node X between coil, bank, choke and C_DC
.ends pewtank
