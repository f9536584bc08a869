power: supply power over one frame at full-scale inputs

* Every column at 20 uA, a four-way tie, h = 4. The frame runs from 1 us to
* 3.5 us; the average is taken over it. Each rank must still capture exactly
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
save vdd vdd#branch code0_1 code0_0 code1_1 code1_0 code2_1 code2_0 code3_1 code3_0
+ valid0 valid1 valid2 valid3
tran 5n 3.8u

meas tran supply_current avg i(vdd) from=1u to=3.5u
let supply_mw = -supply_current*v(vdd)[0]*1e3

let half = 0.5*v(vdd)[0]
meas tran c01 find v(code0_1) at=3.7u
meas tran c00 find v(code0_0) at=3.7u
meas tran c11 find v(code1_1) at=3.7u
meas tran c10 find v(code1_0) at=3.7u
meas tran c21 find v(code2_1) at=3.7u
meas tran c20 find v(code2_0) at=3.7u
meas tran c31 find v(code3_1) at=3.7u
meas tran c30 find v(code3_0) at=3.7u
meas tran v0 find v(valid0) at=3.7u
meas tran v1 find v(valid1) at=3.7u
meas tran v2 find v(valid2) at=3.7u
meas tran v3 find v(valid3) at=3.7u
let code0 = 2*(c01 gt half) + (c00 gt half)
let code1 = 2*(c11 gt half) + (c10 gt half)
let code2 = 2*(c21 gt half) + (c20 gt half)
let code3 = 2*(c31 gt half) + (c30 gt half)
let all_valid = (v0 gt half)*(v1 gt half)*(v2 gt half)*(v3 gt half)
let distinct = (code0 ne code1)*(code0 ne code2)*(code0 ne code3)*(code1 ne code2)*(code1 ne code3)*(code2 ne code3)
let single_capture = all_valid*distinct
echo "codes $&code0 $&code1 $&code2 $&code3"
echo "single_capture = $&single_capture"
echo "supply_mw = $&supply_mw"
.endc
.end
