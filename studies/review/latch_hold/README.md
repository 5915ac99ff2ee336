# Hold of a stored 1 in the kit latch

The planned characteriser finds the hold time of D to GATE by bisection, and a point passes when Q arrives within 10 % of the unconstrained delay. The review's case is that this test is blind to the value the latch keeps. Q rises shortly after GATE opens, whatever D does later while the latch is still transparent, so a point at which the latch ends up storing the wrong value can pass. This study runs the case on the kit's unhardened latch, sky130_fd_sc_hd__dlxtp_1, and finds its hold with a criterion that reads the stored value.

## Bench

`latch_hold.sp` is one ngspice deck. It writes a 0, raises D while GATE is low, then opens GATE so that Q rises, and lets D fall at a time h relative to the closing edge of GATE (both times at 50 %). Negative h means that D falls while GATE is still high.

| Item | Value |
| --- | --- |
| Cell | sky130_fd_sc_hd__dlxtp_1 from the kit's SPICE netlist |
| Models | `libs.tech/combined/sky130.lib.spice`, section tt, 25 C, 1.80 V |
| Inputs | straight ramps of 16.7 ps rail to rail on D and GATE, which is 10 ps from 20 % to 80 % (the Liberty's slew thresholds and first constraint index) |
| Load | 5 fF on Q |
| Sequence | GATE high 0.2 to 0.8 ns with D low, D rises at 1.2 ns, GATE high 2 to 4 ns, Q read at 7 ns |
| Transient | `tran 1p 7.05n 0 1p` |
| Simulator | ngspice 45 in batch mode, in a scratch folder whose `.spiceinit` (written by `characterise/spiceinit.tcl`) holds the kit's start-up from `libs.tech/ngspice/spinit`, one thread and a fixed seed |

The unconstrained delay is GATE rising to Q rising with D held high, and Q's arrival is measured at 50 % of VDD. The deck bisects h for three pass criteria:

| Criterion | A point passes when |
| --- | --- |
| arrival | Q rises within 10 % of the unconstrained delay (the planned test) |
| stored | Q is above 90 % of VDD 3 ns after GATE closes |
| clean | stored, and Q never drops below 90 % of VDD from 100 ps after it first rises until the read |

Each bisection starts from h = −2.2 ns (D falls before GATE opens) and h = +0.5 ns. Both ends are simulated first to check that the low end fails and the high end passes, and 13 halvings then leave a bracket of 0.33 ps. The hold reported is the last passing h. `run.sh` runs the deck and `liberty_hold.py`, and prints every figure as a `name = value` line. It takes about 40 s.

## Results

All figures below come from `run.sh` (`latch_hold.sp` for the simulations, `liberty_hold.py` for the Liberty).

The unconstrained delay is 223.8 ps. For the case point, where D falls 1 ns after GATE opens (h = −1 ns), we get the following.

| Figure | Value |
| --- | --- |
| Q arrival after GATE opens | 223.8 ps |
| arrival over unconstrained delay | 1.000 |
| Q 3 ns after GATE closes | 5.4 nV (a 0 is stored) |

The case holds. The point passes the arrival test with no push-out at all, yet the latch stores 0.

| Criterion | Hold found | Q arrival ratio at that hold | Q 3 ns after close | Lowest Q after the rise |
| --- | --- | --- | --- | --- |
| arrival | −1861.5 ps | 1.048 | 5.4 nV | −0.6 mV |
| stored | −28.0 ps | 1.000 | 1.80 V | 1.763 V |
| clean | −28.0 ps | 1.000 | 1.80 V | 1.763 V |

The arrival test does not measure hold at all. Its last passing point has D falling 138.5 ps after GATE opens. There Q's rise is pushed out by 4.8 % and Q then falls back to 0, and the answer follows the GATE pulse width rather than the latch. The stored test gives −28.0 ps, and at that point Q dips by only 37 mV, so the stricter clean test gives the same value.

The kit's tt Liberty gives these hold_falling values for pin D of dlxtp_1 (related_pin GATE, index_1 the GATE slew and index_2 the D slew, both 0.01, 0.5 and 1.5 ns).

| GATE slew | D slew | fall_constraint (D falls, 1 held) | rise_constraint (D rises, 0 held) |
| --- | --- | --- | --- |
| 0.01 ns | 0.01 ns | −26.1 ps | −183.5 ps |
| 0.01 ns | 0.5 ns | −186.6 ps | −269.6 ps |
| 0.5 ns | 0.01 ns | 147.9 ps | −85.3 ps |
| 0.5 ns | 0.5 ns | −12.6 ps | −170.1 ps |

Our case is the fall_constraint at 0.01 ns and 0.01 ns, where the kit gives −26.1 ps against our −28.0 ps. The kit's value is 1.9 ps more pessimistic. We have not tried to explain the difference, because the Liberty states only `violation_delay_degrade_pct : 10` and not the test behind it.

## Recommendation

The characteriser should pass a hold point only if the written value is still held well after the closing edge, for example 3 ns later as here. A bound on the dip of Q can be added, and at this point it changes nothing.

## Limits

Only the stored 1 was simulated, at one slew pair, at tt, with the kit's schematic netlist rather than an extracted one. The stored 0 case (the rise_constraint) and the other slews were not run.
