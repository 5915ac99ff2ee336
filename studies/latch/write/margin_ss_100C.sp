* hcg_dlxtp_1 least GATE pulse and data setup that still write, ss corner, 1.60 V, 100 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../devices.spice
.include ../dlxtp.spice
.include ../widths.spice
.temp 100

.param vdd=1.6 edge=50p hold=200p rise=1.5n
.param value=1 pulse=1n setup=1.5n
.param old={vdd*(1-value)} new={vdd*value} fall={rise+pulse}
.csparam vdd={vdd} rise={rise}

* supplies and stimulus
* The first GATE pulse stores the old value at the operating point. The second one
* writes the new value, which D takes setup ahead of the falling GATE edge.
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vgate gate 0 pwl(0 {vdd} {0.5n-edge/2} {vdd} {0.5n+edge/2} 0
+ {rise-edge/2} 0 {rise+edge/2} {vdd} {fall-edge/2} {vdd} {fall+edge/2} 0)
Vd d 0 pwl(0 {old} {fall-setup-edge/2} {old} {fall-setup+edge/2} {new}
+ {fall+hold-edge/2} {new} {fall+hold+edge/2} {old})
Cload q vgnd 5f

.control

* Vectors made after the first tran belong to that run's plot and are lost at the
* next one, so every vector that is carried across runs is made here first.
let step_ps = 0
let step = 0
let early = 0
let fall = 0
let before = 0
let late = 0
let stop = 0
let written = 0
let old_stored = 0
let last_unwritten_ps = 0

* Each search steps up by 10 ps and stops at the first pulse or setup that writes,
* or at 400 ps. A pulse run sets D 0.5 ns before GATE rises.
* A wide core can refuse the first write, so the old value is checked before the second
* GATE pulse, and a search whose old value never stored is reported as not found.
foreach core 0.42 0.64 0.84
  alterparam w_core_n=$core
  alterparam w_core_p=$core
  foreach mode 0 1
    if $mode eq 0
      set search = pulse
    else
      set search = setup
    end
    foreach value 1 0
      alterparam value=$value
      let step_ps = 40 + 10*$mode
      let written = 0
      let old_stored = 1
      let last_unwritten_ps = 0
      while step_ps le 400
        let step = step_ps*1e-12
        if $mode eq 0
          let early = step + 0.5e-9
          alterparam pulse=$&step
          alterparam setup=$&early
          let fall = rise + step
        else
          alterparam pulse=1e-9
          alterparam setup=$&step
          let fall = rise + 1e-9
        end
        reset
        let before = rise - 50e-12
        let late = fall + 2e-9
        let stop = late + 10e-12
        tran 1p $&stop 0 5p
        meas tran n0_old find v(n0) at=$&before
        meas tran q_late find v(q) at=$&late
        meas tran n0_late find v(n0) at=$&late
        meas tran n1_late find v(n1) at=$&late
        meas tran n2_late find v(n2) at=$&late
        meas tran n3_late find v(n3) at=$&late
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
      end
      set name = core_{$core}_{$search}_write{$value}
      if written
        echo "{$name}_least_ps = $&step_ps"
      end
      echo "{$name}_largest_unwritten_ps = $&last_unwritten_ps"
      echo "{$name}_old_stored = $&old_stored"
      echo "{$name}_found = $&written"
    end
  end
end
echo "deck_complete = 1"
.endc
.end
