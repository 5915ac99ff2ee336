* hcg_dlxtp_1 D to Q and its stage delays at five sets of widths, tt corner, 1.80 V, 25 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 25
.include ../devices.spice
.include ../widths.spice
.include ../wiring.spice
.include ../dlxtp.spice

.param edge=23p drise=1n dfall=3.5n
.csparam vdd={vdd} drise={drise} dfall={dfall}
.option method=gear reltol=1e-4 trtol=0.05

* supplies, stimulus and load
* GATE is held high with D low, so the operating point stores 0.
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vgate gate 0 {vdd}
Vd d 0 pwl(0 0 {drise-edge/2} 0 {drise+edge/2} {vdd} {dfall-edge/2} {vdd} {dfall+edge/2} 0)
Cload q vgnd 10.32f

.control

* width sets
* The final widths run first, from widths.spice as it is, because alterparam
* holds across runs. The others start from the input stage and guard gate at
* 0.42 um and widen one group at a time.
foreach step 1 2 3 4 5
  if $step eq 1
    set name = final
  end
  if $step eq 2
    set name = narrow
    alterparam w_core_p=0.42
    alterparam w_da_n=0.42
    alterparam w_da_p=0.42
    alterparam w_dc_p=0.42
    alterparam w_guard_n=0.42
    alterparam w_guard_p=0.42
    reset
  end
  if $step eq 3
    set name = mpdc
    alterparam w_dc_p=0.84
    reset
  end
  if $step eq 4
    set name = core_pfet
    alterparam w_core_p=0.64
    reset
  end
  if $step eq 5
    set name = guard_nfet
    alterparam w_guard_n=0.65
    alterparam w_da_n=0.65
    reset
  end

  tran 1p 6n 0 1p
  let half = vdd/2

  * D rise: dc pulls n1 and n3 down, then n0 and n2 rise and the guard pulls qb down
  let start = drise - 100e-12
  meas tran rise_d_q trig v(d) val=$&half td=$&start rise=1 targ v(q) val=$&half td=$&start rise=1
  meas tran rise_d_da trig v(d) val=$&half td=$&start rise=1 targ v(da) val=$&half td=$&start fall=1
  meas tran rise_da_dc trig v(da) val=$&half td=$&start fall=1 targ v(dc) val=$&half td=$&start rise=1
  meas tran rise_dc_n1 trig v(dc) val=$&half td=$&start rise=1 targ v(n1) val=$&half td=$&start fall=1
  meas tran rise_n1_n0 trig v(n1) val=$&half td=$&start fall=1 targ v(n0) val=$&half td=$&start rise=1
  meas tran rise_n0_qb trig v(n0) val=$&half td=$&start rise=1 targ v(qb) val=$&half td=$&start fall=1
  meas tran rise_qb_q trig v(qb) val=$&half td=$&start fall=1 targ v(q) val=$&half td=$&start rise=1
  foreach stage d_q d_da da_dc dc_n1 n1_n0 n0_qb qb_q
    let ps = rise_$stage*1e12
    echo "{$name}_rise_{$stage}_ps = $&ps"
    unlet ps
  end

  * D fall: da pulls n0 and n2 down directly, and n1 rises once dc has let go
  let start = dfall - 100e-12
  meas tran fall_d_q trig v(d) val=$&half td=$&start fall=1 targ v(q) val=$&half td=$&start fall=1
  meas tran fall_d_da trig v(d) val=$&half td=$&start fall=1 targ v(da) val=$&half td=$&start rise=1
  meas tran fall_da_dc trig v(da) val=$&half td=$&start rise=1 targ v(dc) val=$&half td=$&start fall=1
  meas tran fall_da_n0 trig v(da) val=$&half td=$&start rise=1 targ v(n0) val=$&half td=$&start fall=1
  meas tran fall_n0_n1 trig v(n0) val=$&half td=$&start fall=1 targ v(n1) val=$&half td=$&start rise=1
  meas tran fall_n0_qb trig v(n0) val=$&half td=$&start fall=1 targ v(qb) val=$&half td=$&start rise=1
  meas tran fall_qb_q trig v(qb) val=$&half td=$&start rise=1 targ v(q) val=$&half td=$&start fall=1
  foreach stage d_q d_da da_dc da_n0 n0_n1 n0_qb qb_q
    let ps = fall_$stage*1e12
    echo "{$name}_fall_{$stage}_ps = $&ps"
    unlet ps
  end

  destroy all
end
echo "deck_complete = 1"
.endc
.end
