pt_duty on its own, duty code sweep and stopped clock

* SUPPLIES
* The predriver inverter has its own source, so VDD carries pt_duty alone.
VDD vdd 0 {vdd}
VLOAD vload 0 {vdd}

* CLOCK
* VSTOP holds the source high for 3 ns from period 170 to trip the limiter.
VCK clkrun 0 pulse(0 {vdd} 0 30p 30p 178.3333p 416.6667p)
VSTOP clkstop 0 pulse(0 {vdd} 70.8933n 30p 30p 3n 1)
BCK clksrc 0 v = max(v(clkrun), v(clkstop))
RCK clksrc clk 50

* ENABLE AND CODE
* Code 0 is held for 108 periods, so any drift shows, then each code for 4.
VEN ensrc 0 pwl(0 0 0.1n 0 0.2n {vdd})
REN ensrc en 1k
VD0 d0src 0 pwl(
+ 0 0 45.0000n 0 45.0300n {vdd} 46.6667n {vdd}
+ 46.6967n 0 48.3333n 0 48.3633n {vdd} 50.0000n {vdd}
+ 50.0300n 0 51.6667n 0 51.6967n {vdd} 53.3333n {vdd}
+ 53.3633n 0 55.0000n 0 55.0300n {vdd} 56.6667n {vdd}
+ 56.6967n 0 58.3333n 0 58.3633n {vdd} 60.0000n {vdd}
+ 60.0300n 0 61.6667n 0 61.6967n {vdd} 63.3333n {vdd}
+ 63.3633n 0 65.0000n 0 65.0300n {vdd} 66.6667n {vdd}
+ 66.6967n 0 68.3333n 0 68.3633n {vdd})
VD1 d1src 0 pwl(
+ 0 0 46.6667n 0 46.6967n {vdd} 50.0000n {vdd}
+ 50.0300n 0 53.3333n 0 53.3633n {vdd} 56.6667n {vdd}
+ 56.6967n 0 60.0000n 0 60.0300n {vdd} 63.3333n {vdd}
+ 63.3633n 0 66.6667n 0 66.6967n {vdd})
VD2 d2src 0 pwl(
+ 0 0 50.0000n 0 50.0300n {vdd} 56.6667n {vdd}
+ 56.6967n 0 63.3333n 0 63.3633n {vdd})
VD3 d3src 0 pwl(
+ 0 0 56.6667n 0 56.6967n {vdd})
RD0 d0src d0 1k
RD1 d1src d1 1k
RD2 d2src d2 1k
RD3 d3src d3 1k

* VDDG taken as down, so RUN follows EN and the clock alone
VLOW low 0 {vdd}

XDUT clk en d0 d1 d2 d3 low p run vdd 0 pt_duty
CRUN run 0 20f  ; header ramp logic

* PREDRIVER FIRST INVERTER
XLOADP q p vload vload sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XLOADN q p 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
CWP p 0 3f  ; wire estimate to the predriver
CQ q 0 10f  ; next predriver stage

.control
set num_threads=1
save v(p) v(run) v(vdd) vdd#branch
tran 1p 75.4167n 0 10p

* DUTY PER CODE
* Duty is the share of 1 ps samples above half supply over the last two
* periods of each code, so a period with no crossing counts as duty 0.
linearize v(p) v(run) v(vdd) vdd#branch
let supply = mean(v(vdd))
let high = v(p) gt (supply/2)
let period = 416.6667
let duty = vector(16)
let code = 0
while code < 16
  let last = floor((108 + 4*code)*period + 0.5)
  let first = last - floor(2*period + 0.5)
  let window = high[first, last-1]
  let duty[code] = mean(window)
  let code = code + 1
end

* STEPS
* A step is counted in range when its two duties reach into 0.30 to 0.45.
let step = duty[1,15] - duty[0,14]
let step_min = minimum(step)
let step_in_range = -1
let code = 0
while code < 15
  let below = duty[code]
  let above = duty[code+1]
  if below gt above
    let below = duty[code+1]
    let above = duty[code]
  end
  if (above ge 0.30) & (below le 0.45)
    if step[code] gt step_in_range
      let step_in_range = step[code]
    end
  end
  let code = code + 1
end
if step_in_range lt 0
  echo "no duty step reaches 0.30 to 0.45, so the step figure is set to 1"
  let step_in_range = 1
end

* SUPPLY POWER AND RUN
* Power is the mean over all sixteen codes, four periods each.
let sweep_first = floor((108 - 4)*period + 0.5)
let sweep_last = floor((108 + 15*4)*period + 0.5)
let current = vdd#branch[sweep_first, sweep_last-1]
let power_mw = -1000*supply*mean(current)
let run_v = v(run)[floor((108-2)*period + 0.5)]

* LIMITER
* Longest run of samples above half supply around the stopped clock.
let index = floor((170-1)*period + 0.5)
let stop_index = length(high) - 1
let run = 0
let longest = 0
while index le stop_index
  if high[index] gt 0.5
    let run = run + 1
    if run gt longest
      let longest = run
    end
  else
    let run = 0
  end
  let index = index + 1
end
let ontime_ns = longest/1000

* FIGURES
let duty_min = minimum(duty)
let duty_max = maximum(duty)
echo "duty_p_min = $&duty_min"
echo "duty_p_max = $&duty_max"
echo "duty_p_step_min = $&step_min"
echo "duty_p_step_max_in_range = $&step_in_range"
echo "pdc_duty_mw = $&power_mw"
echo "run_settled_v = $&run_v"
echo "limiter_ontime_ns = $&ontime_ns"
let code = 0
while code < 16
  let value = duty[code]
  echo "duty_p_code$&code = $&value"
  let code = code + 1
end
.endc

.end
