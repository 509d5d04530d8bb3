.subckt pewtank_core CLK EN DUTY0 DUTY1 DUTY2 DUTY3 CTRIM0 CTRIM1 CTRIM2 X SW VDD VSS
Xduty CLK EN DUTY0 DUTY1 DUTY2 DUTY3 LOW P RUN VDD VSS pt_duty
Xpredrv P Q VDD VSS pt_predrv
Xfinal Q G RUN LOW VDD VSS pt_final
Xswitch G SW_DRAIN VSS_SOURCE pt_switch
Xbank X_BANK CTRIM0 CTRIM1 CTRIM2 VDD VSS_BANK pt_capbank

* WIRE ESTIMATES
Cwire_p P VSS 5f       ; duty generator to predriver, about 40 um
Cwire_q Q VSS 20f      ; predriver to final stages, about 100 um of wide metal
Cwire_run RUN VSS 5f   ; duty generator to the header's ramp
Cwire_low LOW VSS 5f

* SWITCH STRAPS
* Extraction gives capacitance only, so the drawn switch's strap resistance is
* estimated from its geometry at the typical sheet and via resistances and kept here.
Rstrap_drain SW_DRAIN SW 0.123     ; drain taps, metal 3 lines, metal 4/5 straps and the 8 um coil bus to the SW pin
Rstrap_source VSS_SOURCE VSS 0.066 ; source strips, end vias, metal 2 to 5 straps and the left bus to the VSS pin

* BANK FEED
* The drawn bank is fed at the middle of its row. These lump the bus, strap and plate
* wiring between the feed points and the cells at code 7, at the high sheet resistance.
Rbank_x X X_BANK 0.012
Rbank_vss VSS_BANK VSS 0.020
.ends pewtank_core
