* Write 1, then write 0, reading each back on Q with D opposed

.param edge=50p
.param rise1=1.5n fall1=2.5n rise2=5.5n fall2=6.5n hold=200p
.csparam vdd={vdd} rise1={rise1} fall1={fall1} rise2={rise2} fall2={fall2} hold={hold}

* supplies and stimulus
* GATE is high at time zero with D low, so the operating point starts the latch at 0.
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vgate gate 0 pwl(0 {vdd} {0.5n-edge/2} {vdd} {0.5n+edge/2} 0
+ {rise1-edge/2} 0 {rise1+edge/2} {vdd} {fall1-edge/2} {vdd} {fall1+edge/2} 0
+ {rise2-edge/2} 0 {rise2+edge/2} {vdd} {fall2-edge/2} {vdd} {fall2+edge/2} 0)
Vd d 0 pwl(0 0 {0.5n+hold-edge/2} 0 {0.5n+hold+edge/2} {vdd}
+ {fall1+hold-edge/2} {vdd} {fall1+hold+edge/2} 0
+ {fall2+hold-edge/2} 0 {fall2+hold+edge/2} {vdd})
Cload q vgnd 5f

.control
tran 1p 8.5n 0 5p

* write 1, then write 0
foreach value 1 0
  if $value eq 1
    let fall = fall1
    let start = rise1 - 100e-12
  else
    let fall = fall2
    let start = rise2 - 100e-12
  end
  let early = fall + hold - 50e-12
  let late = fall + 2e-9
  let high = $value*vdd
  let low = vdd - high
  meas tran q_early find v(q) at=$&early
  meas tran q_late find v(q) at=$&late
  meas tran n0_late find v(n0) at=$&late
  meas tran n1_late find v(n1) at=$&late
  meas tran n2_late find v(n2) at=$&late
  meas tran n3_late find v(n3) at=$&late
  let n0_settle = abs(n0_late - high) lt 0.1*vdd
  let n1_settle = abs(n1_late - low) lt 0.1*vdd
  let n2_settle = abs(n2_late - high) lt 0.1*vdd
  let n3_settle = abs(n3_late - low) lt 0.1*vdd
  let q_settle = (abs(q_early - high) lt 0.1*vdd) and (abs(q_late - high) lt 0.1*vdd)
  let written = n0_settle and n1_settle and n2_settle and n3_settle and q_settle
  echo "write{$value}_q_before_d_V = $&q_early"
  echo "write{$value}_q_2ns_V = $&q_late"
  echo "write{$value}_n0_2ns_V = $&n0_late"
  echo "write{$value}_n1_2ns_V = $&n1_late"
  echo "write{$value}_n2_2ns_V = $&n2_late"
  echo "write{$value}_n3_2ns_V = $&n3_late"
  echo "write{$value}_written = $&written"

  * GATE rise to the n0 and Q crossings at half supply
  let half = vdd/2
  if $value eq 1
    meas tran n0_delay trig v(gate) val=$&half td=$&start rise=1 targ v(n0) val=$&half td=$&start rise=1
    meas tran q_delay trig v(gate) val=$&half td=$&start rise=1 targ v(q) val=$&half td=$&start rise=1
  else
    meas tran n0_delay trig v(gate) val=$&half td=$&start rise=1 targ v(n0) val=$&half td=$&start fall=1
    meas tran q_delay trig v(gate) val=$&half td=$&start rise=1 targ v(q) val=$&half td=$&start fall=1
  end
  let n0_ps = n0_delay*1e12
  let q_ps = q_delay*1e12
  echo "write{$value}_gate_to_n0_ps = $&n0_ps"
  echo "write{$value}_gate_to_q_ps = $&q_ps"
end
echo "deck_complete = 1"
.endc
