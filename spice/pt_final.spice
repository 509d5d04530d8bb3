.subckt pt_final Q G VDD VSS

* STAGE 7
XN7 B Q VSS VSS sky130_fd_pr__nfet_01v8 w=180 l=0.15 nf=24 ad=26.1 as=28.27 pd=187 ps=202.5
XP7_1 B Q VDD VDD sky130_fd_pr__pfet_01v8 w=225 l=0.15 nf=30 ad=32.62 as=34.8 pd=233.7 ps=249.3
XP7_2 B Q VDD VDD sky130_fd_pr__pfet_01v8 w=225 l=0.15 nf=30 ad=32.62 as=34.8 pd=233.7 ps=249.3

* STAGE 8
* Sized for 20-80 % edges under 40 ps at ss_hot into the switch gate (about
* 3 pF with the Miller step). Wide devices are split into instances of at most
* 255 um, because ngspice picks the model bin from the total width and the
* widest bin ends at 1010 um.
XN8_1 G B VSS VSS sky130_fd_pr__nfet_01v8 w=195 l=0.15 nf=26 ad=28.27 as=30.45 pd=202.5 ps=218.1
XN8_2 G B VSS VSS sky130_fd_pr__nfet_01v8 w=195 l=0.15 nf=26 ad=28.27 as=30.45 pd=202.5 ps=218.1
XP8_1 G B VDD VDD sky130_fd_pr__pfet_01v8 w=255 l=0.15 nf=34 ad=36.97 as=39.15 pd=264.9 ps=280.4
XP8_2 G B VDD VDD sky130_fd_pr__pfet_01v8 w=255 l=0.15 nf=34 ad=36.97 as=39.15 pd=264.9 ps=280.4
XP8_3 G B VDD VDD sky130_fd_pr__pfet_01v8 w=255 l=0.15 nf=34 ad=36.97 as=39.15 pd=264.9 ps=280.4
XP8_4 G B VDD VDD sky130_fd_pr__pfet_01v8 w=255 l=0.15 nf=34 ad=36.97 as=39.15 pd=264.9 ps=280.4

* DECOUPLING
* 24 units, 43 pF. A G rising edge takes about 7.5 pC in some 50 ps, and with a
* 0.5 ohm, 0.5 nH feed this holds the local rail within about 80 mV at tt.
XC1 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC6 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC7 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC8 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC9 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC10 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC11 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC12 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC13 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC14 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC15 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC16 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC17 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC18 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC19 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC20 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC21 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC22 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC23 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC24 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* WIRE ESTIMATES
CWIRE_B B VSS 50f
* strap from the final stage along the switch gate fingers
CWIRE_G G VSS 150f
.ends
