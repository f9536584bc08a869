measure_time_below: time below a level inside a window

* High from 200 to 500 ns, low before and after, 0.1 ns edges.
vp p 0 pulse(0 1 200n 0.1n 0.1n 300n 2u)
rload p 0 1k

.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )
tran 1n 1u
linearize v(p)
let half = 0.5
time_below v(p) half 100n 400n below_early
time_below v(p) half 250n 800n below_late
time_below v(p) half 250n 450n below_none
let below_early_ns = below_early*1e9
let below_late_ns = below_late*1e9
let below_none_ns = below_none*1e9
echo "below_early_ns = $&below_early_ns"
echo "below_late_ns = $&below_late_ns"
echo "below_none_ns = $&below_none_ns"

* MISSING NODE
time_below v(nowhere) half 100n 400n below_missing
echo "below_missing = $&below_missing"

* STOPPED TRANSIENT
* A window that ends after the run counts as never resolved.
time_below v(p) half 500n 2u below_cut
echo "below_cut = $&below_cut"
.endc
.end
