* hcg_dlxtp_1 plan, case 5, charge shared between n0 and n2
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include devices.spice
.include dice_core.spice
.include write_shared.spice

.temp 100
.param vdd=1.6 tr=20p tf=500p tstrike=2n

* supplies and stimulus
* D stays high after GATE falls, so the write gates see no opposing data.
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vgate gate 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
Vd d 0 pwl(0 0 0.3n 0 0.35n {vdd})
Cload q vgnd 5f

* strikes, charge per node in fC set from the control block
Vcharge_n0 charge_n0 0 0
Bhit_n0 n0 vgnd I = v(charge_n0)*1e-15/(tf-tr)*(time > tstrike ? exp(-(time-tstrike)/tf) - exp(-(time-tstrike)/tr) : 0)
Vcharge_n2 charge_n2 0 0
Bhit_n2 n2 vgnd I = v(charge_n2)*1e-15/(tf-tr)*(time > tstrike ? exp(-(time-tstrike)/tf) - exp(-(time-tstrike)/tr) : 0)

.control

* n0 alone
alter vcharge_n0 dc=100
tran 1p 5n 0 1p
meas tran n0_min min v(n0) from=2n to=5n
meas tran n1_max max v(n1) from=2n to=5n
meas tran n0_end find v(n0) at=5n
meas tran n1_end find v(n1) at=5n
meas tran n2_end find v(n2) at=5n
meas tran n3_end find v(n3) at=5n
meas tran q_before find v(q) at=1.95n
meas tran q_end find v(q) at=5n
echo "case5_n0_100fC_n0_min_V = $&n0_min"
echo "case5_n0_100fC_n1_max_V = $&n1_max"
echo "case5_n0_100fC_n0_end_V = $&n0_end"
echo "case5_n0_100fC_n1_end_V = $&n1_end"
echo "case5_n0_100fC_n2_end_V = $&n2_end"
echo "case5_n0_100fC_n3_end_V = $&n3_end"
echo "case5_n0_100fC_q_before_V = $&q_before"
echo "case5_n0_100fC_q_end_V = $&q_end"

* n0 and n2 together, charge search
set hold = 0
set flip = 1000
foreach charge 100 50 20 10 5
  alter vcharge_n0 dc=$charge
  alter vcharge_n2 dc=$charge
  tran 1p 5n 0 1p
  meas tran n0_end find v(n0) at=5n
  meas tran q_end find v(q) at=5n
  let flipped = n0_end lt 0.8
  echo "case5_dual_{$charge}fC_n0_end_V = $&n0_end"
  echo "case5_dual_{$charge}fC_q_end_V = $&q_end"
  echo "case5_dual_{$charge}fC_flipped = $&flipped"
  if flipped
    if $charge lt $flip
      set flip = $charge
    end
  else
    if $charge gt $hold
      set hold = $charge
    end
  end
end

* bisection between the largest holding and the smallest flipping charge
foreach step 1 2 3 4
  let middle = ($hold + $flip)/2
  set middle = "$&middle"
  alter vcharge_n0 dc=$middle
  alter vcharge_n2 dc=$middle
  tran 1p 5n 0 1p
  meas tran n0_end find v(n0) at=5n
  if n0_end lt 0.8
    set flip = $middle
  else
    set hold = $middle
  end
end
echo "case5_dual_largest_hold_fC = $hold"
echo "case5_dual_smallest_flip_fC = $flip"

.endc
.end
