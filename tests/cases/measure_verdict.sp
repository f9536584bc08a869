measure_verdict: a verdict that starts failed

va a 0 pwl(0 0 1u 1)
rload a 0 1k

.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )
tran 10n 1u
let reads_ok = 0
read_at v(a) 0.5u level reads_ok
read_at v(a) 2u late reads_ok

* every read and nothing wrong
verdict reads_ok 1 0 pass_all
echo "pass_all = $&pass_all"
* a read missing
verdict reads_ok 2 0 pass_missing
echo "pass_missing = $&pass_missing"
* one wrong
verdict reads_ok 1 1 pass_wrong
echo "pass_wrong = $&pass_wrong"
* a stale pass is overwritten
let pass_stale = 1
verdict reads_ok 2 0 pass_stale
echo "pass_stale = $&pass_stale"
.endc
.end
