pewtank stopped clock bench: CLK held low for 10 ns mid-burst, then resumed
.include spice/pewtank_core.spice
.include spice/pewtank.spice

.param period=416.6667p
.param settle=55n
* Codes of each corner's trim: the bench runs at ff_cold and ss_hot, so the codes
* follow the temperature.
.param duty_cold=6
.param duty_hot=15
.param cap_cold=6
.param cap_hot=2
.param before={floor(settle/period+0.5)+12}
.param stop_at={before*period}
.param hold=10n
.param resume={stop_at+hold}

* SUPPLIES
* pad, bond wire and package
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd_bond 0.1
Lvdd vdd_bond vdd 0.5n
Vvddpa vddpa_src 0 {vddpa}
Rvddpa vddpa_src vddpa_bond 0.05
Lvddpa vddpa_bond vddpa 0.5n

* CLOCK
* Two sources in series, only one of them away from 0 at a time: the burst up to
* the stop, then the clock again once it has been low for hold and half a period.
Vclk_burst clk_src clk_a pulse(0 {vdd} 0 30p 30p {period/2-30p} {period} {before})
Vclk_resume clk_a 0 pulse(0 {vdd} {resume} 30p 30p {period/2-30p} {period})
Rclk clk_src clk 50

* ENABLE
Ven en_src 0 pwl(0 0 100p {vdd})
Ren en_src en 1k

* CODES
Bduty0 duty0_src 0 v = temper > 20 ? {vdd*(floor(duty_hot)-2*floor(duty_hot/2))} : {vdd*(floor(duty_cold)-2*floor(duty_cold/2))}
Bduty1 duty1_src 0 v = temper > 20 ? {vdd*(floor(duty_hot/2)-2*floor(duty_hot/4))} : {vdd*(floor(duty_cold/2)-2*floor(duty_cold/4))}
Bduty2 duty2_src 0 v = temper > 20 ? {vdd*(floor(duty_hot/4)-2*floor(duty_hot/8))} : {vdd*(floor(duty_cold/4)-2*floor(duty_cold/8))}
Bduty3 duty3_src 0 v = temper > 20 ? {vdd*(floor(duty_hot/8)-2*floor(duty_hot/16))} : {vdd*(floor(duty_cold/8)-2*floor(duty_cold/16))}
Rduty0 duty0_src duty0 1k
Rduty1 duty1_src duty1 1k
Rduty2 duty2_src duty2 1k
Rduty3 duty3_src duty3 1k
Bctrim0 ctrim0_src 0 v = temper > 20 ? {vdd*(floor(cap_hot)-2*floor(cap_hot/2))} : {vdd*(floor(cap_cold)-2*floor(cap_cold/2))}
Bctrim1 ctrim1_src 0 v = temper > 20 ? {vdd*(floor(cap_hot/2)-2*floor(cap_hot/4))} : {vdd*(floor(cap_cold/2)-2*floor(cap_cold/4))}
Bctrim2 ctrim2_src 0 v = temper > 20 ? {vdd*(floor(cap_hot/4)-2*floor(cap_hot/8))} : {vdd*(floor(cap_cold/4)-2*floor(cap_cold/8))}
Rctrim0 ctrim0_src ctrim0 1k
Rctrim1 ctrim1_src ctrim1 1k
Rctrim2 ctrim2_src ctrim2 1k

Xpa clk en duty0 duty1 duty2 duty3 ctrim0 ctrim1 ctrim2 rfout vdd vddpa 0 pewtank
Rload rfout 0 50

.options method=gear maxord=2
* Steps of at most 3 ps halve the run time against 2 ps and lowered the peak of v(SW)
* by 0.25 % at tt. The run ends one period after the recovery window.
.tran 2p {resume+40n+13*period} 0 3p
.save v(rfout) v(xpa.sw) v(xpa.xcore.g) v(clk_src)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata stopclk.txt v(rfout) v(xpa.sw) v(xpa.xcore.g) v(clk_src)
.endc
.end
