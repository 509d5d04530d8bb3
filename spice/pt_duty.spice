.subckt pt_duty CLK EN D0 D1 D2 D3 LOW P RUN VDD VSS

* SUPPLY FILTER
* Both delay paths run from VDDF, so the drivers' ripple on VDD does not reach the
* delays, and the filter's drop moves both paths alike.
XFILT_R VDD VDDF sky130_fd_pr__res_generic_po w=4 l=1.3  ; 16 ohm, about 50 mV at 3 mA
XFILT_C1 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; 36 units, 65 pF, about 1 ns with the resistor
XFILT_C2 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C3 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C4 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C5 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C6 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C7 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C8 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C9 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C10 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C11 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C12 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C13 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C14 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C15 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C16 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C17 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C18 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C19 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C20 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C21 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C22 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C23 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C24 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C25 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C26 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C27 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C28 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C29 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C30 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C31 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C32 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C33 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C34 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C35 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFILT_C36 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* CLOCK BUFFER
XCLK_INP clkb CLK VDDF VDDF sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; drives the 12 um stretch precharge
XCLK_INN clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LEG BIAS
* A PMOS at full drive feeds each diode, so the leg current follows the PMOS
* precharge devices over corners and the stages keep their balance.
XBIAS_STRETCH_SRC bias_stretch VSS VDDF VDDF sky130_fd_pr__pfet_01v8 w=2.6 l=1 ad=0.754 as=0.754 pd=5.78 ps=5.78  ; 53 uA into four units, 13 uA a leg at tt
XBIAS_STRETCH0_SW bias_stretch VDDF bias_stretch_leg0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBIAS_STRETCH0_LEG bias_stretch_leg0 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBIAS_STRETCH1_SW bias_stretch VDDF bias_stretch_leg1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBIAS_STRETCH1_LEG bias_stretch_leg1 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBIAS_STRETCH2_SW bias_stretch VDDF bias_stretch_leg2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBIAS_STRETCH2_LEG bias_stretch_leg2 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBIAS_STRETCH3_SW bias_stretch VDDF bias_stretch_leg3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBIAS_STRETCH3_LEG bias_stretch_leg3 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBIAS_STRETCH_CAP bias_stretch VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12  ; decoupling
XBIAS_PATH_SRC bias_path VSS VDDF VDDF sky130_fd_pr__pfet_01v8 w=5.8 l=1 ad=1.682 as=1.682 pd=12.18 ps=12.18  ; 30 uA a leg at tt
XBIAS_PATH0_SW bias_path VDDF bias_path_leg0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBIAS_PATH0_LEG bias_path_leg0 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBIAS_PATH1_SW bias_path VDDF bias_path_leg1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBIAS_PATH1_LEG bias_path_leg1 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBIAS_PATH2_SW bias_path VDDF bias_path_leg2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBIAS_PATH2_LEG bias_path_leg2 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBIAS_PATH3_SW bias_path VDDF bias_path_leg3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBIAS_PATH3_LEG bias_path_leg3 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBIAS_PATH_CAP bias_path VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

