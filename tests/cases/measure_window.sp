measure_window: maximum, minimum and average over a window

* A triangle from 0 up to 2 V at 1 us and down to -1 V at 3 us, then flat.
va a 0 pwl(0 0 1u 2 3u -1 4u -1)
rload a 0 1k

.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )
tran 5n 4u
let found = 0
window v(a) max 0 4u peak found
window v(a) min 0 4u trough found
window v(a) max 2u 4u late_peak found
window v(a) min 0 1u early_trough found
window v(a) avg 3u 4u flat_average found
window v(a) avg 0 1u ramp_average found
echo "peak = $&peak"
echo "trough = $&trough"
echo "late_peak = $&late_peak"
echo "early_trough = $&early_trough"
echo "flat_average = $&flat_average"
echo "ramp_average = $&ramp_average"
echo "found = $&found"

* MISSING NODE
let missing_found = 0
window v(nowhere) max 0 1u missing_peak missing_found
echo "missing_found = $&missing_found"
echo "missing_peak = $&missing_peak"

* STOPPED TRANSIENT
* The run ends at 2 us, inside the second window.
tran 5n 2u
let stopped_found = 0
window v(a) max 0 1.5u stopped_early stopped_found
window v(a) min 1u 3u stopped_late stopped_found
echo "stopped_found = $&stopped_found"
echo "stopped_early = $&stopped_early"
echo "stopped_late = $&stopped_late"
.endc
.end
