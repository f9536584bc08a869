measure_gate: transmission-gate overdrive and on-resistance over a DC sweep

* Stand-ins for the device values as node voltages, against the swept level s
* (0 to 1 V): n half vgs 1.2 - s with vth 0.5, p half vgs -s with vth -0.45.
* The larger overdrive is lowest where 0.7 - s = s - 0.45: 0.125 V at 0.575 V.
* Conductances 1e-4*(1 - s) and 0.5e-4*s S: highest resistance 20 kohm at s = 1.
vs s 0 0
bnvgs nvgs 0 v = 1.2 - v(s)
bnvth nvth 0 v = 0.5
bpvgs pvgs 0 v = -v(s)
bpvth pvth 0 v = -0.45
bgn gn 0 v = 1e-4*(1 - v(s))
bgp gp 0 v = 0.5e-4*v(s)
rs s 0 1k

.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )
dc vs 0 1 0.005
gate_overdrive v(nvgs) v(nvth) v(pvgs) v(pvth) overdrive
gate_overdrive v(pvgs) v(pvth) v(nvgs) v(nvth) overdrive_swapped
gate_resistance v(gn) v(gp) ron_kohm
echo "overdrive = $&overdrive"
echo "overdrive_swapped = $&overdrive_swapped"
echo "ron_kohm = $&ron_kohm"

* MISSING VECTOR
gate_overdrive v(nvgs) v(nvth) v(nowhere) v(pvth) overdrive_missing
gate_resistance v(gn) v(nowhere) ron_missing
echo "overdrive_missing = $&overdrive_missing"
echo "ron_missing = $&ron_missing"

* ONE HALF ONLY
* The n half alone reaches 0.7 - 1 = -0.3 V at the top of the sweep.
gate_overdrive v(nvgs) v(nvth) v(nvgs) v(nvth) overdrive_n_only
echo "overdrive_n_only = $&overdrive_n_only"
.endc
.end
