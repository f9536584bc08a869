bottom_tie: exact and near ties at the bottom of the input range

* FRAMES
* Each frame starts at the clock rise t_n = 1 us + 3 us n and lasts 2.75 us
* with h = 4. Photocurrents change 0.4 us before a frame, as in channel.
*   frame 0: 20.0 20.0 20.0 20.0 uA, four-way tie at the top
*   frame 1:  2.0  2.0  2.0  2.0 uA, four-way tie after the top
*   frame 2:  2.1  2.0  2.0  2.0 uA, column 0 first, then a three-way tie
*   frame 3:  2.0 20.0  2.0  2.0 uA, column 1 first, then a three-way tie
*   frame 4:  2.0  2.0  2.0  2.0 uA, four-way tie after a lone top
* The order within an exact tie is not defined, so those ranks are judged
* only on a single capture of every column.
.param it0_ua = 5 it1_ua = 2
ipd0 pd0 0 pwl(0 20u 3.6u 20u 3.61u 2u 6.6u 2u 6.61u 2.1u 9.6u 2.1u 9.61u 2u)
ipd1 pd1 0 pwl(0 20u 3.6u 20u 3.61u 2u 9.6u 2u 9.61u 20u 12.6u 20u 12.61u 2u)
ipd2 pd2 0 pwl(0 20u 3.6u 20u 3.61u 2u)
ipd3 pd3 0 pwl(0 20u 3.6u 20u 3.61u 2u)

* LOGIC INPUTS
* start is high across each frame's first clock rise
vrst rst_in 0 pwl(0 0 300n 0 302n {vdd})
vstart start_in 0 pwl(0 0 900n 0 902n {vdd} 1100n {vdd} 1102n 0
+ 3900n 0 3902n {vdd} 4100n {vdd} 4102n 0
+ 6900n 0 6902n {vdd} 7100n {vdd} 7102n 0
+ 9900n 0 9902n {vdd} 10100n {vdd} 10102n 0
+ 12900n 0 12902n {vdd} 13100n {vdd} 13102n 0)
vh1 h1_in 0 {vdd}
vh0 h0_in 0 {vdd}

.include fixtures/testbed.sp

* Judged on codes and on outputs 0.6 uA wide, read at reltol 1e-3 as channel
* (README, Simulation settings).
.options reltol=1e-3

.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )
save vdd code0_1 code0_0 code1_1 code1_0 code2_1 code2_0 code3_1 code3_0
+ valid0 valid1 valid2 valid3 i(vr0) i(vr1) i(vr2) i(vr3)
tran 5n 16.1u 0 10n

* rank-0 code of each frame, 4 where the tie leaves it open
let first = vector(5)
compose first values 4 4 0 1 4
let expected_ua = vector(20)
compose expected_ua values 20 20 20 20  2 2 2 2  2.1 2 2 2  20 2 2 2  2 2 2 2

* READS
* The verdict starts failed and is set only when all 80 reads succeed.
let half = 0.5*v(vdd)[0]
let reads_ok = 0
let wrong = 0
let out_all = vector(20)
let valid_all = vector(20)
let frame = 0
while frame lt 5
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

  * every rank valid, each column once, the larger column first
  let all_valid = valid[0]*valid[1]*valid[2]*valid[3]
  let distinct = (code[0] ne code[1])*(code[0] ne code[2])*(code[0] ne code[3])
  let distinct = distinct*(code[1] ne code[2])*(code[1] ne code[3])*(code[2] ne code[3])
  let first_right = (first[frame] eq 4) + (code[0] eq first[frame])
  let wrong = wrong + (all_valid*distinct*first_right eq 0)

  let rank = 0
  while rank lt 4
    let out_all[4*frame + rank] = out_ua[rank]
    let valid_all[4*frame + rank] = valid[rank]
    let rank = rank + 1
  end
  echo "frame $&frame codes $&code valid $&valid out_ua $&out_ua"
  let frame = frame + 1
end

* OUTPUTS
* An invalid rank holds a stale output, so it is left out here and already
* counted wrong above.
worst_error out_all expected_ua valid_all worst

figure_if_read reads_ok 80 worst 1e3 error_ua
verdict reads_ok 80 wrong ranked
echo "reads_ok = $&reads_ok"
echo "wrong_frames = $&wrong"
echo "error_ua = $&error_ua"
echo "ranked = $&ranked"
.endc
.end
