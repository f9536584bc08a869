tie: near and exact ties through the whole channel

* FRAMES
* Each frame starts at the clock rise t_n = 1 us + 3 us n and lasts 2.75 us
* for h = 4; the next start is taken one cycle after done. Photocurrents
* change 0.15 us before a frame, while every memory holds. Columns 1 and 3
* hold the pair, 0 and 2 hold 9.0 and 8.0 uA.
*   frame 0: 9.0 10.0  8.0 10.0  uA, exact pair
*   frame 1: 9.0 10.0  8.0 10.01 uA, column 3 larger by 10 nA
*   frame 2: 9.0 10.01 8.0 10.0  uA, column 1 larger by 10 nA
*   frame 3: 9.0 10.0  8.0 10.05 uA, column 3 larger by 50 nA
*   frame 4: 9.0 10.05 8.0 10.0  uA, column 1 larger by 50 nA
*   frame 5: 5.0 20.0 20.0 20.0  uA, three-way tie
*   frame 6: 20.0 20.0 20.0 20.0 uA, four-way tie
.param it0_ua = 5 it1_ua = 2
ipd0 pd0 0 pwl(0 9u 15.85u 9u 15.86u 5u 18.85u 5u 18.86u 20u)
ipd1 pd1 0 pwl(0 10u 6.85u 10u 6.86u 10.01u 9.85u 10.01u 9.86u 10u 12.85u 10u 12.86u 10.05u
+ 15.85u 10.05u 15.86u 20u)
ipd2 pd2 0 pwl(0 8u 15.85u 8u 15.86u 20u)
ipd3 pd3 0 pwl(0 10u 3.85u 10u 3.86u 10.01u 6.85u 10.01u 6.86u 10u 9.85u 10u 9.86u 10.05u
+ 12.85u 10.05u 12.86u 10u 15.85u 10u 15.86u 20u)

* LOGIC INPUTS
* start is high across each frame's first clock rise
vrst rst_in 0 pwl(0 0 300n 0 302n {vdd})
vstart start_in 0 pwl(0 0 900n 0 902n {vdd} 1100n {vdd} 1102n 0
+ 3900n 0 3902n {vdd} 4100n {vdd} 4102n 0
+ 6900n 0 6902n {vdd} 7100n {vdd} 7102n 0
+ 9900n 0 9902n {vdd} 10100n {vdd} 10102n 0
+ 12900n 0 12902n {vdd} 13100n {vdd} 13102n 0
+ 15900n 0 15902n {vdd} 16100n {vdd} 16102n 0
+ 18900n 0 18902n {vdd} 19100n {vdd} 19102n 0)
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
save vdd code0_1 code0_0 code1_1 code1_0 code2_1 code2_0 code3_1 code3_0
+ valid0 valid1 valid2 valid3
tran 5n 21.9u 0 10n
let half = 0.5*v(vdd)[0]

* FRAMES THROUGH THE CHANNEL
* larger column of each pair frame and its spacing, 4 where there is none
let larger = vector(7)
compose larger values 4 3 1 3 1 4 4
let pair_ua = vector(7)
compose pair_ua values 0 0.01 0.01 0.05 0.05 0 0
* The verdict starts failed and is set only when every frame is read and
* passes.
let frames_read = 0
let failures = 0
let frame = 0
while frame lt 7
  let t_read = 1u + 3u*frame + 2.8u
  let frame_reads = 0
  read_at v(code0_1) t_read c01 frame_reads
  read_at v(code0_0) t_read c00 frame_reads
  read_at v(code1_1) t_read c11 frame_reads
  read_at v(code1_0) t_read c10 frame_reads
  read_at v(code2_1) t_read c21 frame_reads
  read_at v(code2_0) t_read c20 frame_reads
  read_at v(code3_1) t_read c31 frame_reads
  read_at v(code3_0) t_read c30 frame_reads
  read_at v(valid0) t_read v0 frame_reads
  read_at v(valid1) t_read v1 frame_reads
  read_at v(valid2) t_read v2 frame_reads
  read_at v(valid3) t_read v3 frame_reads
  let frames_read = frames_read + (frame_reads eq 12)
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

  * one capture a rank, each column once
  let all_valid = valid[0]*valid[1]*valid[2]*valid[3]
  let distinct = (code[0] ne code[1])*(code[0] ne code[2])*(code[0] ne code[3])
  let distinct = distinct*(code[1] ne code[2])*(code[1] ne code[3])*(code[2] ne code[3])
  if all_valid*distinct eq 0
    let failures = failures + 1
  end

  * order of a near pair
  * A pair closer than d* may go either way, so the order is printed and
  * judged by the tie_spacing bench, not here.
  if larger[frame] lt 4
    let larger_first = code[0] eq larger[frame]
    let spacing = pair_ua[frame]
    echo "frame $&frame spacing $&spacing uA codes $&code valid $&valid larger first $&larger_first"
  else
    echo "frame $&frame codes $&code valid $&valid"
  end
  let frame = frame + 1
end

verdict frames_read 7 failures single_capture
echo "frames_read = $&frames_read"
echo "single_capture = $&single_capture"
.endc
.end
