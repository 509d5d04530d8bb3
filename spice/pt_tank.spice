.subckt pt_tank RFOUT X VSS

* C_DC, 16 units of 30 x 30 um, about 29 pF
* 2.3 ohm at 2.4 GHz, and with the 15 nH choke a feed resonance near 240 MHz
Xcdc0 X RFOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcdc1 X RFOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcdc2 X RFOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcdc3 X RFOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcdc4 X RFOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcdc5 X RFOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcdc6 X RFOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcdc7 X RFOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcdc8 X RFOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcdc9 X RFOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcdc10 X RFOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcdc11 X RFOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcdc12 X RFOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcdc13 X RFOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcdc14 X RFOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcdc15 X RFOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* C_P, 0.93 pF: the closed form's C_P + C (7.70 pF) less the extracted bank's 6.25 pF
* midpoint, and about 0.5 pF of wiring and switch capacitance at X and RFOUT
Xcp0 RFOUT VSS sky130_fd_pr__cap_mim_m3_1 w=15.1 l=15.1
Xcp1 RFOUT VSS sky130_fd_pr__cap_mim_m3_1 w=15.1 l=15.1

Xlp RFOUT VSS pt_coil l=0.663n       ; L_P of the closed form, Q_P = 5 at R = 50 ohm

* WIRE ESTIMATES
Cwire_out RFOUT VSS 150f   ; C_DC bottom plates over substrate and the pad route
.ends pt_tank
