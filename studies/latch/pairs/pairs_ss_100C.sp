* hcg_dlxtp_1 strikes on pairs of drains, ss corner, 1.60 V, 100 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../devices.spice
.include ../dlxtp.spice
.include ../widths.spice
.temp 100

.param vdd=1.6 edge=50p stored=1 hold=200p
.param fall=0.5n strike=1.0n rise_time=20p fall_time=500p
.param kept={vdd*stored} opposite={vdd*(1-stored)}
.csparam vdd={vdd} strike={strike}

* supplies and stimulus
* GATE is high at time zero, so the operating point writes the stored value.
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vgate gate 0 pwl(0 {vdd} {fall-edge/2} {vdd} {fall+edge/2} 0)
Vd d 0 pwl(0 {kept} {fall+hold-edge/2} {kept} {fall+hold+edge/2} {opposite})
Cload q vgnd 5f

* strike sources, charge in fC set from the control block
* An nfet drain strike draws current from the node to VGND, a pfet drain strike
* drives current from VPWR into the node. Each has a 0 V source to measure it.
.func shape(t) {(t > strike ? exp(-(t-strike)/fall_time) - exp(-(t-strike)/rise_time) : 0)/(fall_time-rise_time)}
Vcharge_n0_nfet charge_n0_nfet 0 0
Bhit_n0_nfet n0 sense_n0_nfet I = v(charge_n0_nfet)*1e-15*shape(time)
Vsense_n0_nfet sense_n0_nfet vgnd 0
Vcharge_n1_nfet charge_n1_nfet 0 0
Bhit_n1_nfet n1 sense_n1_nfet I = v(charge_n1_nfet)*1e-15*shape(time)
Vsense_n1_nfet sense_n1_nfet vgnd 0
Vcharge_n2_nfet charge_n2_nfet 0 0
Bhit_n2_nfet n2 sense_n2_nfet I = v(charge_n2_nfet)*1e-15*shape(time)
Vsense_n2_nfet sense_n2_nfet vgnd 0
Vcharge_n3_nfet charge_n3_nfet 0 0
Bhit_n3_nfet n3 sense_n3_nfet I = v(charge_n3_nfet)*1e-15*shape(time)
Vsense_n3_nfet sense_n3_nfet vgnd 0
Vcharge_n0_pfet charge_n0_pfet 0 0
Bhit_n0_pfet sense_n0_pfet n0 I = v(charge_n0_pfet)*1e-15*shape(time)
Vsense_n0_pfet vpwr sense_n0_pfet 0
Vcharge_n1_pfet charge_n1_pfet 0 0
Bhit_n1_pfet sense_n1_pfet n1 I = v(charge_n1_pfet)*1e-15*shape(time)
Vsense_n1_pfet vpwr sense_n1_pfet 0
Vcharge_n2_pfet charge_n2_pfet 0 0
Bhit_n2_pfet sense_n2_pfet n2 I = v(charge_n2_pfet)*1e-15*shape(time)
Vsense_n2_pfet vpwr sense_n2_pfet 0
Vcharge_n3_pfet charge_n3_pfet 0 0
Bhit_n3_pfet sense_n3_pfet n3 I = v(charge_n3_pfet)*1e-15*shape(time)
Vsense_n3_pfet vpwr sense_n3_pfet 0
Vcharge_g0_nfet charge_g0_nfet 0 0
Bhit_g0_nfet g0 sense_g0_nfet I = v(charge_g0_nfet)*1e-15*shape(time)
Vsense_g0_nfet sense_g0_nfet vgnd 0
Vcharge_g1_nfet charge_g1_nfet 0 0
Bhit_g1_nfet g1 sense_g1_nfet I = v(charge_g1_nfet)*1e-15*shape(time)
Vsense_g1_nfet sense_g1_nfet vgnd 0
Vcharge_g2_nfet charge_g2_nfet 0 0
Bhit_g2_nfet g2 sense_g2_nfet I = v(charge_g2_nfet)*1e-15*shape(time)
Vsense_g2_nfet sense_g2_nfet vgnd 0
Vcharge_g3_nfet charge_g3_nfet 0 0
Bhit_g3_nfet g3 sense_g3_nfet I = v(charge_g3_nfet)*1e-15*shape(time)
Vsense_g3_nfet sense_g3_nfet vgnd 0
.include input_stage_strikes.spice

