power: supply power over one frame at full-scale inputs

* Every column at 20 uA, a four-way tie, h = 4. The frame runs from 1 us to
* 3.75 us; the average is taken over it. Each rank must still capture exactly
* one column, so the codes of the frame are four different columns.
.param it0_ua = 5 it1_ua = 2
ipd0 pd0 0 20u
ipd1 pd1 0 20u
ipd2 pd2 0 20u
ipd3 pd3 0 20u

vrst rst_in 0 pwl(0 0 300n 0 302n {vdd})
vstart start_in 0 pwl(0 0 900n 0 902n {vdd} 1100n {vdd} 1102n 0)
vh1 h1_in 0 {vdd}
vh0 h0_in 0 {vdd}

.include fixtures/testbed.sp

* Judged on outcomes that read the same at reltol 1e-3 as at 1e-4 (README,
* Simulation settings).
.options reltol=1e-3

.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )
save vdd vdd#branch code0_1 code0_0 code1_1 code1_0 code2_1 code2_0 code3_1 code3_0
+ valid0 valid1 valid2 valid3
tran 5n 4.05u

let reads_ok = 0
window i(vdd) avg 1u 3.75u supply_current reads_ok
let supply_mw = -supply_current*v(vdd)[0]*1e3

* CODES OF THE FRAME
* single_capture starts failed and is set only when all 13 reads succeed
let half = 0.5*v(vdd)[0]
read_at v(code0_1) 3.95u c01 reads_ok
read_at v(code0_0) 3.95u c00 reads_ok
read_at v(code1_1) 3.95u c11 reads_ok
read_at v(code1_0) 3.95u c10 reads_ok
read_at v(code2_1) 3.95u c21 reads_ok
read_at v(code2_0) 3.95u c20 reads_ok
read_at v(code3_1) 3.95u c31 reads_ok
read_at v(code3_0) 3.95u c30 reads_ok
read_at v(valid0) 3.95u v0 reads_ok
read_at v(valid1) 3.95u v1 reads_ok
read_at v(valid2) 3.95u v2 reads_ok
read_at v(valid3) 3.95u v3 reads_ok
let code0 = 2*(c01 gt half) + (c00 gt half)
let code1 = 2*(c11 gt half) + (c10 gt half)
let code2 = 2*(c21 gt half) + (c20 gt half)
let code3 = 2*(c31 gt half) + (c30 gt half)
let all_valid = (v0 gt half)*(v1 gt half)*(v2 gt half)*(v3 gt half)
let distinct = (code0 ne code1)*(code0 ne code2)*(code0 ne code3)*(code1 ne code2)*(code1 ne code3)*(code2 ne code3)
let wrong = 1 - all_valid*distinct
verdict reads_ok 13 wrong single_capture
echo "codes $&code0 $&code1 $&code2 $&code3"
echo "single_capture = $&single_capture"
echo "supply_mw = $&supply_mw"
.endc
.end
