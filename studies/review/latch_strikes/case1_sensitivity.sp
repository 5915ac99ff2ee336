* hcg_dlxtp_1 plan, case 1, GATE_B strike charge, collection model and GATE inverter size
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include devices.spice
.include dice_core.spice
.include write_shared.spice

.temp 100
.param vdd=1.6 tr=20p tf=500p tstrike=2n

* supplies and stimulus
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vgate gate 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
Vd d 0 pwl(0 0 0.3n 0 0.35n {vdd} 1.5n {vdd} 1.55n 0)
Cload q vgnd 5f

* strikes, charge in fC set from the control block
* The tapered strike stops collecting as GATE_B reaches 0 V. The plain current source keeps
* pulling until the inverter nfet drain diode clamps the net near -0.8 V, and we need to know
* how much of the upset comes from that undershoot.
Vcharge_plain charge_plain 0 0
Bhit_plain gate_b vgnd I = v(charge_plain)*1e-15/(tf-tr)*(time > tstrike ? exp(-(time-tstrike)/tf) - exp(-(time-tstrike)/tr) : 0)
Vcharge_taper charge_taper 0 0
Bhit_taper gate_b vgnd I = min(1, max(0, v(gate_b)/0.05))*v(charge_taper)*1e-15/(tf-tr)*(time > tstrike ? exp(-(time-tstrike)/tf) - exp(-(time-tstrike)/tr) : 0)

.control

* plain strike, charge search
foreach charge 10 20 50 60 70 80
  alter vcharge_plain dc=$charge
  tran 1p 5n 0 1p
  meas tran gate_b_min min v(gate_b) from=2n to=5n
  meas tran n0_end find v(n0) at=5n
  let flipped = n0_end lt 0.8
  echo "case1_plain_{$charge}fC_gate_b_min_V = $&gate_b_min"
  echo "case1_plain_{$charge}fC_flipped = $&flipped"
end
alter vcharge_plain dc=0

* tapered strike
foreach charge 100 150
  alter vcharge_taper dc=$charge
  tran 1p 5n 0 1p
  meas tran gate_b_min min v(gate_b) from=2n to=5n
  let below = v(gate_b) lt 0.8
  meas tran gate_b_below integ below from=2n to=5n
  meas tran n1_max max v(n1) from=2n to=5n
  meas tran n0_end find v(n0) at=5n
  let below_ps = gate_b_below*1e12
  let flipped = n0_end lt 0.8
  echo "case1_taper_{$charge}fC_gate_b_min_V = $&gate_b_min"
  echo "case1_taper_{$charge}fC_gate_b_below_half_ps = $&below_ps"
  echo "case1_taper_{$charge}fC_n1_max_V = $&n1_max"
  echo "case1_taper_{$charge}fC_flipped = $&flipped"
end

* plain strike with a 1.0 um GATE inverter pfet
alterparam wgip=1.0
reset
foreach charge 80 100
  alter vcharge_plain dc=$charge
  tran 1p 5n 0 1p
  meas tran gate_b_min min v(gate_b) from=2n to=5n
  meas tran n0_end find v(n0) at=5n
  let flipped = n0_end lt 0.8
  echo "case1_wide_inverter_{$charge}fC_gate_b_min_V = $&gate_b_min"
  echo "case1_wide_inverter_{$charge}fC_flipped = $&flipped"
end

.endc
.end
