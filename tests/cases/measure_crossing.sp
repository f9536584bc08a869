measure_crossing: rise and fall times through a level after an edge

* A 0 to 1 V pulse with 10 ns edges: rises from 100 ns, falls from 310 ns,
* period 500 ns. It crosses 0.5 V at 105 and 605 ns rising, at 315 ns falling.
vp p 0 pulse(0 1 100n 10n 10n 200n 500n)
rload p 0 1k

.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )
tran 1n 1u
let half = 0.5
let found = 0
crossing v(p) half rise 1 0 rise_first found
crossing v(p) half fall 1 0 fall_first found
crossing v(p) half rise 2 0 rise_second found
crossing v(p) half rise 1 200n rise_after found
crossing v(p) 0.25 rise 1 0 rise_quarter found
let rise_first_ns = rise_first*1e9
let fall_first_ns = fall_first*1e9
let rise_second_ns = rise_second*1e9
let rise_after_ns = rise_after*1e9
let rise_quarter_ns = rise_quarter*1e9
echo "rise_first_ns = $&rise_first_ns"
echo "fall_first_ns = $&fall_first_ns"
echo "rise_second_ns = $&rise_second_ns"
echo "rise_after_ns = $&rise_after_ns"
echo "rise_quarter_ns = $&rise_quarter_ns"
echo "found = $&found"

* MISSING NODE
let missing_found = 0
crossing v(nowhere) half rise 1 0 missing_time missing_found
echo "missing_found = $&missing_found"
echo "missing_time = $&missing_time"

* STOPPED TRANSIENT
* The run ends at 400 ns, before the second rise.
tran 1n 400n
let half = 0.5
let stopped_found = 0
crossing v(p) half rise 1 0 stopped_first stopped_found
crossing v(p) half rise 2 0 stopped_second stopped_found
echo "stopped_found = $&stopped_found"
echo "stopped_second = $&stopped_second"
.endc
.end
