.subckt pt_capbank X C0 C1 C2 VDD VSS

* FIXED CAPACITOR
XCF X VSS sky130_fd_pr__cap_mim_m3_1 w=21.7 l=21.7 $ one unit cell, 0.95 pF, the compensating C

* CODE BUFFERS
XNA0 CB0 C0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, the load is a 34 kohm gate resistor
XPA0 CB0 C0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB0 G0 CB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB0 G0 CB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA1 CB1 C1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA1 CB1 C1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB1 G1 CB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB1 G1 CB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA2 CB2 C2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA2 CB2 C2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB2 G2 CB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB2 G2 CB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* UNIT CELLS
* Every cell is one MIM unit switched to VSS. Bit 0 has cell 0, bit 1 cells 1A and 1B,
* bit 2 cells 2A to 2D.
* Each switch is 68 fingers of 25 um, one instance with m=68 because the layout extracts
* every finger as a device of its own. The kit gives every MOS instance a fixed 50 ohm body
* network whatever its width, so wider fingers lower the off-state Q. At 25 um it stays
* far above the on-state Q, while the extracted bank has a fifth of the devices of 5 um
* fingers.
* The gate resistor lets the gate float at 2.4 GHz, which takes C_gs in series with C_gd
* and lowers the off capacitance. An off gate then swings about 0.4 V with the drain.
* The bias resistor holds an off floating node at VDD. The off switch leaks a few uA at the
* drain peaks, which pulls the node's mean down by that current times this resistor, so it
* must not grow much above 34 kohm.

* CELL 0
XC0 X F0 sky130_fd_pr__cap_mim_m3_1 w=21.7 l=21.7 $ 0.55 pF step at tt, still 3.3 pF of span at ff_cold
XRB0 VDD F0 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=30 $ 34 kohm, about 50 uA while the cell is on
XRG0 G0 GS0 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=30 $ far above the gate's reactance at 2.4 GHz
XM0 F0 GS0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 nf=1 m=68 mult=68 ad=3.625 as=3.84 pd=25.29 ps=26.78 $ 1.7 mm a cell keeps the bank Q above 20 at ss_hot

* CELL 1A
XC1A X F1A sky130_fd_pr__cap_mim_m3_1 w=21.7 l=21.7
XRB1A VDD F1A VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=30
XRG1A G1 GS1A VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=30
XM1A F1A GS1A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 nf=1 m=68 mult=68 ad=3.625 as=3.84 pd=25.29 ps=26.78

* CELL 1B
XC1B X F1B sky130_fd_pr__cap_mim_m3_1 w=21.7 l=21.7
XRB1B VDD F1B VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=30
XRG1B G1 GS1B VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=30
XM1B F1B GS1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 nf=1 m=68 mult=68 ad=3.625 as=3.84 pd=25.29 ps=26.78

* CELL 2A
XC2A X F2A sky130_fd_pr__cap_mim_m3_1 w=21.7 l=21.7
XRB2A VDD F2A VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=30
XRG2A G2 GS2A VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=30
XM2A F2A GS2A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 nf=1 m=68 mult=68 ad=3.625 as=3.84 pd=25.29 ps=26.78

* CELL 2B
XC2B X F2B sky130_fd_pr__cap_mim_m3_1 w=21.7 l=21.7
XRB2B VDD F2B VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=30
XRG2B G2 GS2B VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=30
XM2B F2B GS2B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 nf=1 m=68 mult=68 ad=3.625 as=3.84 pd=25.29 ps=26.78

* CELL 2C
XC2C X F2C sky130_fd_pr__cap_mim_m3_1 w=21.7 l=21.7
XRB2C VDD F2C VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=30
XRG2C G2 GS2C VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=30
XM2C F2C GS2C VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 nf=1 m=68 mult=68 ad=3.625 as=3.84 pd=25.29 ps=26.78

* CELL 2D
XC2D X F2D sky130_fd_pr__cap_mim_m3_1 w=21.7 l=21.7
XRB2D VDD F2D VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=30
XRG2D G2 GS2D VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=30
XM2D F2D GS2D VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 nf=1 m=68 mult=68 ad=3.625 as=3.84 pd=25.29 ps=26.78

.ends pt_capbank
