pt_predrv, pt_final and pt_switch in series

.param period = {1/2.4g}
.param edge = 30p
.param duty = 0.40

* SUPPLY
VDD vdd 0 {vdd}

* PULSE SOURCE
* 300 ohm stands in for the output inverter of the duty generator
VP psrc 0 pulse(0 {vdd} 100p {edge} {edge} {duty*period-edge} {period})
RP psrc p 300

* DRIVER AND SWITCH
XPRE p q vdd 0 pt_predrv
* RUN held high, so the operating point starts with VDDG up
VRUN run 0 {vdd}
XFIN q g run low vdd 0 pt_final
CLOW low 0 5f  ; duty generator's LOW input
XSW g sw 0 pt_switch

* DRAIN HOLD
* SW held near its turn-on voltage (2.13 V at 1.8 V) through 20 ohm, so every
* edge at G carries the Miller step
VSW swsrc 0 {1.18*vddpa}
RSW swsrc sw 20

.control
set num_threads=1
tran 0.5p 5.1n

* LEVELS
let tper = 1/2.4e9
let vsupply = -1
meas tran vsupply find v(vdd) at=1n
let v20 = 0.2*vsupply
let v50 = 0.5*vsupply
let v80 = 0.8*vsupply

* EDGES AND DUTY
* pulses 7 to 10, well after the driver has settled
let rise_sum = 0
let fall_sum = 0
let high_g = 0
let high_p = 0
let count = 0
let k = 7
while k <= 10
  let g20r = -1
  let g80r = -1
  let g80f = -1
  let g20f = -1
  let g50r = -1
  let g50f = -1
  let p50r = -1
  let p50f = -1
  meas tran g20r when v(g)=$&v20 rise=$&k
  meas tran g80r when v(g)=$&v80 rise=$&k
  meas tran g80f when v(g)=$&v80 fall=$&k
  meas tran g20f when v(g)=$&v20 fall=$&k
  meas tran g50r when v(g)=$&v50 rise=$&k
  meas tran g50f when v(g)=$&v50 fall=$&k
  meas tran p50r when v(p)=$&v50 rise=$&k
  meas tran p50f when v(p)=$&v50 fall=$&k
  if g20r > 0 and g80r > g20r and g80f > g80r and g20f > g80f and g50r > 0 and g50f > g50r and p50r > 0 and p50f > p50r
    let rise_sum = rise_sum + g80r - g20r
    let fall_sum = fall_sum + g20f - g80f
    let high_g = high_g + g50f - g50r
    let high_p = high_p + p50f - p50r
    let count = count + 1
  end
  let k = k + 1
end

* POWER
* whole periods 7 to 10 of the source
let t_start = 100p + 6*tper
let t_stop = t_start + 4*tper
let i_vdd = 1
meas tran i_vdd avg i(VDD) from=$&t_start to=$&t_stop

if count = 4 and vsupply > 1
  let g_rise_ps = rise_sum/count/1p
  let g_fall_ps = fall_sum/count/1p
  let duty_g = high_g/count/tper
  let duty_p = high_p/count/tper
  let duty_shift = duty_g - duty_p
  echo "g_rise_ps = $&g_rise_ps"
  echo "g_fall_ps = $&g_fall_ps"
  echo "duty_g = $&duty_g"
  echo "duty_shift = $&duty_shift"
else
  echo "edges at G not measured in every period: $&count of 4"
end
if i_vdd < 0 and vsupply > 1
  let pdc_driver_mw = -i_vdd*vsupply/1m
  echo "pdc_driver_mw = $&pdc_driver_mw"
else
  echo "driver power not measured"
end
.endc
.end
