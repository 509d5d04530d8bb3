.subckt pt_duty CLK EN D0 D1 D2 D3 LOW P RUN VDD VSS

* SUPPLY FILTER
* Both delay paths run from VDDF, so the drivers' ripple on VDD does not reach the
* delays, and the filter's drop moves both paths alike.
XFILT_R VDD VDDF sky130_fd_pr__res_generic_po w=4 l=1.3  ; 16 ohm, about 50 mV at 3 mA
XFILT_C VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=36 mult=36  ; 36 units, 65 pF, about 1 ns with the resistor

* CLOCK BUFFER
XCLK_INP clkb CLK VDDF VDDF sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; drives the 12 um stretch precharge
XCLK_INN clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LEG BIAS
* The stretch diode is fed by a PMOS at full drive, so the stretch grows at the
* slow corners and lifts their duty. The path diode is fed by a poly resistor,
* whose current moves far less over corners. With a PMOS feed the starved path
* slowed more than the stretch at ss_cold, which fell several codes behind tt.
XBIAS_STRETCH_SRC bias_stretch VSS VDDF VDDF sky130_fd_pr__pfet_01v8 w=2.6 l=1 ad=0.754 as=0.754 pd=5.78 ps=5.78  ; 53 uA into four units, 13 uA a leg at tt
XBIAS_STRETCH_SW bias_stretch VDDF bias_stretch_leg VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XBIAS_STRETCH_LEG bias_stretch_leg bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
XBIAS_STRETCH_CAP bias_stretch VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12  ; decoupling
XBIAS_PATH_SRC VDDF bias_path VSS sky130_fd_pr__res_high_po_0p35 l=14  ; about 15 kohm, 57 uA into four units, 14 uA a leg at tt
XBIAS_PATH_SW bias_path VDDF bias_path_leg VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XBIAS_PATH_LEG bias_path_leg bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
XBIAS_PATH_CAP bias_path VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

XCLK_WIDEP clk_wide stretch_b VDDF VDDF sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; drives two precharge gates
XCLK_WIDEN clk_wide stretch_b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* STRETCH STAGE
* Its legs delay the falling edge of clk_wide and widen the starved stage's
* window. 50 legs leave a precharge window of about 180 ps at ss_cold; 40 legs
* no longer precharge the starved node there.
XSTRETCH_PRE stretch clkb VDDF VDDF sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; well above the leg current it fights
XSTRETCH_CAS stretch VDDF stretch_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; keeps the legs in saturation
XSTRETCH_SW stretch_tail VDDF stretch_leg VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=50 mult=50  ; leg switch
XSTRETCH_LEG stretch_leg bias_stretch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=50 mult=50  ; unit leg, 1 um2 for matching
XSTRETCH_CAP stretch VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2  ; sets the slope with the legs
XSTRETCH_INVP stretch_b stretch VDDF VDDF sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSTRETCH_INVN stretch_b stretch VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FIXED PATH
XFIXED_PRE fixed clk_wide VDDF VDDF sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XFIXED_CAS fixed VDDF fixed_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFIXED_SW fixed_tail VDDF fixed_leg VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=33 mult=33
XFIXED_LEG fixed_leg bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=33 mult=33
XFIXED_CAP fixed VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XFIXED_INVP A fixed VDDF VDDF sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFIXED_INVN A fixed VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STARVED PATH
* Twelve legs are always on and the binary legs follow D0 to D3. Twelve put
* code 0 near 0.21 at G at ff_cold and code 15 near 0.50 at tt. The path
* carries no soft start, so its delay is set by the code alone.
XSTARVED_PRE starved clk_wide VDDF VDDF sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSTARVED_CAS starved VDDF starved_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTARVED_ON_SW starved_tail VDDF starved_leg_on VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=12 mult=12
XSTARVED_ON_LEG starved_leg_on bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 mult=12
XSTARVED_D0_SW starved_tail D0 starved_leg_d0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTARVED_D0_LEG starved_leg_d0 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTARVED_D1_SW starved_tail D1 starved_leg_d1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
XSTARVED_D1_LEG starved_leg_d1 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XSTARVED_D2_SW starved_tail D2 starved_leg_d2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XSTARVED_D2_LEG starved_leg_d2 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
XSTARVED_D3_SW starved_tail D3 starved_leg_d3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
XSTARVED_D3_LEG starved_leg_d3 bias_path VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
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
* After EN falls the pulses go on while VDDG ramps down, and stop once it is down.
* After a stopped clock or a trip, with EN still high, they wait for RUN, so a clock
* that resumes early never meets a half-discharged VDDG.
XPEN_P1 pulse_en run_b VDDF VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPEN_P2 pen_p en_buf VDDF VDDF sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPEN_P3 pulse_en LOW pen_p VDDF sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPEN_N1 pulse_en run_b pen_n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPEN_N2 pen_n1 en_buf VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPEN_N3 pen_n1 LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PULSE GATE
* With 3 um devices an overlap of A and B of 85 ps gave only a runt at P at
* ss_hot. At 8 um P reaches full height down to a duty of about 0.23 there.
XNAND_PA pulse_b A VDDF VDDF sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNAND_PB pulse_b B VDDF VDDF sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNAND_PE pulse_b pulse_en VDDF VDDF sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNAND_NB pulse_b B nand1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; B last in, next to the output
XNAND_NA nand1 A nand2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNAND_NE nand2 pulse_en VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ON-TIME LIMITER
XLIMIT_P limit_drive pulse_b VDDF VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLIMIT_RES limit_drive limit VSS sky130_fd_pr__res_high_po_0p35 l=6  ; trips 330 ps into a pulse at ff_cold, 630 ps at ss_cold
XLIMIT_N limit pulse_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; resets within the low phase
XLIMIT_CAP limit VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2.4  ; sized at ss_cold, where the trip comes latest
XTRIP1P limit_b limit VDDF VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTRIP1N limit_b limit VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTRIP2P trip limit_b VDDF VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTRIP2N trip limit_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT
XOUT_P1 out_stack trip VDDF VDDF sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; stacked pair, so P rises about as fast as it falls
XOUT_P2 P pulse_b out_stack VDDF sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XOUT_N1 P pulse_b VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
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
