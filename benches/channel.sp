channel: reset plus four ranks at 4 MHz with the sequencer

* FRAMES
* Each frame starts at the clock rise t_n = 1 us + 3 us n and lasts 2.5 us for
* h = 4. Photocurrents change 0.4 us before a frame. The h = 1 and h = 3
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

.control
set num_threads=1
save vdd clk done code0_1 code0_0 code1_1 code1_0 code2_1 code2_0 code3_1 code3_0
+ valid0 valid1 valid2 valid3 dhi0 dhi1 i(vr0) i(vr1) i(vr2) i(vr3)
tran 5n 19.1u

* expected codes and valid bits, one row a frame
let expected_code = vector(24)
compose expected_code values 0 2 3 1  1 3 2 0  0 2 0 0  2 0 0 0  1 0 0 0  1 2 0 0
let expected_valid = vector(24)
compose expected_valid values 1 1 1 1  1 1 1 1  1 1 0 0  1 0 0 0  1 0 0 0  1 1 1 0
let expected_ua = vector(24)
compose expected_ua values 10.5 10.0 9.5 9.0  10.5 10.0 9.5 9.0  20 14 0 0  5 0 0 0  12 0 0 0  15 14.5 6 0

* The verdict starts failed and is set only when all 98 reads succeed. Every
* value is cleared before its meas, because a failed meas keeps the old one.
let half = 0.5*v(vdd)[0]
let ranked = 0
let wrong = 0
let reads_ok = 0
let worst = 0
let frame = 0
while frame lt 6
  let t_read = 1u + 3u*frame + 2.8u
  let c01 = -1
  let c00 = -1
  let c11 = -1
  let c10 = -1
  let c21 = -1
  let c20 = -1
  let c31 = -1
  let c30 = -1
  let v0 = -1
  let v1 = -1
  let v2 = -1
  let v3 = -1
  let i0 = -1
  let i1 = -1
  let i2 = -1
  let i3 = -1
  meas tran c01 find v(code0_1) at=t_read
  meas tran c00 find v(code0_0) at=t_read
  meas tran c11 find v(code1_1) at=t_read
  meas tran c10 find v(code1_0) at=t_read
  meas tran c21 find v(code2_1) at=t_read
  meas tran c20 find v(code2_0) at=t_read
  meas tran c31 find v(code3_1) at=t_read
  meas tran c30 find v(code3_0) at=t_read
  meas tran v0 find v(valid0) at=t_read
  meas tran v1 find v(valid1) at=t_read
  meas tran v2 find v(valid2) at=t_read
  meas tran v3 find v(valid3) at=t_read
  meas tran i0 find i(vr0) at=t_read
  meas tran i1 find i(vr1) at=t_read
  meas tran i2 find i(vr2) at=t_read
  meas tran i3 find i(vr3) at=t_read
  let reads_ok = reads_ok + (c01 gt -0.5) + (c00 gt -0.5) + (c11 gt -0.5) + (c10 gt -0.5)
  let reads_ok = reads_ok + (c21 gt -0.5) + (c20 gt -0.5) + (c31 gt -0.5) + (c30 gt -0.5)
  let reads_ok = reads_ok + (v0 gt -0.5) + (v1 gt -0.5) + (v2 gt -0.5) + (v3 gt -0.5)
  let reads_ok = reads_ok + (i0 gt -0.5) + (i1 gt -0.5) + (i2 gt -0.5) + (i3 gt -0.5)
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
    let index = 4*frame + rank
    if valid[rank] ne expected_valid[index]
      let wrong = wrong + 1
    end
    if expected_valid[index] eq 1
      if code[rank] ne expected_code[index]
        let wrong = wrong + 1
      end
      let error = abs(out_ua[rank] - expected_ua[index])
      if error gt worst
        let worst = error
      end
    end
    let rank = rank + 1
  end
  echo "frame $&frame codes $&code valid $&valid out_ua $&out_ua"
  let frame = frame + 1
end

* An excluded column must stay below the decision threshold in every later
* rank of its frame: column 0 after rank 0 of frame 0, column 1 of frame 1.
let late0 = -1
let late1 = -1
meas tran late0 max v(dhi0) from=2.1u to=3.5u
meas tran late1 max v(dhi1) from=5.1u to=6.5u
let reads_ok = reads_ok + (late0 gt -0.5) + (late1 gt -0.5)
if late0 gt half
  let wrong = wrong + 1
end
if late1 gt half
  let wrong = wrong + 1
end

let error_ua = 1e3
if reads_ok eq 98
  let error_ua = worst
  if wrong eq 0
    let ranked = 1
  end
end
echo "reads_ok = $&reads_ok"
echo "wrong_bits = $&wrong"
echo "error_ua = $&error_ua"
echo "ranked = $&ranked"
.endc
.end
