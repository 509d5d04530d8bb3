.subckt pt_predrv P Q VDD VSS

* STAGE 1
* fixed, the duty generator is sized to drive exactly this
XN1 A1 P VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP1 A1 P VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* STAGE 2
* Eight stages at an even taper of about 1.83 from stage 1 to the 630 um of
* stage 7 in pt_final. The earlier taper of 1.75 ended in a stage 8 at a fanout
* of 3.7, which lost pulses below 0.28 of the period at ss_hot. Stages with a
* narrow high pulse at the output have a P/N ratio of 2.4 and the others 2.15,
* which favours the device that starts each narrow pulse.
XN2 A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
XP2 A2 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58

* STAGE 3
XN3 A3 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.33 l=0.15 nf=1 ad=1.546 as=1.546 pd=11.24 ps=11.24
XP3 A3 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=11.47 l=0.15 nf=2 ad=1.663 as=3.326 pd=12.05 ps=24.1

* STAGE 4
XN4 A4 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=9.03 l=0.15 nf=1 ad=2.619 as=2.619 pd=18.64 ps=18.64
XP4 A4 A3 VDD VDD sky130_fd_pr__pfet_01v8 w=21.67 l=0.15 nf=4 ad=3.142 as=4.713 pd=22.83 ps=34.25

* STAGE 5
XN5 A5 A4 VSS VSS sky130_fd_pr__nfet_01v8 w=17.87 l=0.15 nf=2 ad=2.591 as=5.182 pd=18.45 ps=36.9
XP5 A5 A4 VDD VDD sky130_fd_pr__pfet_01v8 w=38.43 l=0.15 nf=6 ad=5.572 as=7.43 pd=40.17 ps=53.56

* STAGE 6
XN6 A6 A5 VSS VSS sky130_fd_pr__nfet_01v8 w=30.29 l=0.15 nf=4 ad=4.392 as=6.588 pd=31.45 ps=47.18
XP6 A6 A5 VDD VDD sky130_fd_pr__pfet_01v8 w=72.71 l=0.15 nf=8 ad=10.54 as=13.18 pd=75.03 ps=93.79

* STAGE 7
XN7 A7 A6 VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=8 ad=8.7 as=10.88 pd=62.32 ps=77.9
XP7 A7 A6 VDD VDD sky130_fd_pr__pfet_01v8 w=129 l=0.15 nf=14 ad=18.7 as=21.38 pd=133.1 ps=152.1

* STAGE 8
* A P/N ratio of 2.0 narrows the pulse at Q, which takes back the widening of
* the stages before it and of stages 7 and 8 in pt_final.
XN8 Q A7 VSS VSS sky130_fd_pr__nfet_01v8 w=115 l=0.15 nf=14 ad=16.67 as=19.06 pd=119.1 ps=136.1
XP8 Q A7 VDD VDD sky130_fd_pr__pfet_01v8 w=230 l=0.15 nf=26 ad=33.35 as=35.92 pd=237.5 ps=255.8

* WIRE ESTIMATES
CWIRE_A1 A1 VSS 2f
CWIRE_A2 A2 VSS 2f
CWIRE_A3 A3 VSS 2f
CWIRE_A4 A4 VSS 4f
CWIRE_A5 A5 VSS 7f
CWIRE_A6 A6 VSS 12f
CWIRE_A7 A7 VSS 20f
CWIRE_Q Q VSS 40f
.ends
