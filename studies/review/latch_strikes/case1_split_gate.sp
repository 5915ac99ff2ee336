* hcg_dlxtp_1 plan with one GATE inverter per write gate, strike on each GATE_B net
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include devices.spice
.include dice_core.spice
.include write_split.spice

.temp 100
.param vdd=1.6 tr=20p tf=500p tstrike=2n

* supplies and stimulus
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vgate gate 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
Vd d 0 pwl(0 0 0.3n 0 0.35n {vdd} 1.5n {vdd} 1.55n 0)
Cload q vgnd 5f

* strikes, charge in fC set from the control block
Vcharge_gate_b0 charge_gate_b0 0 0
Bhit_gate_b0 gate_b0 hit_gate_b0 I = v(charge_gate_b0)*1e-15/(tf-tr)*(time > tstrike ? exp(-(time-tstrike)/tf) - exp(-(time-tstrike)/tr) : 0)
Vhit_gate_b0 hit_gate_b0 vgnd 0
Vcharge_gate_b1 charge_gate_b1 0 0
Bhit_gate_b1 gate_b1 hit_gate_b1 I = v(charge_gate_b1)*1e-15/(tf-tr)*(time > tstrike ? exp(-(time-tstrike)/tf) - exp(-(time-tstrike)/tr) : 0)
Vhit_gate_b1 hit_gate_b1 vgnd 0
Vcharge_gate_b2 charge_gate_b2 0 0
Bhit_gate_b2 gate_b2 hit_gate_b2 I = v(charge_gate_b2)*1e-15/(tf-tr)*(time > tstrike ? exp(-(time-tstrike)/tf) - exp(-(time-tstrike)/tr) : 0)
Vhit_gate_b2 hit_gate_b2 vgnd 0
Vcharge_gate_b3 charge_gate_b3 0 0
Bhit_gate_b3 gate_b3 hit_gate_b3 I = v(charge_gate_b3)*1e-15/(tf-tr)*(time > tstrike ? exp(-(time-tstrike)/tf) - exp(-(time-tstrike)/tr) : 0)
Vhit_gate_b3 hit_gate_b3 vgnd 0

.control
foreach k 0 1 2 3
  alter vcharge_gate_b{$k} dc=100
  tran 1p 5n 0 1p
  meas tran n0_before find v(n0) at=1.95n
  meas tran q_before find v(q) at=1.95n
  meas tran gate_b_min min v(gate_b{$k}) from=2n to=5n
  let below = v(gate_b{$k}) lt 0.8
  meas tran gate_b_below integ below from=2n to=5n
  meas tran node_min min v(n{$k}) from=2n to=5n
  meas tran node_max max v(n{$k}) from=2n to=5n
  meas tran n0_end find v(n0) at=5n
  meas tran n1_end find v(n1) at=5n
  meas tran n2_end find v(n2) at=5n
  meas tran n3_end find v(n3) at=5n
  meas tran q_end find v(q) at=5n
  let below_ps = gate_b_below*1e12
  echo "case1_split_gate_b{$k}_n0_before_V = $&n0_before"
  echo "case1_split_gate_b{$k}_q_before_V = $&q_before"
  echo "case1_split_gate_b{$k}_gate_b_min_V = $&gate_b_min"
  echo "case1_split_gate_b{$k}_gate_b_below_half_ps = $&below_ps"
  echo "case1_split_gate_b{$k}_n{$k}_min_V = $&node_min"
  echo "case1_split_gate_b{$k}_n{$k}_max_V = $&node_max"
  echo "case1_split_gate_b{$k}_n0_end_V = $&n0_end"
  echo "case1_split_gate_b{$k}_n1_end_V = $&n1_end"
  echo "case1_split_gate_b{$k}_n2_end_V = $&n2_end"
  echo "case1_split_gate_b{$k}_n3_end_V = $&n3_end"
  echo "case1_split_gate_b{$k}_q_end_V = $&q_end"
  alter vcharge_gate_b{$k} dc=0
end
.endc
.end
