pewtank bank admittance for the model, codes 0 to 7 at 2.4 GHz

* X is held at VDDPA, its mean on the chip, and the admittance is read at the bank's
* own port, so the feed resistors of pewtank_core are not counted twice
Vvdd vdd 0 {vdd}
Vx x 0 dc {vddpa} ac 1
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Xbank x c0 c1 c2 vdd 0 pt_capbank

.control
set num_threads=1
let supply = @Vvdd[dc]
foreach code 0 1 2 3 4 5 6 7
  alter Vc0 dc = supply*($code%2)
  alter Vc1 dc = supply*(floor($code/2)%2)
  alter Vc2 dc = supply*(floor($code/4)%2)
  ac lin 1 2.4g 2.4g
  let y = -i(Vx)
  let c = imag(y)/(2*pi*2.4e9)
  let q = imag(y)/real(y)
  echo "bank $code $&c $&q"
end
.endc
.end
