.subckt pt_predrv P Q VDD VSS

* STAGE 1
* fixed, the duty generator is sized to drive exactly this
XN1 A1 P VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP1 A1 P VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* STAGE 2
* Eight stages at a taper of about 1.8, because six at 2.2 lost pulses of 0.30
* of the period at ss_hot. Stages with a narrow high pulse at the output have a
* P/N ratio of 2.4 and the others 2.15, which favours the device that starts
* each narrow pulse.
XN2 A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XP2 A2 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=4.1 l=0.15 nf=1 ad=1.189 as=1.189 pd=8.78 ps=8.78

* STAGE 3
XN3 A3 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=3.25 l=0.15 nf=1 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
XP3 A3 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* STAGE 4
XN4 A4 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=5.3 l=0.15 nf=1 ad=1.537 as=1.537 pd=11.18 ps=11.18
XP4 A4 A3 VDD VDD sky130_fd_pr__pfet_01v8 w=12.7 l=0.15 nf=1 ad=3.683 as=3.683 pd=25.98 ps=25.98

* STAGE 5
XN5 A5 A4 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP5 A5 A4 VDD VDD sky130_fd_pr__pfet_01v8 w=21.5 l=0.15 nf=2 ad=3.1175 as=6.235 pd=22.08 ps=44.16

* STAGE 6
XN6 A6 A5 VSS VSS sky130_fd_pr__nfet_01v8 w=16.2 l=0.15 nf=2 ad=2.349 as=4.698 pd=16.78 ps=33.56
XP6 A6 A5 VDD VDD sky130_fd_pr__pfet_01v8 w=38.9 l=0.15 nf=4 ad=5.6405 as=8.4607 pd=40.06 ps=60.09

* STAGE 7
XN7 A7 A6 VSS VSS sky130_fd_pr__nfet_01v8 w=30.6 l=0.15 nf=4 ad=4.437 as=6.6555 pd=31.76 ps=47.64
XP7 A7 A6 VDD VDD sky130_fd_pr__pfet_01v8 w=65.8 l=0.15 nf=8 ad=9.541 as=11.9262 pd=68.12 ps=85.15

* STAGE 8
* A P/N ratio of 2.0 narrows the pulse at Q, which takes back the widening of
* the stages before it and of stages 7 and 8 in pt_final.
XN8 Q A7 VSS VSS sky130_fd_pr__nfet_01v8 w=56.4 l=0.15 nf=6 ad=8.178 as=10.904 pd=58.14 ps=77.52
XP8 Q A7 VDD VDD sky130_fd_pr__pfet_01v8 w=112 l=0.15 nf=14 ad=16.24 as=18.56 pd=116.06 ps=132.64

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
