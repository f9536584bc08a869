measure_settling: overshoot and settling time after a step

* A step at 100 ns that rings: 1.3 V at 120 ns, 0.9 V at 140 ns, 1.05 V at
* 160 ns, then 1 V from 180 ns. It is last more than 10 mV from 1 V at
* 175 ns and more than 60 mV at 145 ns; a second node stays at 1 V.
va a 0 pwl(0 0 100n 0 120n 1.3 140n 0.9 160n 1.05 180n 1 400n 1)
vflat flat 0 1
ra a 0 1k
rflat flat 0 1k

.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )
tran 1n 400n
linearize v(a) v(flat)
settling v(a) 100n 300n 0.01 over_fine settle_fine
settling v(a) 100n 300n 0.06 over_coarse settle_coarse
settling v(flat) 100n 300n 0.01 over_flat settle_flat
let over_fine_v = over_fine
let settle_fine_ns = settle_fine*1e9
let settle_coarse_ns = settle_coarse*1e9
let settle_flat_ns = settle_flat*1e9
echo "over_fine_v = $&over_fine_v"
echo "over_coarse = $&over_coarse"
echo "over_flat = $&over_flat"
echo "settle_fine_ns = $&settle_fine_ns"
echo "settle_coarse_ns = $&settle_coarse_ns"
echo "settle_flat_ns = $&settle_flat_ns"

* MISSING NODE
settling v(nowhere) 100n 300n 0.01 over_missing settle_missing
echo "over_missing = $&over_missing"
echo "settle_missing = $&settle_missing"

* STOPPED TRANSIENT
* The window ends after the run.
settling v(a) 100n 500n 0.01 over_cut settle_cut
echo "over_cut = $&over_cut"
echo "settle_cut = $&settle_cut"
.endc
.end
