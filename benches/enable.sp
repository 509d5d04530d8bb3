pewtank enable bench: EN falls mid-burst and rises again 30 ns later
.include spice/pewtank_core.spice
.include spice/pewtank.spice

.param period=416.6667p
.param settle=55n
.param en_fall={(floor(settle/period+0.5)+12)*period}
.param en_low=30n
.param en_rise={en_fall+en_low}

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
Ven en_src 0 pwl(0 0 100p {vdd} {en_fall} {vdd} {en_fall+100p} 0 {en_rise} 0 {en_rise+100p} {vdd})
Ren en_src en 1k

* CODES
.include benches/trimmed_codes.inc

Xpa clk en duty0 duty1 duty2 duty3 ctrim0 ctrim1 ctrim2 rfout vdd vddpa 0 pewtank
Rload rfout 0 50

.options method=gear maxord=2
* Steps of at most 3 ps cut the run time by 40 % against 2 ps and lowered the peak of
* v(SW) by 0.1 % at tt. The run takes in the restart and its settling.
.tran 2p {en_rise+settle+12*period} 0 3p
.save v(xpa.sw) v(xpa.xcore.g) v(en_src)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata enable.txt v(xpa.sw) v(xpa.xcore.g) v(en_src)
.endc
.end
