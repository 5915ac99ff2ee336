* Write 1 and write 0 with GATE pulses, read back, then D to Q with GATE held high

.param edge=50p hold=200p pulse=300p
.param load1=0.5n drise1=1.0n rise1=2.0n rise2=5.0n open=8.5n drise=9.5n dfall=12.0n
.param fall1={rise1+pulse} fall2={rise2+pulse}
.csparam vdd={vdd} edge={edge} hold={hold} rise1={rise1} fall1={fall1} rise2={rise2} fall2={fall2}
.csparam drise={drise} dfall={dfall}

* simulator options of the characterisation (characterise/options.tcl)
* The trapezoidal default rings in the gate and supply currents for tens of
* nanoseconds after an edge, which keeps an energy window open.
.option method=gear reltol=1e-4 trtol=0.05

* supplies, stimulus and load
* GATE is high at time zero with D low, so the operating point stores 0.
* D always turns against the stored value hold after GATE falls, and goes
* low before GATE opens for good at 8.5 ns.
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vgate gate 0 pwl(0 {vdd} {load1-edge/2} {vdd} {load1+edge/2} 0
+ {rise1-edge/2} 0 {rise1+edge/2} {vdd} {fall1-edge/2} {vdd} {fall1+edge/2} 0
+ {rise2-edge/2} 0 {rise2+edge/2} {vdd} {fall2-edge/2} {vdd} {fall2+edge/2} 0
+ {open-edge/2} 0 {open+edge/2} {vdd})
Vd d 0 pwl(0 0 {drise1-edge/2} 0 {drise1+edge/2} {vdd}
+ {fall1+hold-edge/2} {vdd} {fall1+hold+edge/2} 0
+ {fall2+hold-edge/2} 0 {fall2+hold+edge/2} {vdd}
+ {open-0.5n-edge/2} {vdd} {open-0.5n+edge/2} 0
+ {drise-edge/2} 0 {drise+edge/2} {vdd} {dfall-edge/2} {vdd} {dfall+edge/2} 0)
Cload q vgnd 10f

.control

* widths
* A deck that sets the lists stacks, pfets and nfets sweeps them (nfet 0 follows
* the stack); otherwise one run takes the widths of widths.spice as they are.
* MNDC follows the stack in the schematic itself, because the layout draws it in
* the stack's diffusion.
if $?stacks
  set sweep
else
  set stacks = ( 0 )
  set pfets = ( 0 )
  set nfets = ( 0 )
end

foreach stack $stacks
foreach pfet $pfets
foreach nfet $nfets
  set tag = ""
  if $?sweep
    if $nfet eq 0
      set core = $stack
    else
      set core = $nfet
    end
    alterparam w_stack=$stack
    alterparam w_core_p=$pfet
    alterparam w_core_n=$core
    reset
    set tag = stack{$stack}_pfet{$pfet}_nfet{$core}_
  end

  * An energy run goes on for 400 ns after the D fall, the longest window the
  * characterisation allows, because the stacks' middle nodes and s1 float after
  * an edge and hold the supply current above its rest for tens of nanoseconds.
  if $?energy
    let stop = dfall + 401e-9
  else
    let stop = dfall + 3e-9
  end
  tran 1p $&stop 0 20p
  let half = vdd/2

  * write 1, then write 0
  * A write counts only where n0 held the other value before GATE rose, so
  * that a failed write 1 does not leave an empty write 0 behind it.
  foreach value 1 0
    if $value eq 1
      let rise = rise1
      let fall = fall1
    else
      let rise = rise2
      let fall = fall2
    end
    let before = rise - 100e-12
    let late = fall + 2e-9
    let high = $value*vdd
    let low = vdd - high
    meas tran n0_before find v(xh.n0) at=$&before
    meas tran q_late find v(q) at=$&late
    meas tran n0_late find v(xh.n0) at=$&late
    meas tran n1_late find v(xh.n1) at=$&late
    meas tran n2_late find v(xh.n2) at=$&late
    meas tran n3_late find v(xh.n3) at=$&late
    let old_stored = abs(n0_before - low) lt 0.1*vdd
    let n0_settled = abs(n0_late - high) lt 0.1*vdd
    let n1_settled = abs(n1_late - low) lt 0.1*vdd
    let n2_settled = abs(n2_late - high) lt 0.1*vdd
    let n3_settled = abs(n3_late - low) lt 0.1*vdd
    let q_settled = abs(q_late - high) lt 0.1*vdd
    let written = old_stored and n0_settled and n1_settled and n2_settled and n3_settled and q_settled
    echo "{$tag}write{$value}_old_stored = $&old_stored"
    echo "{$tag}write{$value}_q_2ns_V = $&q_late"
    echo "{$tag}write{$value}_written = $&written"

    * GATE rise to n0 and Q at half supply, only where the write took
    if written
      if $value eq 1
        meas tran n0_delay trig v(gate) val=$&half td=$&before rise=1 targ v(xh.n0) val=$&half td=$&before rise=1
        meas tran q_delay trig v(gate) val=$&half td=$&before rise=1 targ v(q) val=$&half td=$&before rise=1
      else
        meas tran n0_delay trig v(gate) val=$&half td=$&before rise=1 targ v(xh.n0) val=$&half td=$&before fall=1
        meas tran q_delay trig v(gate) val=$&half td=$&before rise=1 targ v(q) val=$&half td=$&before fall=1
      end
      let n0_ps = n0_delay*1e12
      let q_ps = q_delay*1e12
      echo "{$tag}write{$value}_gate_to_n0_ps = $&n0_ps"
      echo "{$tag}write{$value}_gate_to_q_ps = $&q_ps"
    end
  end

  * D to Q with GATE held high
  let start = drise - 100e-12
  meas tran dq_rise trig v(d) val=$&half td=$&start rise=1 targ v(q) val=$&half td=$&start rise=1
  let start = dfall - 100e-12
  meas tran dq_fall trig v(d) val=$&half td=$&start fall=1 targ v(q) val=$&half td=$&start fall=1
  let rise_ps = dq_rise*1e12
  let fall_ps = dq_fall*1e12
  echo "{$tag}d_to_q_rise_ps = $&rise_ps"
  echo "{$tag}d_to_q_fall_ps = $&fall_ps"

  * supply energy of the D rise and fall
  * The window opens with the D rise and closes after the last sample at which
  * the supply current is more than 1 nA off its rest or Q is more than 1 % of
  * the supply off ground. The rest is the operating point at time zero, which
  * is the state after the D fall (GATE high, D low, 0 stored). A window that
  * has not closed by 1 ns before the end of the run is reported as open.
  if $?energy
    let open_at = drise - edge/2
    let rest = i(vpwr)[0]
    let unsettled = (abs(i(vpwr) - rest) gt 1e-9) or (abs(v(q)) gt 0.01*vdd)
    let close_at = vecmax(unsettled * time * (time gt open_at))
    let closed = close_at lt (stop - 1e-9)
    meas tran charge integ i(vpwr) from=$&open_at to=$&close_at
    let energy_fJ = -charge*vdd*1e15
    let window_ns = (close_at - open_at)*1e9
    let rest_nA = -rest*1e9
    echo "{$tag}supply_rest_nA = $&rest_nA"
    echo "{$tag}energy_window_ns = $&window_ns"
    echo "{$tag}energy_window_closed = $&closed"
    echo "{$tag}energy_fJ = $&energy_fJ"
  end

  destroy all
end
end
end
echo "deck_complete = 1"
.endc
