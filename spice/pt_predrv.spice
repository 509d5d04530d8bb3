.subckt pt_predrv P Q VDD VSS

* Six stages at a taper of about 2.2. With four stages at a taper of 3 the inner
* edges took about 90 ps at ss_hot, and pulses of 0.36 of the period or less
* reached G only as runts. P/N ratios of 2.4 to 2.7 hold the duty shift small.

* STAGE 1
* fixed, the duty generator is sized to drive exactly this
XN1 A1 P VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP1 A1 P VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* STAGE 2
XN2 A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
XP2 A2 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* STAGE 3
XN3 A3 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XP3 A3 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* STAGE 4
XN4 A4 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=16.5 l=0.15 nf=2 ad=2.392 as=4.785 pd=17.08 ps=34.16
XP4 A4 A3 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* STAGE 5
XN5 A5 A4 VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
XP5 A5 A4 VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1

* STAGE 6
XN6 Q A5 VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
XP6 Q A5 VDD VDD sky130_fd_pr__pfet_01v8 w=195 l=0.15 nf=26 ad=28.27 as=30.45 pd=202.5 ps=218.1

* WIRE ESTIMATES
CWIRE_A1 A1 VSS 2f
CWIRE_A2 A2 VSS 4f
CWIRE_A3 A3 VSS 8f
CWIRE_A4 A4 VSS 15f
CWIRE_A5 A5 VSS 25f
CWIRE_Q Q VSS 40f
.ends