.control

* Vectors made after the first tran belong to that run's plot and are lost at the
* next one, so every vector that is carried across runs is made here first.
let before = strike - 50e-12
let late = strike + 3e-9
let stop = late + 10e-12
let unsettled_runs = 0
let kept = 0
let opposite = 0
let count = 16
let i = 0
let j = 0
let charge = 0
let phase = 0
let largest_held = 0
let least_flip = 0

foreach stored 1 0
  alterparam stored=$stored
  reset

  * drains that can oppose the stored value, the write gate controls, and
  * both polarities on the nets of the D input stage
  if $stored eq 1
    set sites = ( n0_nfet n2_nfet n1_pfet n3_pfet g0_nfet g1_nfet g2_nfet g3_nfet da_nfet da_pfet dc_nfet dc_pfet dt_nfet dt_pfet db_nfet db_pfet )
  else
    set sites = ( n0_pfet n2_pfet n1_nfet n3_nfet g0_nfet g1_nfet g2_nfet g3_nfet da_nfet da_pfet dc_nfet dc_pfet dt_nfet dt_pfet db_nfet db_pfet )
  end
  set nets = ( n0 n2 n1 n3 g0 g1 g2 g3 da da dc dc dt dt db db )
  let kept = $stored*vdd
  let opposite = vdd - kept

  * no strike
  tran 1p $&stop 0 5p
  meas tran n0_before find v(n0) at=$&before
  meas tran n1_before find v(n1) at=$&before
  meas tran n2_before find v(n2) at=$&before
  meas tran n3_before find v(n3) at=$&before
  meas tran q_before find v(q) at=$&before
  let stored_ok = (abs(n0_before - kept) lt 0.1*vdd) and (abs(n2_before - kept) lt 0.1*vdd) and (abs(n1_before - opposite) lt 0.1*vdd) and (abs(n3_before - opposite) lt 0.1*vdd) and (abs(q_before - kept) lt 0.1*vdd)
  echo "store{$stored}_stored_ok = $&stored_ok"

  * one site alone at 100 fC
  let i = 1
  while i le count
    set first = $sites[$&i]
    alter vcharge_{$first} dc=100
    tran 1p $&stop 0 5p
    meas tran n0_late find v(n0) at=$&late
    meas tran n1_late find v(n1) at=$&late
    meas tran n2_late find v(n2) at=$&late
    meas tran n3_late find v(n3) at=$&late
    meas tran collected integ i(vsense_{$first}) from=$&strike to=$&late

    * how far the struck net leaves its rails, and how far the stored nodes move
    set net = $nets[$&i]
    meas tran struck_min min v($net) from=$&strike to=$&late
    meas tran struck_max max v($net) from=$&strike to=$&late
    if $stored eq 1
      meas tran high_a min v(n0) from=$&strike to=$&late
      meas tran high_b min v(n2) from=$&strike to=$&late
      meas tran low_a max v(n1) from=$&strike to=$&late
      meas tran low_b max v(n3) from=$&strike to=$&late
    else
      meas tran high_a min v(n1) from=$&strike to=$&late
      meas tran high_b min v(n3) from=$&strike to=$&late
      meas tran low_a max v(n0) from=$&strike to=$&late
      meas tran low_b max v(n2) from=$&strike to=$&late
    end
    let high_min = min(high_a, high_b)
    let low_max = max(low_a, low_b)
    let held = ((n0_late gt vdd/2) eq $stored) and ((n2_late gt vdd/2) eq $stored) and ((n1_late gt vdd/2) ne $stored) and ((n3_late gt vdd/2) ne $stored)
    let flipped = ((n0_late gt vdd/2) ne $stored) and ((n2_late gt vdd/2) ne $stored) and ((n1_late gt vdd/2) eq $stored) and ((n3_late gt vdd/2) eq $stored)
    if not (held or flipped)
      let unsettled_runs = unsettled_runs + 1
      set name = store{$stored}_{$first}_alone_100fC_unsettled
      echo "{$name}_n0_V = $&n0_late"
      echo "{$name}_n1_V = $&n1_late"
      echo "{$name}_n2_V = $&n2_late"
      echo "{$name}_n3_V = $&n3_late"
    end
    let collected_fC = abs(collected)*1e15
    echo "store{$stored}_{$first}_alone_100fC_held = $&held"
    echo "store{$stored}_{$first}_alone_100fC_collected_fC = $&collected_fC"
    echo "store{$stored}_{$first}_alone_100fC_struck_min_V = $&struck_min"
    echo "store{$stored}_{$first}_alone_100fC_struck_max_V = $&struck_max"
    echo "store{$stored}_{$first}_alone_100fC_high_nodes_min_V = $&high_min"
    echo "store{$stored}_{$first}_alone_100fC_low_nodes_max_V = $&low_max"
    alter vcharge_{$first} dc=0
    let i = i + 1
  end

  * Every pair of sites is first struck with 100 fC. A pair that flips is then laddered
  * up from 5 fC in 5 fC steps to its first flip, and the step below that is halved once.
  let i = 1
  while i lt count
    let j = i + 1
    while j le count
      set first = $sites[$&i]
      set second = $sites[$&j]
      set pair = store{$stored}_{$first}_{$second}
      let charge = 100
      let phase = 0
      let largest_held = 0
      let least_flip = 0
      while phase lt 3
        alter vcharge_{$first} dc=$&charge
        alter vcharge_{$second} dc=$&charge
        tran 1p $&stop 0 5p
        meas tran n0_late find v(n0) at=$&late
        meas tran n1_late find v(n1) at=$&late
        meas tran n2_late find v(n2) at=$&late
        meas tran n3_late find v(n3) at=$&late
        let held = ((n0_late gt vdd/2) eq $stored) and ((n2_late gt vdd/2) eq $stored) and ((n1_late gt vdd/2) ne $stored) and ((n3_late gt vdd/2) ne $stored)
        let flipped = ((n0_late gt vdd/2) ne $stored) and ((n2_late gt vdd/2) ne $stored) and ((n1_late gt vdd/2) eq $stored) and ((n3_late gt vdd/2) eq $stored)
        set label = "$&charge"
        if not (held or flipped)
          let unsettled_runs = unsettled_runs + 1
          echo "{$pair}_{$label}fC_unsettled_n0_V = $&n0_late"
          echo "{$pair}_{$label}fC_unsettled_n1_V = $&n1_late"
          echo "{$pair}_{$label}fC_unsettled_n2_V = $&n2_late"
          echo "{$pair}_{$label}fC_unsettled_n3_V = $&n3_late"
        end
        echo "{$pair}_{$label}fC_held = $&held"
        if phase eq 0
          if held
            let largest_held = charge
            let phase = 3
          else
            let charge = 5
            let phase = 1
          end
        else
          if phase eq 1
            if held
              let largest_held = charge
              let charge = charge + 5
            else
              let least_flip = charge
              let charge = charge - 2.5
              let phase = 2
            end
          else
            if held
              let largest_held = charge
            else
              let least_flip = charge
            end
            let phase = 3
          end
        end
      end
      echo "{$pair}_largest_held_fC = $&largest_held"
      if least_flip gt 0
        echo "{$pair}_least_flip_fC = $&least_flip"
      end
      alter vcharge_{$first} dc=0
      alter vcharge_{$second} dc=0
      let j = j + 1
    end
    let i = i + 1
  end
end
echo "unsettled_runs = $&unsettled_runs"
echo "deck_complete = 1"
.endc
.end
