.subckt pt_final Q G RUN LOW VDD VSS

* HEADER
* 3 mm, because the header's drop during a G rising edge sets most of the edge
* time left above an ideal rail at ss_hot. Instances stay below 255 um so ngspice
* bins them like the final stages. Forty fingers of 6.25 um keep them on the grid.
XHEAD VDDG HG VDD VDD sky130_fd_pr__pfet_01v8 w=250 l=0.15 nf=40 ad=36.25 as=38.06 pd=261.6 ps=274.7 m=12 mult=12

* RAMP
* HG is pulled down by a constant current through the Miller capacitor from VDDG, so
* VDDG rises at I/C whatever the header's threshold and load. The same loop pulls HG up
* at a larger current when RUN falls, against the pull-down below.
XRAMP_C VDDG HG sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35 m=4 mf=4  ; 4 pF in four units, with the header's C_gd about 5 pF
XREF_R VDD REF VSS sky130_fd_pr__res_high_po_0p35 l=20  ; about 21 kohm, 50 uA reference
XREF_N REF REF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF_C REF VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XDN_SRC DN_TAIL REF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8  ; eight units, about 340 uA at tt
XDN_SW HG RUN DN_TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FAST START
* Until the header conducts, a current five times the ramp's takes HG through the
* header's dead band, so the ramp starts within about 3 ns of RUN. A replica of the
* header ends it, not LOW, because LOW's threshold lets VDDG step to about 1 V first
* and that step rings the feed resonance.
* DET carries about 35 fF of drawn wiring. With the replica at 1/3000 it rose too late, the
* fast start ran on and VDDG's rise at ff_cold fell from 17 to 10 ns, so the replica is ten
* times larger and trips at a lower header current.
XFAST_SRC FAST_TAIL REF VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8 ad=7.83 as=10.44 pd=58.6 ps=78.1
XFAST_SW1 HG RUN FAST_MID VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFAST_SW2 FAST_MID DET_B FAST_TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDET_P DET HG VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16  ; header replica, 1/300
XDET_N DET REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; about 5 uA, trips near 1.6 mA in the header
XDETB_P DET_B DET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDETB_N DET_B DET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB_N PBIAS REF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB_P PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUP_SRC UP_TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=48 mult=48  ; 48 units, about 1.8 mA at tt
XUP_SW HG RUN UP_TAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* RAMP END
* In deep triode the header needs a large gate swing for the last few tens of mV,
* so once HG is below about 0.65 V it is pulled to ground at once.
XEND_P END HG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; trips near 0.65 V, below the ramp's plateau
XEND_N END HG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSNAP_SW1 HG RUN SNAP_MID VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16  ; takes the 3 mm header's gate down within a few ns
XSNAP_SW2 SNAP_MID END VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16

* PULL-DOWN AND CLAMP
* With the clock stopped the stages draw only leakage, so VDDG is discharged here.
* The clamp holds G once VDDG is down, when stage 8 can no longer drive it.
XRUNB_P RUN_B RUN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRUNB_N RUN_B RUN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPULL VDDG RUN_B VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.07 pd=183.3 ps=190.3  ; outruns the ramp-down with no load
* SENSE carries about 65 fF of drawn wiring, so its pair runs at many times the first
* cut's current, the pull-up relatively stronger; at the first cut's current LOW came about
* 30 ns late after a stopped clock and the restart missed its recovery.
XSENSE_N SENSE VDDG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; low threshold, so LOW rises near 0.65 V at tt
XSENSE_P SENSE VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSENSEB_P SENSE_B SENSE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSENSEB_N SENSE_B SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOW_P LOW SENSE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOW_N LOW SENSE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOLD_P1 HOLD_MID RUN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XHOLD_P2 HOLD LOW_B HOLD_MID VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XHOLD_N1 HOLD RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOLD_N2 HOLD LOW_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOWB_P LOW_B LOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOWB_N LOW_B LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLAMP G HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.9 ps=34.4  ; about 50 ohm against X's ring through C_gd

* STAGE 7
* Fed from VDD, not VDDG. On a low VDDG the stage's weak high level left stage 8
* unable to pull G down, so G sat near VDDG for several ns while VDDG passed VDD/2.
* With the full swing at B, G pulses at every height of the ramp.
XN7 B Q VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=32 ad=34.8 as=36.97 pd=249.5 ps=265.1  ; sets G's rising edge
XP7_1 B Q VDD VDD sky130_fd_pr__pfet_01v8 w=225 l=0.15 nf=30 ad=32.62 as=34.8 pd=233.7 ps=249.3
XP7_2 B Q VDD VDD sky130_fd_pr__pfet_01v8 w=225 l=0.15 nf=30 ad=32.62 as=34.8 pd=233.7 ps=249.3

* STAGE 8
* Sized for 20-80 % edges under 40 ps at ss_hot into the switch gate (about
* 3 pF with the Miller step). Wide devices are split into instances of at most
* 255 um, because ngspice picks the model bin from the total width and the
* widest bin ends at 1010 um.
XN8_1 G B VSS VSS sky130_fd_pr__nfet_01v8 w=195 l=0.15 nf=26 ad=28.27 as=30.45 pd=202.5 ps=218.1
XN8_2 G B VSS VSS sky130_fd_pr__nfet_01v8 w=195 l=0.15 nf=26 ad=28.27 as=30.45 pd=202.5 ps=218.1
XP8_1 G B VDDG VDDG sky130_fd_pr__pfet_01v8 w=255 l=0.15 nf=34 ad=36.97 as=39.15 pd=264.9 ps=280.4
XP8_2 G B VDDG VDDG sky130_fd_pr__pfet_01v8 w=255 l=0.15 nf=34 ad=36.97 as=39.15 pd=264.9 ps=280.4
XP8_3 G B VDDG VDDG sky130_fd_pr__pfet_01v8 w=255 l=0.15 nf=34 ad=36.97 as=39.15 pd=264.9 ps=280.4
XP8_4 G B VDDG VDDG sky130_fd_pr__pfet_01v8 w=255 l=0.15 nf=34 ad=36.97 as=39.15 pd=264.9 ps=280.4

* VDDG DECOUPLING
* 40 units, 72 pF, undamped and next to the stages. A G rising edge takes about 7.5 pC
* in some 50 ps, which the header cannot supply, so this sets the dip on VDDG.
* The thin-oxide units sit under the MIM and add about 100 pF.
XCG VDDG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=40 mf=40
XCGM VSS VDDG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1200 mult=1200  ; 2 um channels, so about 10 ps behind the MIM

* VDD DAMPING
* The VDD bond wire resonates with the rail near 1 GHz. A 3 ohm branch near the
* resonance's impedance keeps its Q near 2, and is too slow to help a G edge.
XDAMP_R VDD DAMP sky130_fd_pr__res_generic_po w=26.5 l=1.65  ; 3.0 ohm, at the generator's shortest length
XCD DAMP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=40 mf=40  ; 40 units, 72 pF
.ends
