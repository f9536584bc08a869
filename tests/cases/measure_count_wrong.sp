measure_count_wrong: wrong entries against an expected vector

* Logic levels from pulses, read at 150 ns: d0 high, d1 low, d2 high, d3 low.
vd0 d0 0 pulse(0 1.8 100n 1n 1n 500n 1u)
vd1 d1 0 pulse(0 1.8 200n 1n 1n 500n 1u)
vd2 d2 0 1.8
vd3 d3 0 0
r0 d0 0 10k
r1 d1 0 10k
r2 d2 0 10k
r3 d3 0 10k

.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )
tran 1n 300n
let half = 0.9
let reads_ok = 0
read_at v(d0) 150n l0 reads_ok
read_at v(d1) 150n l1 reads_ok
read_at v(d2) 150n l2 reads_ok
read_at v(d3) 150n l3 reads_ok
let bits = vector(4)
compose bits values $&l0 $&l1 $&l2 $&l3
let bits = bits gt half
echo "reads_ok = $&reads_ok"

* ALL RIGHT
let expected = vector(4)
compose expected values 1 0 1 0
let mask = vector(4)
compose mask values 1 1 1 1
let wrong_none = 0
count_wrong bits expected mask wrong_none
echo "wrong_none = $&wrong_none"

* ONE WRONG EACH WAY, ADDED TO A COUNT OF 2
compose expected values 0 0 1 1
let wrong_added = 2
count_wrong bits expected mask wrong_added
echo "wrong_added = $&wrong_added"

* WRONG ENTRIES MASKED
compose mask values 0 1 1 0
let wrong_masked = 0
count_wrong bits expected mask wrong_masked
echo "wrong_masked = $&wrong_masked"

* MISSING VECTOR
let wrong_missing = 0
count_wrong nowhere expected mask wrong_missing
echo "wrong_missing = $&wrong_missing"

* CODES, NOT BITS
let codes = vector(3)
compose codes values 3 1 2
let expected_codes = vector(3)
compose expected_codes values 3 2 1
let code_mask = vector(3)
compose code_mask values 1 1 1
let wrong_codes = 0
count_wrong codes expected_codes code_mask wrong_codes
echo "wrong_codes = $&wrong_codes"
.endc
.end
