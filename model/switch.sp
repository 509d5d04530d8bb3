pewtank switch curves for the model: channel I-V and capacitances

* I-V
* drain swept 0 to 2.5 V at six gate levels from half the supply to the supply
Vgate gate 0 {vdd}
Vdrain drain 0 0
Xiv gate drain 0 pt_switch

* CAPACITANCES
* gate held at 0 and drain at a bias, each terminal in turn driven by 1 V of AC, then the
* gate at the supply
Vcgate cgate 0 dc 0 ac 0
Vcdrain cdrain 0 dc 0 ac 1
Xcap cgate cdrain 0 pt_switch

.control
set num_threads=1
set wr_singlescale
let supply = @Vgate[dc]
foreach share 0.5 0.6 0.7 0.8 0.9 1.0
  alter Vgate dc = $share*supply
  dc Vdrain 0 2.5 0.05
  wrdata switch_iv_{$share}.txt -i(Vdrain)
end

* Each bias is read in its own analyses and echoed at once, since the vectors of an AC
* plot vanish with it.
foreach bias 0.25 0.5 1 1.5 2 2.5 3 3.5 4 4.5
  alter Vcdrain dc = $bias
  alter Vcdrain ac = 1
  alter Vcgate ac = 0
  ac lin 1 2.4g 2.4g
  let cdd = -imag(i(Vcdrain))/(2*pi*2.4e9)
  let cgd = imag(i(Vcgate))/(2*pi*2.4e9)
  echo "cap $bias $&cdd $&cgd"
  alter Vcdrain ac = 0
  alter Vcgate ac = 1
  ac lin 1 2.4g 2.4g
  let cgg = -imag(i(Vcgate))/(2*pi*2.4e9)
  echo "gate $bias $&cgg"
end

* the gate again with the switch on and its drain at on-state levels
alter Vcgate dc = supply
foreach bias 0.1 0.3 0.6
  alter Vcdrain dc = $bias
  ac lin 1 2.4g 2.4g
  let cgg = -imag(i(Vcgate))/(2*pi*2.4e9)
  echo "gate_on $bias $&cgg"
end
.endc
.end
