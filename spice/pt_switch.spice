.subckt pt_switch G SW VSS

* SWITCH ARRAY
* 10 x 8 fingers of 22.5 um, 1.8 mm in all. The width is set by the C_ds budget
* (0.85 pF with the drain wiring), so R_on is whatever that width gives.
* Fingers wider than 20 um keep the model bin the same whether ngspice bins on
* total or per-finger width. Drains are shared inside each row, sources outside.
XM1 SW G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=180 l=0.5 nf=8 ad=26.1 as=32.62 pd=182.3 ps=227.9
XM2 SW G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=180 l=0.5 nf=8 ad=26.1 as=32.62 pd=182.3 ps=227.9
XM3 SW G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=180 l=0.5 nf=8 ad=26.1 as=32.62 pd=182.3 ps=227.9
XM4 SW G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=180 l=0.5 nf=8 ad=26.1 as=32.62 pd=182.3 ps=227.9
XM5 SW G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=180 l=0.5 nf=8 ad=26.1 as=32.62 pd=182.3 ps=227.9
XM6 SW G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=180 l=0.5 nf=8 ad=26.1 as=32.62 pd=182.3 ps=227.9
XM7 SW G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=180 l=0.5 nf=8 ad=26.1 as=32.62 pd=182.3 ps=227.9
XM8 SW G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=180 l=0.5 nf=8 ad=26.1 as=32.62 pd=182.3 ps=227.9
XM9 SW G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=180 l=0.5 nf=8 ad=26.1 as=32.62 pd=182.3 ps=227.9
XM10 SW G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=180 l=0.5 nf=8 ad=26.1 as=32.62 pd=182.3 ps=227.9

* WIRE ESTIMATE
* drain comb on li and m1 plus the upper-metal run to the coil
CWIRE_SW SW VSS 0.12p
.ends
