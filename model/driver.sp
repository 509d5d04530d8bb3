pewtank final stages' output resistance for the model

* RUN is held high, so VDDG is up at the operating point. G is loaded by 50 mA, about the
* mean current of an edge into the switch gate, out of it while high and into it while low.
Vvdd vdd 0 {vdd}
Vq q 0 {vdd}
Vrun run 0 {vdd}
Ig g 0 0
Xfinal q g run low vdd 0 pt_final
Clow low 0 5f

.control
set num_threads=1
foreach load 0 0.05
  alter Ig dc = $load
  op
  let level = v(g)
  echo "driver high $load $&level"
end
alter Vq dc = 0
foreach load 0 -0.05
  alter Ig dc = $load
  op
  let level = v(g)
  echo "driver low $load $&level"
end
.endc
.end
