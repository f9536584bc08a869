channel: reset plus four ranks at 4 MHz with the sequencer

* FRAMES
* Each frame starts at the clock rise t_n = 1 us + 3 us n and lasts 2.75 us
* for h = 4. Photocurrents change 0.4 us before a frame, in the last cycle
* of an h = 4 frame, after its last capture. The h = 1 and h = 3
* frames end on the edges that register vt0 and vt1.
*   frame 0, h = 4: 10.5  9.0 10.0  9.5 uA -> codes 0 2 3 1
*   frame 1, h = 4:  9.0 10.5  9.5 10.0 uA -> codes 1 3 2 0
*   frame 2, h = 2: 20.0  8.0 14.0  2.0 uA -> codes 0 2, ranks 2 and 3 not valid
*   frame 3, h = 4:  0.0  0.0  5.0  0.0 uA -> code 2, ranks 1 to 3 not valid
*   frame 4, h = 1:  3.0 12.0  2.5 11.5 uA -> code 1, ranks 1 to 3 not valid
*   frame 5, h = 3:  6.0 15.0 14.5  5.5 uA -> codes 1 2 0, rank 3 not valid
.param it0_ua = 5 it1_ua = 2
ipd0 pd0 0 pwl(0 10.5u 3.6u 10.5u 3.61u 9.0u 6.6u 9.0u 6.61u 20u 9.6u 20u 9.61u 0 12.6u 0 12.61u 3u 15.6u 3u 15.61u 6u)
ipd1 pd1 0 pwl(0 9.0u 3.6u 9.0u 3.61u 10.5u 6.6u 10.5u 6.61u 8u 9.6u 8u 9.61u 0 12.6u 0 12.61u 12u 15.6u 12u 15.61u 15u)
ipd2 pd2 0 pwl(0 10.0u 3.6u 10.0u 3.61u 9.5u 6.6u 9.5u 6.61u 14u 9.6u 14u 9.61u 5u 12.6u 5u 12.61u 2.5u 15.6u 2.5u 15.61u 14.5u)
ipd3 pd3 0 pwl(0 9.5u 3.6u 9.5u 3.61u 10.0u 6.6u 10.0u 6.61u 2u 9.6u 2u 9.61u 0 12.6u 0 12.61u 11.5u 15.6u 11.5u 15.61u 5.5u)

* LOGIC INPUTS
* start is high across each frame's first clock rise; h changes with it.
vrst rst_in 0 pwl(0 0 300n 0 302n {vdd})
vstart start_in 0 pwl(0 0 900n 0 902n {vdd} 1100n {vdd} 1102n 0
+ 3900n 0 3902n {vdd} 4100n {vdd} 4102n 0
+ 6900n 0 6902n {vdd} 7100n {vdd} 7102n 0
+ 9900n 0 9902n {vdd} 10100n {vdd} 10102n 0
+ 12900n 0 12902n {vdd} 13100n {vdd} 13102n 0
+ 15900n 0 15902n {vdd} 16100n {vdd} 16102n 0)
vh1 h1_in 0 pwl(0 {vdd} 6.5u {vdd} 6.502u 0 9.5u 0 9.502u {vdd} 12.5u {vdd} 12.502u 0 15.5u 0 15.502u {vdd})
vh0 h0_in 0 pwl(0 {vdd} 12.5u {vdd} 12.502u 0)

.include fixtures/testbed.sp

* Judged on outcomes that read the same at reltol 1e-3 as at 1e-4 (README,
* Simulation settings).
.options reltol=1e-3

.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )
save vdd clk done code0_1 code0_0 code1_1 code1_0 code2_1 code2_0 code3_1 code3_0
+ valid0 valid1 valid2 valid3 dhi0 dhi1 i(vr0) i(vr1) i(vr2) i(vr3)
tran 5n 19.1u 0 10n

* expected codes and valid bits, one row a frame
let expected_code = vector(24)
compose expected_code values 0 2 3 1  1 3 2 0  0 2 0 0  2 0 0 0  1 0 0 0  1 2 0 0
let expected_valid = vector(24)
compose expected_valid values 1 1 1 1  1 1 1 1  1 1 0 0  1 0 0 0  1 0 0 0  1 1 1 0
let expected_ua = vector(24)
compose expected_ua values 10.5 10.0 9.5 9.0  10.5 10.0 9.5 9.0  20 14 0 0  5 0 0 0  12 0 0 0  15 14.5 6 0

* READS
* The verdict starts failed and is set only when all 98 reads succeed.
let half = 0.5*v(vdd)[0]
let reads_ok = 0
let code_all = vector(24)
let valid_all = vector(24)
let out_all = vector(24)
let frame = 0
while frame lt 6
  let t_read = 1u + 3u*frame + 2.8u
  read_at v(code0_1) t_read c01 reads_ok
  read_at v(code0_0) t_read c00 reads_ok
  read_at v(code1_1) t_read c11 reads_ok
  read_at v(code1_0) t_read c10 reads_ok
  read_at v(code2_1) t_read c21 reads_ok
  read_at v(code2_0) t_read c20 reads_ok
  read_at v(code3_1) t_read c31 reads_ok
  read_at v(code3_0) t_read c30 reads_ok
  read_at v(valid0) t_read v0 reads_ok
  read_at v(valid1) t_read v1 reads_ok
  read_at v(valid2) t_read v2 reads_ok
  read_at v(valid3) t_read v3 reads_ok
  read_at i(vr0) t_read i0 reads_ok
  read_at i(vr1) t_read i1 reads_ok
  read_at i(vr2) t_read i2 reads_ok
  read_at i(vr3) t_read i3 reads_ok
  let code = vector(4)
  let code[0] = 2*(c01 gt half) + (c00 gt half)
  let code[1] = 2*(c11 gt half) + (c10 gt half)
  let code[2] = 2*(c21 gt half) + (c20 gt half)
  let code[3] = 2*(c31 gt half) + (c30 gt half)
  let valid = vector(4)
  let valid[0] = v0 gt half
  let valid[1] = v1 gt half
  let valid[2] = v2 gt half
  let valid[3] = v3 gt half
  let out_ua = vector(4)
  let out_ua[0] = i0*1e6
  let out_ua[1] = i1*1e6
  let out_ua[2] = i2*1e6
  let out_ua[3] = i3*1e6
  let rank = 0
  while rank lt 4
    let code_all[4*frame + rank] = code[rank]
    let valid_all[4*frame + rank] = valid[rank]
    let out_all[4*frame + rank] = out_ua[rank]
    let rank = rank + 1
  end
  echo "frame $&frame codes $&code valid $&valid out_ua $&out_ua"
  let frame = frame + 1
end

* CODES, VALID BITS AND OUTPUTS
* codes and outputs count only where the rank is valid
let every = vector(24)*0 + 1
let wrong = 0
count_wrong valid_all expected_valid every wrong
count_wrong code_all expected_code expected_valid wrong
worst_error out_all expected_ua expected_valid worst

* An excluded column must stay below the decision threshold in every later
* rank of its frame: column 0 after rank 0 of frame 0, column 1 of frame 1,
* from 225 ns after the exclusion to the frame end.
window v(dhi0) max 2.35u 3.75u late0 reads_ok
window v(dhi1) max 5.35u 6.75u late1 reads_ok
let wrong = wrong + (late0 gt half) + (late1 gt half)

figure_if_read reads_ok 98 worst 1e3 error_ua
verdict reads_ok 98 wrong ranked
echo "reads_ok = $&reads_ok"
echo "wrong_bits = $&wrong"
echo "error_ua = $&error_ua"
echo "ranked = $&ranked"
.endc
.end
