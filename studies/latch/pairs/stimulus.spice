* Supplies, GATE and D of the strike benches, with the strike sources on xh.
* The deck sets vdd and instantiates the latch as xh with its Q on net q.

.param edge=50p stored=1 equal=0 hold=200p
.param fall=0.5n strike=1.0n rise_time=20p fall_time=500p
.param kept={vdd*stored} later={equal ? kept : vdd*(1-stored)}
.csparam vdd={vdd} strike={strike}

* supplies and stimulus
* GATE is high at time zero, so the operating point writes the stored value.
* D keeps it or turns to the opposite value a hold time after GATE falls.
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vgate gate 0 pwl(0 {vdd} {fall-edge/2} {vdd} {fall+edge/2} 0)
Vd d 0 pwl(0 {kept} {fall+hold-edge/2} {kept} {fall+hold+edge/2} {later})
Cload q vgnd 5f

* strike current, normalised so that the charge set in fC is the total collected
.func shape(t) {(t > strike ? exp(-(t-strike)/fall_time) - exp(-(t-strike)/rise_time) : 0)/(fall_time-rise_time)}
.include strike_sites.spice
