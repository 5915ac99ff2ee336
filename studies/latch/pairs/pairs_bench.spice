* Strikes on pairs of diffusions of the latch while GATE is low, for the stored
* value that the deck sets, with D equal to it and opposite

.include stimulus.spice

.control

* Vectors made after the first tran belong to that run's plot and are lost when
* it is destroyed, so every vector that is carried across runs is made here first.
let before = strike - 50e-12
let late = strike + 2e-9
let stop = late + 10e-12
let kept = 0
let opposite = 0
let count = 22
let i = 0
let j = 0
let charge = 0
let phase = 0
let largest_held = 0
let least_flip = 0
let least_flip_clean = 0
let least_flip_nodes_held = 0
let runs = 0
let pairs = 0
let flipping_pairs = 0
let unwritten_runs = 0

* The net of each site as a number, so that the nfet and pfet sites of one net
* are not paired. Their currents are equal and opposite on the same net, so
* together they only pass current from VPWR to VGND.
set sites = ( n0_nfet n1_nfet n2_nfet n3_nfet w0_nfet w1_nfet w2_nfet w3_nfet da_nfet dc_nfet s1_nfet qb_nfet q_nfet n0_pfet n1_pfet n2_pfet n3_pfet t1_pfet da_pfet dc_pfet qb_pfet q_pfet )
compose net_of values 1 2 3 4 5 6 7 8 9 10 11 12 13 1 2 3 4 14 9 10 12 13

set stored = "$&stored_value"
alterparam stored=$stored
foreach equal 1 0
  alterparam equal=$equal
  reset
  if $equal eq 1
    set level = d_equal
  else
    set level = d_opposite
  end
  let kept = $stored*vdd
  let opposite = vdd - kept

  * no strike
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
  echo "store{$stored}_{$level}_stored_ok = $&in_place"
  echo "store{$stored}_{$level}_no_strike_held = $&held"
  destroy all

  * Every pair is first struck with 100 fC on each site. A pair that does not hold
  * is laddered up from 5 fC in 5 fC steps to its first upset, and the step below
  * that is halved once. Every run checks the stored value before its strike.
  let i = 1
  while i lt count
    let j = i + 1
    while j le count
      if net_of[i-1] ne net_of[j-1]
        set first = $sites[$&i]
        set second = $sites[$&j]
        set pair = store{$stored}_{$level}_{$first}_{$second}
        let pairs = pairs + 1
        let charge = 100
        let phase = 0
        let largest_held = 0
        let least_flip = 0
        while phase lt 3
          alter vcharge_{$first} dc=$&charge
          alter vcharge_{$second} dc=$&charge
          tran 1p $&stop 0 5p
          let runs = runs + 1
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
          if not in_place
            let unwritten_runs = unwritten_runs + 1
            set label = "$&charge"
            echo "{$pair}_{$label}fC_in_place = 0"
          end
          let held = ((n0_late gt vdd/2) eq $stored) and ((n2_late gt vdd/2) eq $stored) and ((n1_late gt vdd/2) ne $stored) and ((n3_late gt vdd/2) ne $stored) and ((q_late gt vdd/2) eq $stored)
          let flipped = ((n0_late gt vdd/2) ne $stored) and ((n2_late gt vdd/2) ne $stored) and ((n1_late gt vdd/2) eq $stored) and ((n3_late gt vdd/2) eq $stored) and ((q_late gt vdd/2) ne $stored)
          let nodes_held = ((n0_late gt vdd/2) eq $stored) and ((n2_late gt vdd/2) eq $stored) and ((n1_late gt vdd/2) ne $stored) and ((n3_late gt vdd/2) ne $stored)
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
                let least_flip_clean = flipped
                let least_flip_nodes_held = nodes_held
                let charge = charge - 2.5
                let phase = 2
              end
            else
              if held
                let largest_held = charge
              else
                let least_flip = charge
                let least_flip_clean = flipped
                let least_flip_nodes_held = nodes_held
              end
              let phase = 3
            end
          end
          destroy all
        end
        echo "{$pair}_largest_held_fC = $&largest_held"
        if least_flip gt 0
          let flipping_pairs = flipping_pairs + 1
          echo "{$pair}_least_flip_fC = $&least_flip"
          echo "{$pair}_least_flip_clean = $&least_flip_clean"
          echo "{$pair}_least_flip_nodes_held = $&least_flip_nodes_held"
        end
        alter vcharge_{$first} dc=0
        alter vcharge_{$second} dc=0
      end
      let j = j + 1
    end
    let i = i + 1
  end
end
echo "pairs = $&pairs"
echo "runs = $&runs"
echo "unwritten_runs = $&unwritten_runs"
echo "flipping_pairs = $&flipping_pairs"
echo "deck_complete = 1"
.endc
