measure_read_at: reads of a ramp and its current at set times

* v(a) ramps 0 to 2 V over 1 us, holds, then falls to -1 V at 3 us; 1 kohm to
* ground, so i(vsense) is v(a)/1 kohm.
va a 0 pwl(0 0 1u 2 2u 2 3u -1)
vsense a b 0
rload b 0 1k

.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )
tran 5n 3u

* READS THAT SUCCEED
let reads_ok = 0
let t_read = 0.5u
read_at v(a) t_read ramp_v reads_ok
read_at v(a) 1.5u hold_v reads_ok
read_at v(a) 3u end_v reads_ok
read_at i(vsense) 0.25u sense_a reads_ok
let sense_ma = sense_a*1e3
echo "ramp_v = $&ramp_v"
echo "hold_v = $&hold_v"
echo "end_v = $&end_v"
echo "sense_ma = $&sense_ma"
echo "reads_ok = $&reads_ok"

* MISSING NODE
* A read of a node that does not exist fails, and the old value is cleared.
let missing_reads = 0
let missing_v = 5
read_at v(nowhere) 0.5u missing_v missing_reads
echo "missing_reads = $&missing_reads"
echo "missing_v = $&missing_v"

* STOPPED TRANSIENT
* The run ends at 1 us, before the second read, so one read of two succeeds
* and the verdict stays failed.
tran 5n 1u
let stopped_reads = 0
let early_v = -1
let late_v = 2
read_at v(a) 0.75u early_v stopped_reads
read_at v(a) 1.5u late_v stopped_reads
let stopped_pass = stopped_reads eq 2
echo "early_v = $&early_v"
echo "late_v = $&late_v"
echo "stopped_reads = $&stopped_reads"
echo "stopped_pass = $&stopped_pass"
.endc
.end
