* hcg_dlxtp_1 schematic, least GATE pulse and data setup that write, ss corner, 1.60 V, 100 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd=1.6
.temp 100
.include schematic.spice

.param edge=50p hold=200p load1=0.5n rise=2.0n
.param value=1 pulse=300p setup=1.3n
.param old={vdd*(1-value)} new={vdd*value} fall={rise+pulse}
.csparam vdd={vdd} rise={rise}
.option method=gear reltol=1e-4 trtol=0.05

* supplies, stimulus and load
* GATE is high at time zero with D at the old value, so the operating point
* stores it. The second GATE pulse writes the new value, which D takes setup
* ahead of the falling GATE edge and leaves hold after it.
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vgate gate 0 pwl(0 {vdd} {load1-edge/2} {vdd} {load1+edge/2} 0
+ {rise-edge/2} 0 {rise+edge/2} {vdd} {fall-edge/2} {vdd} {fall+edge/2} 0)
Vd d 0 pwl(0 {old} {fall-setup-edge/2} {old} {fall-setup+edge/2} {new}
+ {fall+hold-edge/2} {new} {fall+hold+edge/2} {old})
Cload q vgnd 10f

.control

* vectors carried across runs
* Vectors made after a tran belong to that run's plot and are lost at the
* next one, so the ones the searches carry are made here first.
let step_ps = 0
let limit_ps = 0
let step = 0
let fall = 0
let early = 0
let stop = 0
let written = 0
let old_stored = 0
let last_unwritten_ps = 0

* searches
* Each search steps up by 10 ps and stops at the first setting that writes.
* The GATE pulse search has D change 1 ns before GATE rises and stops at
* 400 ps. The setup search holds GATE high for 1 ns and stops at 600 ps.
foreach mode 0 1
  if $mode eq 0
    set search = pulse
    let step_ps = 20
    let limit_ps = 400
  else
    set search = setup
    let step_ps = 0
    let limit_ps = 600
  end
  foreach value 1 0
    alterparam value=$value
    let written = 0
    let old_stored = 1
    let last_unwritten_ps = -1
    while step_ps le limit_ps
      let step = step_ps*1e-12
      if $mode eq 0
        let early = step + 1e-9
        alterparam pulse=$&step
        alterparam setup=$&early
        let fall = rise + step
      else
        alterparam pulse=1e-9
        alterparam setup=$&step
        let fall = rise + 1e-9
      end
      reset
      let before = rise - 100e-12
      let late = fall + 2e-9
      let stop = late + 20e-12
      tran 1p $&stop 0 20p
      meas tran n0_old find v(xh.n0) at=$&before
      meas tran q_late find v(q) at=$&late
      meas tran n0_late find v(xh.n0) at=$&late
      meas tran n1_late find v(xh.n1) at=$&late
      meas tran n2_late find v(xh.n2) at=$&late
      meas tran n3_late find v(xh.n3) at=$&late
      let high = $value*vdd
      let low = vdd - high
      let old_stored = abs(n0_old - low) lt 0.1*vdd
      if not old_stored
        break
      end
      let written = (abs(q_late - high) lt 0.1*vdd) and (abs(n0_late - high) lt 0.1*vdd) and (abs(n1_late - low) lt 0.1*vdd) and (abs(n2_late - high) lt 0.1*vdd) and (abs(n3_late - low) lt 0.1*vdd)
      if written
        break
      end
      let last_unwritten_ps = step_ps
      let step_ps = step_ps + 10
      destroy all
    end
    set name = {$search}_write{$value}
    if written
      echo "{$name}_least_ps = $&step_ps"
    end
    echo "{$name}_largest_unwritten_ps = $&last_unwritten_ps"
    echo "{$name}_old_stored = $&old_stored"
    echo "{$name}_found = $&written"
    if $mode eq 0
      let step_ps = 20
    else
      let step_ps = 0
    end
  end
end
echo "deck_complete = 1"
.endc
.end
