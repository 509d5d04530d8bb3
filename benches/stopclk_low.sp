pewtank stopped clock bench: CLK held low for 10 ns mid-burst, then resumed
.include spice/pewtank_core.spice
.include spice/pewtank.spice

.param period=416.6667p
.param settle=55n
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
.include benches/trimmed_codes.inc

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
