* hcg_dlxtp_1 plan, case 1, strikes on the shared GATE_B net and on n0
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include devices.spice
.include dice_core.spice
.include write_shared.spice

.temp 100
.param vdd=1.6 tr=20p tf=500p tstrike=2n

* supplies and stimulus
* D goes high while the latch is transparent, so the stored 1 is a real write.
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vgate gate 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
Vd d 0 pwl(0 0 0.3n 0 0.35n {vdd} 1.5n {vdd} 1.55n 0)
Cload q vgnd 5f

* strikes
* Each charge source holds the collected charge in fC and is set from the control block.
Vcharge_gate_b charge_gate_b 0 0
Bhit_gate_b gate_b hit_gate_b I = v(charge_gate_b)*1e-15/(tf-tr)*(time > tstrike ? exp(-(time-tstrike)/tf) - exp(-(time-tstrike)/tr) : 0)
Vhit_gate_b hit_gate_b vgnd 0
Vcharge_n0 charge_n0 0 0
Bhit_n0 n0 hit_n0 I = v(charge_n0)*1e-15/(tf-tr)*(time > tstrike ? exp(-(time-tstrike)/tf) - exp(-(time-tstrike)/tr) : 0)
Vhit_n0 hit_n0 vgnd 0

.control

* no strike
tran 1p 5n 0 1p
meas tran n0_stored find v(n0) at=1.95n
meas tran q_stored find v(q) at=1.95n
meas tran n0_end find v(n0) at=5n
meas tran q_end find v(q) at=5n
echo "case1_shared_none_n0_before_V = $&n0_stored"
echo "case1_shared_none_q_before_V = $&q_stored"
echo "case1_shared_none_n0_end_V = $&n0_end"
echo "case1_shared_none_q_end_V = $&q_end"

* 100 fC on GATE_B, then on n0
foreach target gate_b n0
  alter vcharge_{$target} dc=100
  tran 1p 5n 0 1p
  meas tran charge integ i(vhit_{$target}) from=2n to=5n
  meas tran peak max i(vhit_{$target}) from=2n to=5n
  meas tran gate_b_min min v(gate_b) from=2n to=5n
  let below = v(gate_b) lt 0.8
  meas tran gate_b_below integ below from=2n to=5n
  meas tran n0_min min v(n0) from=2n to=5n
  meas tran n1_max max v(n1) from=2n to=5n
  meas tran n0_end find v(n0) at=5n
  meas tran n1_end find v(n1) at=5n
  meas tran n2_end find v(n2) at=5n
  meas tran n3_end find v(n3) at=5n
  meas tran q_end find v(q) at=5n
  let charge_fc = charge*1e15
  let peak_ua = peak*1e6
  let below_ps = gate_b_below*1e12
  echo "case1_shared_{$target}_charge_fC = $&charge_fc"
  echo "case1_shared_{$target}_peak_uA = $&peak_ua"
  echo "case1_shared_{$target}_gate_b_min_V = $&gate_b_min"
  echo "case1_shared_{$target}_gate_b_below_half_ps = $&below_ps"
  echo "case1_shared_{$target}_n0_min_V = $&n0_min"
  echo "case1_shared_{$target}_n1_max_V = $&n1_max"
  echo "case1_shared_{$target}_n0_end_V = $&n0_end"
  echo "case1_shared_{$target}_n1_end_V = $&n1_end"
  echo "case1_shared_{$target}_n2_end_V = $&n2_end"
  echo "case1_shared_{$target}_n3_end_V = $&n3_end"
  echo "case1_shared_{$target}_q_end_V = $&q_end"
  alter vcharge_{$target} dc=0
end

.endc
.end
