measure_worst_signed: error of largest magnitude against an expected vector, sign kept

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

* LARGEST ABOVE, FIRST
* errors 0.3 -0.1 0.2 0
let expected = vector(4)
compose expected values 0.7 2.1 2.8 4
let mask = vector(4)
compose mask values 1 1 1 1
worst_signed actual expected mask high_first
echo "high_first = $&high_first"

* LARGEST BELOW, LAST
* errors 0.1 -0.2 0 -0.6
compose expected values 0.9 2.2 3 4.6
worst_signed actual expected mask low_last
echo "low_last = $&low_last"

* LARGEST BELOW, FIRST
* errors -0.6 0.2 0 0.1, the same magnitudes in the other order
compose expected values 1.6 1.8 3 3.9
worst_signed actual expected mask low_first
echo "low_first = $&low_first"

* LARGEST ABOVE, LAST
* errors 0 0.2 -0.1 0.3
compose expected values 1 1.8 3.1 3.7
worst_signed actual expected mask high_last
echo "high_last = $&high_last"

* MASKED ENTRY
* the largest error, -3 at the second entry, is masked out
compose expected values 1.25 5 3 4
compose mask values 1 0 1 1
worst_signed actual expected mask masked
echo "masked = $&masked"

* MISSING VECTOR
let missing = 0
worst_signed nowhere expected mask missing
echo "missing = $&missing"

* NOTHING SELECTED
compose mask values 0 0 0 0
worst_signed actual expected mask none
echo "none = $&none"
.endc
.end
