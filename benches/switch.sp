pt_switch characterization

* ON RESISTANCE
* 10 mA forced into the drain with the gate held at vdd
VGON gon_src 0 {vdd}
RGON gon_src gon 100
IDON 0 swon 10m
XON gon swon 0 pt_switch

* DRAIN CAPACITANCE
* gate held at 0, drain ramped 0 to 4.5 V over 1 ns through 2 ohm
VGOFF goff_src 0 0
RGOFF goff_src goff 10
VDOFF dramp 0 pwl(0 0 0.5n 0 1.5n 4.5)
RDOFF dramp swoff 2
XOFF goff swoff 0 pt_switch

* GATE CHARGE
* The drain is held at 2.1 V through 20 ohm, so the charge includes the Miller
* step. The gate is driven 0 to vdd with a 30 ps edge through 2 ohm.
VGQ gq_src 0 pulse(0 {vdd} 0.5n 30p 30p 10n 20n)
RGQ gq_src gq 2
VDQ dq_src 0 2.1
RDQ dq_src swq 20
XQ gq swq 0 pt_switch

.control
set num_threads=1
tran 1p 3.5n

* MEASUREMENTS
let v_on = -1
let q_off = 1
let q_gate = 1
let v_gate = -1
meas tran v_on find v(swon) at=3.4n
meas tran q_off integ i(VDOFF) from=0.4n to=3.4n
meas tran q_gate integ i(VGQ) from=0.4n to=3.4n
meas tran v_gate find v(gq) at=3.4n

* FIGURES
if v_on > 0
  let switch_ron_ohm = v_on/10m
  echo "switch_ron_ohm = $&switch_ron_ohm"
else
  echo "on resistance not measured"
end
if q_off < 0
  let switch_cds_pf = -q_off/4.5/1p
  echo "switch_cds_pf = $&switch_cds_pf"
else
  echo "drain capacitance not measured"
end
if q_gate < 0 and v_gate > 1
  let switch_qg_pc = -q_gate/1p
  let switch_cg_eq_pf = switch_qg_pc/v_gate
  echo "switch_qg_pc = $&switch_qg_pc"
  echo "switch_cg_eq_pf = $&switch_cg_eq_pf"
else
  echo "gate charge not measured"
end
.endc
.end
