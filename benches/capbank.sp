pt_capbank capacitance, Q and floating nodes at 2.4 GHz
.option num_threads=1

* SUPPLIES
vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vddpa}

* SMALL-SIGNAL DUT
* rwx and rwvss are the wiring between the feed points at the middle of the bank and its
* cells, lumped at code 7 with the kit's high metal sheet resistance. Extraction is
* capacitance only, so pewtank_core carries the same two resistors.
* The bank current is read by an ammeter at its own port, so the choke and the source
* impedance drop out of C and Q.
lbias vddpa xa 1u
vdrive drive 0 0 ac 1
rdrive drive drivea 50
* Keep the blocking capacitor near 100 pF. With 1 uF the transient at ff_cold rejected
* thousands of steps and ran for minutes.
cblock drivea xa 100p
vprobe xa xaport 0
rwx xaport xab 0.012
va0 ca0 0 0
va1 ca1 0 0
va2 ca2 0 0
rca0 ca0 ina0 1k
rca1 ca1 ina1 1k
rca2 ca2 ina2 1k
rwvss vssa 0 0.020
xac xab ina0 ina1 ina2 vdd vssa pt_capbank

* LARGE-SIGNAL DUT
* X swings from -0.9 V to 4.65 V, the drain waveform's extremes at 1.89 V.
vswing swing 0 sin(1.875 2.775 2.4g)
rswing swing xt 1
rtx xt xtb 0.012
rtvss vsst 0 0.020
vt0 ct0 0 0
vt1 ct1 0 0
vt2 ct2 0 0
rct0 ct0 int0 1k
rct1 ct1 int1 1k
rct2 ct2 int2 1k
xtr xtb int0 int1 int2 vdd vsst pt_capbank

.control
set num_threads=1
* Every vector that outlives one analysis is made here, in the first plot, because a let
* inside the loops would land in that analysis' own plot and vanish with it.
let w0 = 2*pi*2.4e9
let vd = @vvdd[dc]
let cpf = vector(8)
let qv = vector(8)
let fmin = vector(2)
let valid = 1
let k = 0
let j = 0

* CAPACITANCE AND Q PER CODE
while k < 8
  alter va0 dc = vd*(k%2)
  alter va1 dc = vd*(floor(k/2)%2)
  alter va2 dc = vd*(floor(k/4)%2)
  ac lin 1 2.4g 2.4g
  let y = i(vprobe)/v(xaport)
  let cpf[k] = imag(y)/w0*1e12
  let qv[k] = imag(y)/real(y)
  if cpf[k] > 0
    if qv[k] > 0
    else
      let valid = 0
    end
  else
    let valid = 0
  end
  let k = k + 1
end

* FLOATING NODES AT CODES 0 AND 7
* The last 4 ns (about 10 periods) are searched for the lowest voltage.
save v(xtr.f0) v(xtr.f1a) v(xtr.f1b) v(xtr.f2a) v(xtr.f2b) v(xtr.f2c) v(xtr.f2d)
while j < 2
  alter vt0 dc = vd*j
  alter vt1 dc = vd*j
  alter vt2 dc = vd*j
  tran 2p 10n
  if time[length(time)-1] < 9.99e-9
    let valid = 0
  end
  let early = 100*(time lt 6e-9)
  let lowest = vecmin(v(xtr.f0) + early)
  let lowest = min(lowest, vecmin(v(xtr.f1a) + early))
  let lowest = min(lowest, vecmin(v(xtr.f1b) + early))
  let lowest = min(lowest, vecmin(v(xtr.f2a) + early))
  let lowest = min(lowest, vecmin(v(xtr.f2b) + early))
  let lowest = min(lowest, vecmin(v(xtr.f2c) + early))
  let lowest = min(lowest, vecmin(v(xtr.f2d) + early))
  let fmin[j] = lowest
  let j = j + 1
end

* FIGURES
if valid > 0
  let k = 0
  while k < 8
    let c = cpf[k]
    let q = qv[k]
    echo c_code{$&k}_pf = $&c
    echo q_code{$&k} = $&q
    let k = k + 1
  end
  let steps = cpf[1,7] - cpf[0,6]
  let c_span_pf = cpf[7] - cpf[0]
  let c_step_min_pf = vecmin(steps)
  let c_step_max_pf = vecmax(steps)
  let q_min = vecmin(qv)
  let float_min_v = vecmin(fmin)
  print c_span_pf c_step_min_pf c_step_max_pf q_min float_min_v
else
  echo c_span_pf = failed
  echo q_min = failed
  echo float_min_v = failed
end
.endc
