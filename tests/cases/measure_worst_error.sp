measure_worst_error: worst absolute error against an expected vector

* Outputs read from a staircase, 1 V a microsecond from 1 V up to 4 V.
va a 0 pwl(0 1 0.999u 1 1u 2 1.999u 2 2u 3 2.999u 3 3u 4)
rload a 0 1k

.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )
tran 10n 4u

let reads_ok = 0
read_at v(a) 0.5u a0 reads_ok
read_at v(a) 1.5u a1 reads_ok
read_at v(a) 2.5u a2 reads_ok
read_at v(a) 3.5u a3 reads_ok
let actual = vector(4)
compose actual values $&a0 $&a1 $&a2 $&a3
echo "reads_ok = $&reads_ok"

* WORST FIRST, ABOVE
* errors 0.3 -0.1 0.2 0, the worst at the first entry
let expected = vector(4)
compose expected values 0.7 2.1 2.8 4
let mask = vector(4)
compose mask values 1 1 1 1
worst_error actual expected mask worst_first
echo "worst_first = $&worst_first"

* WORST LAST, BELOW
* errors 0.1 -0.2 0 -0.6, the worst at the last entry and negative
compose expected values 0.9 2.2 3 4.6
worst_error actual expected mask worst_last
echo "worst_last = $&worst_last"

* MASKED ENTRY
* the largest error, 3 at the second entry, is masked out
compose expected values 1.25 5 3 4
compose mask values 1 0 1 1
worst_error actual expected mask worst_masked
echo "worst_masked = $&worst_masked"

* MISSING VECTOR
let worst_missing = 0
worst_error nowhere expected mask worst_missing
echo "worst_missing = $&worst_missing"

* NOTHING SELECTED
compose mask values 0 0 0 0
worst_error actual expected mask worst_none
echo "worst_none = $&worst_none"
.endc
.end
