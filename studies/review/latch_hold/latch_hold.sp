sky130_fd_sc_hd__dlxtp_1 hold of a stored 1, tt 1.80 V 25 C
* D and GATE are straight ramps of 16.667 ps rail to rail, which is 10 ps from 20 % to 80 %
* (the kit Liberty's slew thresholds and its first constraint index). Q drives 5 fF.
* Edge times are 50 % crossings. GATE writes a 0 from 0.2 to 0.8 ns, D rises at 1.2 ns,
* GATE opens at 2 ns and closes at 4 ns, and Q is read 3 ns after the close.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 25
.options seed=1

vpwr vpwr 0 1.8
vgnd vgnd 0 0
vgate gate vgnd pwl(0 0 191.667p 0 208.333p 1.8 791.667p 1.8 808.333p 0
+                   1991.667p 0 2008.333p 1.8 3991.667p 1.8 4008.333p 0)
vd d vgnd pulse(0 1.8 1191.667p 16.667p 16.667p 50n 100n)
xlatch d gate vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dlxtp_1
cload q vgnd 5f

.control
set ramp = 16.667e-12
set d_delay = 1191.667e-12
set t_open = 2e-9
set t_close = 4e-9
set q_high = 1.62

* unconstrained delay
tran 1p 7.05n 0 1p
meas tran q_rise when v(q)=0.9 rise=1 from=1.5n
let delay = q_rise - $t_open
set delay_free = "$&delay"
let delay_ps = delay * 1e12
echo "latch.unconstrained_delay_ps = $&delay_ps"

* D falls 1 ns after GATE opens
let pw = $t_close - 1e-9 - $d_delay - 1.5 * $ramp
set pw = "$&pw"
alter @vd[pulse] = [ 0 1.8 $d_delay $ramp $ramp $pw 100n ]
tran 1p 7.05n 0 1p
meas tran q_rise when v(q)=0.9 rise=1 from=1.5n
meas tran q_end find v(q) at=7n
let ratio = (q_rise - $t_open) / $delay_free
let q_rise_ps = (q_rise - $t_open) * 1e12
echo "latch.case_hold_ns = -1"
echo "latch.case_q_arrival_ps = $&q_rise_ps"
echo "latch.case_arrival_ratio = $&ratio"
echo "latch.case_q_at_close_plus_3ns_v = $&q_end"

* Bisection of h, the D fall minus the GATE close, for three criteria:
*   arrival  Q rises within 10 % of the unconstrained delay
*   stored   Q is above 90 % of VDD 3 ns after the close
*   clean    stored, and Q never drops below 90 % of VDD from 100 ps after it first rises
* The bracket is -2.2 ns (D falls before GATE opens) to +0.5 ns, checked first.
* 13 halvings of 2.7 ns give 0.33 ps.
foreach criterion 1 2 3
    if $criterion = 1
        set name = arrival
    end
    if $criterion = 2
        set name = stored
    end
    if $criterion = 3
        set name = clean
    end
    set lo = -2.2e-9
    set hi = 0.5e-9
    set lo_pass = 0
    set hi_pass = 0
    set step = 0
    repeat 15
        if $step = 0
            let h = $lo
        else
            if $step = 1
                let h = $hi
            else
                let h = ($lo + $hi) / 2
            end
        end
        set h = "$&h"
        let pw = $t_close + $h - $d_delay - 1.5 * $ramp
        set pw = "$&pw"
        alter @vd[pulse] = [ 0 1.8 $d_delay $ramp $ramp $pw 100n ]
        tran 1p 7.05n 0 1p

        * a failed meas leaves the preset value
        let q_rise = 0
        meas tran q_rise when v(q)=0.9 rise=1 from=1.5n
        meas tran q_end find v(q) at=7n
        let pass = 0
        if $criterion = 1
            if q_rise > 0
                let late = q_rise - $t_open - $delay_free
                if abs(late) <= 0.1 * $delay_free
                    let pass = 1
                end
            end
        else
            if q_end > $q_high
                let pass = 1
                if $criterion = 3
                    let t_from = q_rise + 100e-12
                    set t_from = "$&t_from"
                    meas tran q_min min v(q) from=$t_from to=7n
                    if q_min < $q_high
                        let pass = 0
                    end
                end
            end
        end
        set pass = "$&pass"

        if $step = 0
            set lo_pass = $pass
        else
            if $step = 1
                set hi_pass = $pass
            else
                if $pass = 1
                    set hi = $h
                else
                    set lo = $h
                end
            end
        end
        let step = $step + 1
        set step = "$&step"
    end

    let hold_ps = $hi * 1e12
    let resolution_ps = ($hi - $lo) * 1e12
    echo "latch.{$name}.bracket_low_passes = $lo_pass"
    echo "latch.{$name}.bracket_high_passes = $hi_pass"
    echo "latch.{$name}.hold_ps = $&hold_ps"
    echo "latch.{$name}.resolution_ps = $&resolution_ps"

    * waveform figures at the hold found
    let pw = $t_close + $hi - $d_delay - 1.5 * $ramp
    set pw = "$&pw"
    alter @vd[pulse] = [ 0 1.8 $d_delay $ramp $ramp $pw 100n ]
    tran 1p 7.05n 0 1p
    meas tran q_rise when v(q)=0.9 rise=1 from=1.5n
    meas tran q_end find v(q) at=7n
    let t_from = q_rise + 100e-12
    set t_from = "$&t_from"
    meas tran q_min min v(q) from=$t_from to=7n
    let ratio = (q_rise - $t_open) / $delay_free
    echo "latch.{$name}.arrival_ratio = $&ratio"
    echo "latch.{$name}.q_at_close_plus_3ns_v = $&q_end"
    echo "latch.{$name}.q_min_after_rise_v = $&q_min"
    destroy all
end
.endc

.end
