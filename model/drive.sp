pewtank drive chain for the model: duty code 0 to 15 at the switch gate

.param period=416.6667p
.param segment={6*period}
.param hold=5n

* SUPPLY
* pad, bond wire and package, as in the whole-circuit benches
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd_bond 0.1
Lvdd vdd_bond vdd 0.5n

* CLOCK, ENABLE AND CODES
* Code 0 holds while the duty generator starts, then each code lasts one segment.
Vclk clk_src 0 pulse(0 {vdd} 0 30p 30p {period/2-30p} {period})
Rclk clk_src clk 50
Ven en_src 0 {vdd}
Ren en_src en 1k
Vduty0 duty0_src 0 pulse(0 {vdd} {hold} 30p 30p {segment-30p} {2*segment})
Vduty1 duty1_src 0 pulse(0 {vdd} {hold+segment} 30p 30p {2*segment-30p} {4*segment})
Vduty2 duty2_src 0 pulse(0 {vdd} {hold+3*segment} 30p 30p {4*segment-30p} {8*segment})
Vduty3 duty3_src 0 pulse(0 {vdd} {hold+7*segment} 30p 30p {8*segment-30p} {16*segment})
Rduty0 duty0_src duty0 1k
Rduty1 duty1_src duty1 1k
Rduty2 duty2_src duty2 1k
Rduty3 duty3_src duty3 1k

* DRIVE CHAIN
* The duty generator is told VDDG is down, so RUN follows EN and the clock, while the
* final stages' RUN is held high, so their rail starts settled at the operating point and
* the run needs no soft start.
Vlow_duty low_duty 0 {vdd}
Vrun_final run_final 0 {vdd}
Xduty clk en duty0 duty1 duty2 duty3 low_duty p run vdd 0 pt_duty
Xpredrv p q vdd 0 pt_predrv
Xfinal q g run_final low vdd 0 pt_final
Xswitch g sw_drain vss_source pt_switch
Cwire_p p 0 5f
Cwire_q q 0 20f
Cwire_run run 0 5f
Cwire_low low 0 5f
Rstrap_drain sw_drain sw 0.123
Rstrap_source vss_source 0 0.066

* DRAIN HOLD
* SW near its turn-on voltage through 20 ohm, so every edge at G carries the Miller step
Vsw sw_src 0 {1.18*vddpa}
Rsw sw_src sw 20

.options method=gear maxord=2
.tran 2p {hold+15*segment} 0 3p
.save v(g) v(duty0_src) i(vvdd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata drive.txt v(g) v(duty0_src) i(vvdd)
.endc
.end
