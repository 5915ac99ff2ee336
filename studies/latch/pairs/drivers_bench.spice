* Single strikes on the nets of the D input stage while the latch holds,
* with D equal to the stored value and opposite to it

.param edge=50p stored=1 equal=0 hold=200p
.param fall=0.5n strike=1.0n rise_time=20p fall_time=500p
.param kept={vdd*stored} later={equal ? kept : vdd*(1-stored)}
.csparam vdd={vdd} strike={strike}

* supplies and stimulus
* GATE is high at time zero, so the operating point writes the stored value.
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vgate gate 0 pwl(0 {vdd} {fall-edge/2} {vdd} {fall+edge/2} 0)
Vd d 0 pwl(0 {kept} {fall+hold-edge/2} {kept} {fall+hold+edge/2} {later})
Cload q vgnd 5f

* strike sources as in pairs_ss_100C.sp, charge in fC
.func shape(t) {(t > strike ? exp(-(t-strike)/fall_time) - exp(-(t-strike)/rise_time) : 0)/(fall_time-rise_time)}
.include input_stage_strikes.spice

.control

* vectors carried across runs are made before the first tran
let before = strike - 50e-12
let late = strike + 3e-9
let stop = late + 10e-12
let kept = 0
let opposite = 0
let count = 8
let i = 0
let k = 0
let upsets = 0

set sites = ( da_nfet da_pfet dc_nfet dc_pfet dt_nfet dt_pfet db_nfet db_pfet )
set nets = ( da da dc dc dt dt db db )
set charges = ( 50 100 150 )
foreach stored 1 0
  foreach equal 1 0
    alterparam stored=$stored
    alterparam equal=$equal
    reset
    if $equal eq 1
      set dname = d_equal
    else
      set dname = d_opposite
    end
    let kept = $stored*vdd
    let opposite = vdd - kept

    * no strike
    tran 1p $&stop 0 5p
    meas tran n0_before find v(n0) at=$&before
    meas tran n1_before find v(n1) at=$&before
    meas tran n2_before find v(n2) at=$&before
    meas tran n3_before find v(n3) at=$&before
    let stored_ok = (abs(n0_before - kept) lt 0.1*vdd) and (abs(n2_before - kept) lt 0.1*vdd) and (abs(n1_before - opposite) lt 0.1*vdd) and (abs(n3_before - opposite) lt 0.1*vdd)
    echo "store{$stored}_{$dname}_stored_ok = $&stored_ok"

    let i = 1
    while i le count
      set site = $sites[$&i]
      set net = $nets[$&i]
      let k = 1
      while k le 3
        set charge = $charges[$&k]
        alter vcharge_{$site} dc=$charge
        tran 1p $&stop 0 5p
        meas tran n0_late find v(n0) at=$&late
        meas tran n1_late find v(n1) at=$&late
        meas tran n2_late find v(n2) at=$&late
        meas tran n3_late find v(n3) at=$&late
        meas tran struck_min min v($net) from=$&strike to=$&late
        meas tran struck_max max v($net) from=$&strike to=$&late
        let held = ((n0_late gt vdd/2) eq $stored) and ((n2_late gt vdd/2) eq $stored) and ((n1_late gt vdd/2) ne $stored) and ((n3_late gt vdd/2) ne $stored)
        if not held
          let upsets = upsets + 1
        end
        set name = store{$stored}_{$dname}_{$site}_{$charge}fC
        echo "{$name}_held = $&held"
        echo "{$name}_struck_min_V = $&struck_min"
        echo "{$name}_struck_max_V = $&struck_max"
        alter vcharge_{$site} dc=0
        let k = k + 1
      end
      let i = i + 1
    end
  end
end
echo "upsets = $&upsets"
echo "deck_complete = 1"
.endc
