* Single strikes of 100 fC on every diffusion of the latch while GATE is low

.include stimulus.spice

.control

* Vectors made after the first tran belong to that run's plot and are lost when
* it is destroyed, so every vector that is carried across runs is made here first.
let before = strike - 50e-12
let late = strike + 2e-9
let stop = late + 10e-12
let long_end = strike + 8e-9
let long_stop = long_end + 10e-12
let half = vdd/2
let kept = 0
let opposite = 0
let count = 22
let i = 0
let strikes = 0
let upsets = 0
let unwritten_runs = 0
let least_margin = 10
let least_collected = 1000

set sites = ( n0_nfet n1_nfet n2_nfet n3_nfet w0_nfet w1_nfet w2_nfet w3_nfet da_nfet dc_nfet s1_nfet qb_nfet q_nfet n0_pfet n1_pfet n2_pfet n3_pfet t1_pfet da_pfet dc_pfet qb_pfet q_pfet )
set nets = ( xh.n0 xh.n1 xh.n2 xh.n3 xh.w0 xh.w1 xh.w2 xh.w3 xh.da xh.dc xh.s1 xh.qb q xh.n0 xh.n1 xh.n2 xh.n3 xh.t1 xh.da xh.dc xh.qb q )
foreach stored 1 0
  foreach equal 1 0
    alterparam stored=$stored
    alterparam equal=$equal
    reset
    if $equal eq 1
      set level = d_equal
    else
      set level = d_opposite
    end
    let kept = $stored*vdd
    let opposite = vdd - kept

    * Every run, the reference one without a strike included, checks the stored
    * value before the strike and reads n0 to n3 and Q 2 ns after it.
    let i = 0
    while i le count
      if i eq 0
        set site = no_strike
      else
        set site = $sites[$&i]
        set net = $nets[$&i]
        alter vcharge_{$site} dc=100
      end
      tran 1p $&stop 0 5p
      meas tran n0_before find v(xh.n0) at=$&before
      meas tran n1_before find v(xh.n1) at=$&before
      meas tran n2_before find v(xh.n2) at=$&before
      meas tran n3_before find v(xh.n3) at=$&before
      meas tran q_before find v(q) at=$&before
      meas tran n0_late find v(xh.n0) at=$&late
      meas tran n1_late find v(xh.n1) at=$&late
      meas tran n2_late find v(xh.n2) at=$&late
      meas tran n3_late find v(xh.n3) at=$&late
      meas tran q_late find v(q) at=$&late
      let in_place = (abs(n0_before - kept) lt 0.1*vdd) and (abs(n2_before - kept) lt 0.1*vdd) and (abs(n1_before - opposite) lt 0.1*vdd) and (abs(n3_before - opposite) lt 0.1*vdd) and (abs(q_before - kept) lt 0.1*vdd)
      let held = ((n0_late gt vdd/2) eq $stored) and ((n2_late gt vdd/2) eq $stored) and ((n1_late gt vdd/2) ne $stored) and ((n3_late gt vdd/2) ne $stored) and ((q_late gt vdd/2) eq $stored)

      * separation of the stored high nodes from the stored low ones at the read
      if $stored eq 1
        let margin = min(n0_late, n2_late) - max(n1_late, n3_late)
      else
        let margin = min(n1_late, n3_late) - max(n0_late, n2_late)
      end
      let least_margin = min(least_margin, margin)
      if not in_place
        let unwritten_runs = unwritten_runs + 1
        echo "store{$stored}_{$level}_{$site}_in_place = 0"
      end

      if i eq 0
        echo "store{$stored}_{$level}_stored_ok = $&in_place"
        echo "store{$stored}_{$level}_no_strike_held = $&held"
        echo "store{$stored}_{$level}_no_strike_margin_V = $&margin"
      else
        meas tran collected integ i(vsense_{$site}) from=$&strike to=$&late
        meas tran struck_min min v($net) from=$&strike to=$&late
        meas tran struck_max max v($net) from=$&strike to=$&late
        let collected_fC = abs(collected)*1e15
        set name = store{$stored}_{$level}_{$site}
        let upset = 1 - held
        let upsets = upsets + upset
        echo "{$name}_upset = $&upset"
        echo "{$name}_margin_V = $&margin"
        echo "{$name}_struck_min_V = $&struck_min"
        echo "{$name}_struck_max_V = $&struck_max"
        let strikes = strikes + 1
        let least_collected = min(least_collected, collected_fC)

        * An upset strike is run again for 8 ns, to tell a lost value from a late
        * recovery, and gives the last time that Q crossed half supply.
        if upset
          let nodes_held = ((n0_late gt vdd/2) eq $stored) and ((n2_late gt vdd/2) eq $stored) and ((n1_late gt vdd/2) ne $stored) and ((n3_late gt vdd/2) ne $stored)
          echo "{$name}_nodes_held = $&nodes_held"
          destroy all
          tran 1p $&long_stop 0 5p
          meas tran n0_end find v(xh.n0) at=$&long_end
          meas tran n1_end find v(xh.n1) at=$&long_end
          meas tran n2_end find v(xh.n2) at=$&long_end
          meas tran n3_end find v(xh.n3) at=$&long_end
          meas tran q_end find v(q) at=$&long_end
          meas tran q_last when v(q)=$&half cross=last
          let held_8ns = ((n0_end gt vdd/2) eq $stored) and ((n2_end gt vdd/2) eq $stored) and ((n1_end gt vdd/2) ne $stored) and ((n3_end gt vdd/2) ne $stored) and ((q_end gt vdd/2) eq $stored)
          let q_last_ns = (q_last - strike)*1e9
          echo "{$name}_held_8ns = $&held_8ns"
          echo "{$name}_q_last_crossing_ns = $&q_last_ns"
        end
        alter vcharge_{$site} dc=0
      end
      destroy all
      let i = i + 1
    end
  end
end

* A strike has delivered 98.1 fC of its 100 fC by the read.
echo "strikes = $&strikes"
echo "least_collected_fC = $&least_collected"
echo "unwritten_runs = $&unwritten_runs"
echo "upsets = $&upsets"
echo "least_margin_V = $&least_margin"
echo "deck_complete = 1"
.endc
