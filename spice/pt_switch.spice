.subckt pt_switch G SW VSS

* SWITCH ARRAY
* The width is set by the C_ds budget (0.85 pF with the drawn drain wiring),
* so R_on is whatever that width gives. Drains take the inner strips of each
* row, so every drain strip is shared by two fingers.
* row 1: 36 fingers of 22.5 um
XROW1 SW G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=810 l=0.5 nf=36 ad=117.45 as=123.98 pd=820.44 ps=866.02
* row 2: 36 fingers of 22.5 um
XROW2 SW G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=810 l=0.5 nf=36 ad=117.45 as=123.98 pd=820.44 ps=866.02
.ends
