pewtank duty bench: duty code 0 to 15 at the switch gate, cap code 4
.include spice/pewtank_core.spice
.include spice/pewtank.spice

.param period=416.6667p
.param segment={6*period}
* code 0 until VDDG has settled at the slowest corner; lengthen freely, the post script
* finds every code change from v(duty0_src)
.param hold=60n

* SUPPLIES
* pad, bond wire and package
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd_bond 0.1
Lvdd vdd_bond vdd 0.5n
Vvddpa vddpa_src 0 {vddpa}
Rvddpa vddpa_src vddpa_bond 0.05
Lvddpa vddpa_bond vddpa 0.5n

* CLOCK AND ENABLE
Vclk clk_src 0 pulse(0 {vdd} 0 30p 30p {period/2-30p} {period})
Rclk clk_src clk 50
Ven en_src 0 pwl(0 0 100p {vdd})
Ren en_src en 1k

* DUTY CODE
* Code 0 holds until VDDG has settled, then each code lasts one segment.
Vduty0 duty0_src 0 pulse(0 {vdd} {hold} 30p 30p {segment-30p} {2*segment})
Vduty1 duty1_src 0 pulse(0 {vdd} {hold+segment} 30p 30p {2*segment-30p} {4*segment})
Vduty2 duty2_src 0 pulse(0 {vdd} {hold+3*segment} 30p 30p {4*segment-30p} {8*segment})
Vduty3 duty3_src 0 pulse(0 {vdd} {hold+7*segment} 30p 30p {8*segment-30p} {16*segment})
Rduty0 duty0_src duty0 1k
Rduty1 duty1_src duty1 1k
Rduty2 duty2_src duty2 1k
Rduty3 duty3_src duty3 1k

* CAP CODE 4
Vctrim ctrim_hi 0 {vdd}
Rctrim0 ctrim0 0 1k
Rctrim1 ctrim1 0 1k
Rctrim2 ctrim_hi ctrim2 1k

Xpa clk en duty0 duty1 duty2 duty3 ctrim0 ctrim1 ctrim2 rfout vdd vddpa 0 pewtank
Rload rfout 0 50

.options method=gear maxord=2
* 3 ps largest step: duty moved by at most 0.0013 against 2 ps
.tran 2p {hold+15*segment} 0 3p
.save v(xpa.xcore.g) v(xpa.xcore.xfinal.vddg) v(duty0_src)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata duty.txt v(xpa.xcore.g) v(xpa.xcore.xfinal.vddg) v(duty0_src)
.endc
.end
