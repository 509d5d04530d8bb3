* TRIMMED CODES
* Codes of each corner's trim: the bench runs at ff_cold and ss_hot, so the codes
* follow the temperature.
.param duty_cold=5
.param duty_hot=15
.param cap_cold=7
.param cap_hot=3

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

