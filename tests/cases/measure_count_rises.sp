measure_count_rises: rising edges of a pulse train

* p rises at 50, 150, 250, 350 and 450 ns in a 500 ns run. q starts high,
* which is no rise, falls at 10 ns and rises at 72, 272 and 472 ns.
vp p 0 pulse(0 1 50n 1n 1n 30n 100n)
vq q 0 pulse(1 0 10n 1n 1n 60n 200n)
rp p 0 1k
rq q 0 1k

.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )
tran 1n 500n
linearize v(p) v(q)
count_rises v(p) 0.5 rises_p
count_rises v(q) 0.5 rises_q
count_rises v(p) 2 rises_none
echo "rises_p = $&rises_p"
echo "rises_q = $&rises_q"
echo "rises_none = $&rises_none"

* MISSING NODE
count_rises v(nowhere) 0.5 rises_missing
echo "rises_missing = $&rises_missing"
.endc
.end