XCLK_WIDEP clk_wide stretch_b VDDF VDDF sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; drives two precharge gates
XCLK_WIDEN clk_wide stretch_b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* STRETCH STAGE
* Its legs delay the falling edge of clk_wide and widen the starved stage's
* window. 58 legs keep a precharge window of about 100 ps at ss_cold, and the
* stretch grows with the slow corners, which lifts their duty.
XSTRETCH_PRE stretch clkb VDDF VDDF sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; well above the leg current it fights
XSTRETCH_CAS stretch VDDF stretch_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; keeps the legs in saturation
XSTRETCH0_SW stretch_tail VDDF stretch_leg0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; leg switch
XSTRETCH0_LEG stretch_leg0 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit leg, 1 um2 for matching
XSTRETCH1_SW stretch_tail VDDF stretch_leg1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH1_LEG stretch_leg1 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH2_SW stretch_tail VDDF stretch_leg2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH2_LEG stretch_leg2 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH3_SW stretch_tail VDDF stretch_leg3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH3_LEG stretch_leg3 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH4_SW stretch_tail VDDF stretch_leg4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH4_LEG stretch_leg4 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH5_SW stretch_tail VDDF stretch_leg5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH5_LEG stretch_leg5 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH6_SW stretch_tail VDDF stretch_leg6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH6_LEG stretch_leg6 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH7_SW stretch_tail VDDF stretch_leg7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH7_LEG stretch_leg7 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH8_SW stretch_tail VDDF stretch_leg8 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH8_LEG stretch_leg8 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH9_SW stretch_tail VDDF stretch_leg9 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH9_LEG stretch_leg9 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH10_SW stretch_tail VDDF stretch_leg10 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH10_LEG stretch_leg10 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH11_SW stretch_tail VDDF stretch_leg11 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH11_LEG stretch_leg11 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH12_SW stretch_tail VDDF stretch_leg12 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH12_LEG stretch_leg12 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH13_SW stretch_tail VDDF stretch_leg13 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH13_LEG stretch_leg13 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH14_SW stretch_tail VDDF stretch_leg14 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH14_LEG stretch_leg14 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH15_SW stretch_tail VDDF stretch_leg15 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH15_LEG stretch_leg15 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH16_SW stretch_tail VDDF stretch_leg16 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH16_LEG stretch_leg16 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH17_SW stretch_tail VDDF stretch_leg17 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH17_LEG stretch_leg17 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH18_SW stretch_tail VDDF stretch_leg18 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH18_LEG stretch_leg18 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH19_SW stretch_tail VDDF stretch_leg19 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH19_LEG stretch_leg19 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH20_SW stretch_tail VDDF stretch_leg20 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH20_LEG stretch_leg20 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH21_SW stretch_tail VDDF stretch_leg21 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH21_LEG stretch_leg21 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH22_SW stretch_tail VDDF stretch_leg22 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH22_LEG stretch_leg22 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH23_SW stretch_tail VDDF stretch_leg23 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH23_LEG stretch_leg23 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH24_SW stretch_tail VDDF stretch_leg24 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH24_LEG stretch_leg24 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH25_SW stretch_tail VDDF stretch_leg25 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH25_LEG stretch_leg25 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH26_SW stretch_tail VDDF stretch_leg26 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH26_LEG stretch_leg26 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH27_SW stretch_tail VDDF stretch_leg27 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH27_LEG stretch_leg27 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH28_SW stretch_tail VDDF stretch_leg28 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH28_LEG stretch_leg28 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH29_SW stretch_tail VDDF stretch_leg29 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH29_LEG stretch_leg29 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH30_SW stretch_tail VDDF stretch_leg30 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH30_LEG stretch_leg30 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH31_SW stretch_tail VDDF stretch_leg31 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH31_LEG stretch_leg31 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH32_SW stretch_tail VDDF stretch_leg32 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH32_LEG stretch_leg32 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH33_SW stretch_tail VDDF stretch_leg33 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH33_LEG stretch_leg33 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH34_SW stretch_tail VDDF stretch_leg34 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH34_LEG stretch_leg34 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH35_SW stretch_tail VDDF stretch_leg35 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH35_LEG stretch_leg35 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH36_SW stretch_tail VDDF stretch_leg36 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH36_LEG stretch_leg36 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH37_SW stretch_tail VDDF stretch_leg37 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH37_LEG stretch_leg37 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH38_SW stretch_tail VDDF stretch_leg38 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH38_LEG stretch_leg38 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH39_SW stretch_tail VDDF stretch_leg39 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH39_LEG stretch_leg39 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH40_SW stretch_tail VDDF stretch_leg40 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH40_LEG stretch_leg40 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH41_SW stretch_tail VDDF stretch_leg41 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH41_LEG stretch_leg41 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH42_SW stretch_tail VDDF stretch_leg42 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH42_LEG stretch_leg42 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH43_SW stretch_tail VDDF stretch_leg43 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH43_LEG stretch_leg43 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH44_SW stretch_tail VDDF stretch_leg44 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH44_LEG stretch_leg44 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH45_SW stretch_tail VDDF stretch_leg45 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH45_LEG stretch_leg45 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH46_SW stretch_tail VDDF stretch_leg46 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH46_LEG stretch_leg46 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH47_SW stretch_tail VDDF stretch_leg47 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH47_LEG stretch_leg47 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH48_SW stretch_tail VDDF stretch_leg48 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH48_LEG stretch_leg48 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH49_SW stretch_tail VDDF stretch_leg49 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH49_LEG stretch_leg49 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH50_SW stretch_tail VDDF stretch_leg50 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH50_LEG stretch_leg50 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH51_SW stretch_tail VDDF stretch_leg51 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH51_LEG stretch_leg51 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH52_SW stretch_tail VDDF stretch_leg52 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH52_LEG stretch_leg52 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH53_SW stretch_tail VDDF stretch_leg53 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH53_LEG stretch_leg53 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH54_SW stretch_tail VDDF stretch_leg54 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH54_LEG stretch_leg54 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH55_SW stretch_tail VDDF stretch_leg55 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH55_LEG stretch_leg55 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH56_SW stretch_tail VDDF stretch_leg56 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH56_LEG stretch_leg56 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH57_SW stretch_tail VDDF stretch_leg57 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTRETCH57_LEG stretch_leg57 bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTRETCH_CAP stretch VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2  ; sets the slope with the legs
XSTRETCH_INVP stretch_b stretch VDDF VDDF sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSTRETCH_INVN stretch_b stretch VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FIXED PATH
XFIXED_PRE fixed clk_wide VDDF VDDF sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XFIXED_CAS fixed VDDF fixed_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFIXED0_SW fixed_tail VDDF fixed_leg0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED0_LEG fixed_leg0 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED1_SW fixed_tail VDDF fixed_leg1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED1_LEG fixed_leg1 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED2_SW fixed_tail VDDF fixed_leg2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED2_LEG fixed_leg2 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED3_SW fixed_tail VDDF fixed_leg3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED3_LEG fixed_leg3 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED4_SW fixed_tail VDDF fixed_leg4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED4_LEG fixed_leg4 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED5_SW fixed_tail VDDF fixed_leg5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED5_LEG fixed_leg5 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED6_SW fixed_tail VDDF fixed_leg6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED6_LEG fixed_leg6 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED7_SW fixed_tail VDDF fixed_leg7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED7_LEG fixed_leg7 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED8_SW fixed_tail VDDF fixed_leg8 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED8_LEG fixed_leg8 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED9_SW fixed_tail VDDF fixed_leg9 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED9_LEG fixed_leg9 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED10_SW fixed_tail VDDF fixed_leg10 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED10_LEG fixed_leg10 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED11_SW fixed_tail VDDF fixed_leg11 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED11_LEG fixed_leg11 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED12_SW fixed_tail VDDF fixed_leg12 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED12_LEG fixed_leg12 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED13_SW fixed_tail VDDF fixed_leg13 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED13_LEG fixed_leg13 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED14_SW fixed_tail VDDF fixed_leg14 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED14_LEG fixed_leg14 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED15_SW fixed_tail VDDF fixed_leg15 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED15_LEG fixed_leg15 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED16_SW fixed_tail VDDF fixed_leg16 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED16_LEG fixed_leg16 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED17_SW fixed_tail VDDF fixed_leg17 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED17_LEG fixed_leg17 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED18_SW fixed_tail VDDF fixed_leg18 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED18_LEG fixed_leg18 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED19_SW fixed_tail VDDF fixed_leg19 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED19_LEG fixed_leg19 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED20_SW fixed_tail VDDF fixed_leg20 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED20_LEG fixed_leg20 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED21_SW fixed_tail VDDF fixed_leg21 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED21_LEG fixed_leg21 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED22_SW fixed_tail VDDF fixed_leg22 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED22_LEG fixed_leg22 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED23_SW fixed_tail VDDF fixed_leg23 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED23_LEG fixed_leg23 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED24_SW fixed_tail VDDF fixed_leg24 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED24_LEG fixed_leg24 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED25_SW fixed_tail VDDF fixed_leg25 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED25_LEG fixed_leg25 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED26_SW fixed_tail VDDF fixed_leg26 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED26_LEG fixed_leg26 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED27_SW fixed_tail VDDF fixed_leg27 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED27_LEG fixed_leg27 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED28_SW fixed_tail VDDF fixed_leg28 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED28_LEG fixed_leg28 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED29_SW fixed_tail VDDF fixed_leg29 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED29_LEG fixed_leg29 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED30_SW fixed_tail VDDF fixed_leg30 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED30_LEG fixed_leg30 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED31_SW fixed_tail VDDF fixed_leg31 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED31_LEG fixed_leg31 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED32_SW fixed_tail VDDF fixed_leg32 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFIXED32_LEG fixed_leg32 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIXED_CAP fixed VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XFIXED_INVP A fixed VDDF VDDF sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFIXED_INVN A fixed VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STARVED PATH
* Legs 0 to 7 are always on and the binary legs follow D0 to D3, one unit per
* instance. Eight fixed legs put code 0 just under a duty of 0.30 at ff_cold. The path carries no soft start, so its delay is set by the code alone.
XSTARVED_PRE starved clk_wide VDDF VDDF sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSTARVED_CAS starved VDDF starved_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTARVED0_SW starved_tail VDDF starved_leg0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTARVED0_LEG starved_leg0 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTARVED1_SW starved_tail VDDF starved_leg1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTARVED1_LEG starved_leg1 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTARVED2_SW starved_tail VDDF starved_leg2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTARVED2_LEG starved_leg2 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTARVED3_SW starved_tail VDDF starved_leg3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTARVED3_LEG starved_leg3 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTARVED4_SW starved_tail VDDF starved_leg4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTARVED4_LEG starved_leg4 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTARVED5_SW starved_tail VDDF starved_leg5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTARVED5_LEG starved_leg5 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTARVED6_SW starved_tail VDDF starved_leg6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTARVED6_LEG starved_leg6 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTARVED7_SW starved_tail VDDF starved_leg7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTARVED7_LEG starved_leg7 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTARVED12_SW starved_tail D0 starved_leg12 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTARVED12_LEG starved_leg12 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTARVED13_SW starved_tail D1 starved_leg13 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTARVED13_LEG starved_leg13 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTARVED14_SW starved_tail D1 starved_leg14 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTARVED14_LEG starved_leg14 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTARVED15_SW starved_tail D2 starved_leg15 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTARVED15_LEG starved_leg15 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTARVED16_SW starved_tail D2 starved_leg16 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTARVED16_LEG starved_leg16 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTARVED17_SW starved_tail D2 starved_leg17 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTARVED17_LEG starved_leg17 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTARVED18_SW starved_tail D2 starved_leg18 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTARVED18_LEG starved_leg18 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTARVED19_SW starved_tail D3 starved_leg19 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTARVED19_LEG starved_leg19 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTARVED20_SW starved_tail D3 starved_leg20 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTARVED20_LEG starved_leg20 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTARVED21_SW starved_tail D3 starved_leg21 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTARVED21_LEG starved_leg21 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTARVED22_SW starved_tail D3 starved_leg22 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTARVED22_LEG starved_leg22 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTARVED23_SW starved_tail D3 starved_leg23 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTARVED23_LEG starved_leg23 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTARVED24_SW starved_tail D3 starved_leg24 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTARVED24_LEG starved_leg24 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTARVED25_SW starved_tail D3 starved_leg25 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTARVED25_LEG starved_leg25 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTARVED26_SW starved_tail D3 starved_leg26 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTARVED26_LEG starved_leg26 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTARVED_CAP starved VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XSTARVED_INVP B starved VDDF VDDF sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSTARVED_INVN B starved VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CLOCK WATCH
* Each node charges while the clock stays at one level and is reset at the other, so
* it crosses the NOR's threshold about 1 ns after the last edge.
XCLKD_P clkd clkb VDDF VDDF sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLKD_N clkd clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XWATCH_HIGH_P watch_high_drive clkb VDDF VDDF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWATCH_HIGH_R watch_high_drive idle_high VSS sky130_fd_pr__res_high_po_0p35 l=16
XWATCH_HIGH_N idle_high clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XWATCH_HIGH_C idle_high VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XWATCH_LOW_P watch_low_drive clkd VDDF VDDF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWATCH_LOW_R watch_low_drive idle_low VSS sky130_fd_pr__res_high_po_0p35 l=16
XWATCH_LOW_N idle_low clkd VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XWATCH_LOW_C idle_low VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XACTIVE_P1 active_mid idle_high VDDF VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XACTIVE_P2 active idle_low active_mid VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XACTIVE_N1 active idle_high VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XACTIVE_N2 active idle_low VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ENABLE BUFFER
XEN1P en_b EN VDDF VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEN1N en_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN2P en_buf en_b VDDF VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEN2N en_buf en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTRIPB_P trip_b trip VDDF VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTRIPB_N trip_b trip VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RUN LATCH
* Set by EN with the clock running, no trip and VDDG down (LOW); reset by EN low, a
* stopped clock or a trip. The set term excludes every reset term, so reset wins.
XSET_P1 set_b en_buf VDDF VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSET_P2 set_b active VDDF VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSET_P3 set_b LOW VDDF VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSET_P4 set_b trip_b VDDF VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSET_N1 set_b en_buf set_n1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSET_N2 set_n1 active set_n2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSET_N3 set_n2 LOW set_n3 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSET_N4 set_n3 trip_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSETI_P set set_b VDDF VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSETI_N set set_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRST_P1 reset en_buf VDDF VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRST_P2 reset active VDDF VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRST_P3 reset trip_b VDDF VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRST_N1 reset en_buf rst_n1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XRST_N2 rst_n1 active rst_n2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XRST_N3 rst_n2 trip_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XLATCH_QP1 latch_q1 reset VDDF VDDF sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLATCH_QP2 run_int latch_qb latch_q1 VDDF sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLATCH_QN1 run_int reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLATCH_QN2 run_int latch_qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLATCH_BP1 latch_b1 set VDDF VDDF sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLATCH_BP2 latch_qb run_int latch_b1 VDDF sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLATCH_BN1 latch_qb set VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLATCH_BN2 latch_qb run_int VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRUN1_P run_b run_int VDDF VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRUN1_N run_b run_int VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRUN2_P RUN run_b VDDF VDDF sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRUN2_N RUN run_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PULSE ENABLE
* Pulses go on while VDDG ramps down after RUN falls, and stop once it is down.
XPEN_P1 pulse_en run_b VDDF VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPEN_P2 pulse_en LOW VDDF VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPEN_N1 pulse_en run_b pen_n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPEN_N2 pen_n1 LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PULSE GATE
XNAND_PA pulse_b A VDDF VDDF sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNAND_PB pulse_b B VDDF VDDF sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNAND_PE pulse_b pulse_en VDDF VDDF sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNAND_NB pulse_b B nand1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; B last in, next to the output
XNAND_NA nand1 A nand2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNAND_NE nand2 pulse_en VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ON-TIME LIMITER
XLIMIT_P limit_drive pulse_b VDDF VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLIMIT_RES limit_drive limit VSS sky130_fd_pr__res_high_po_0p35 l=8  ; trips about 450 ps into a pulse
XLIMIT_N limit pulse_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; resets within the low phase
XLIMIT_CAP limit VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XTRIP1P limit_b limit VDDF VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTRIP1N limit_b limit VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTRIP2P trip limit_b VDDF VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTRIP2N trip limit_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT
XOUT_P1 out_stack trip VDDF VDDF sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; stacked pair, so P rises about as fast as it falls
XOUT_P2 P pulse_b out_stack VDDF sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XOUT_N1 P pulse_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XOUT_N2 P trip VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* WIRE ESTIMATES
CWIRE_STRETCH stretch VSS 2f
CWIRE_STRETCH_B stretch_b VSS 2f
CWIRE_BIAS_STRETCH bias_stretch VSS 3f
* Removed once the block is drawn.
CWIRE_CLKB clkb VSS 3f
CWIRE_CLK_WIDE clk_wide VSS 4f
CWIRE_FIXED fixed VSS 2f
CWIRE_STARVED starved VSS 2f
CWIRE_A A VSS 2f
CWIRE_B B VSS 2f
CWIRE_PULSE_B pulse_b VSS 3f
CWIRE_LIMIT limit VSS 1f
CWIRE_RUN RUN VSS 2f
CWIRE_IDLE idle_high VSS 1f
CWIRE_IDLE_LOW idle_low VSS 1f
CWIRE_BIAS_PATH bias_path VSS 3f
CWIRE_P P VSS 3f
.ends
