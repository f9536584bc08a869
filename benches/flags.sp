flags: absolute and relative rejection 0.5 uA either side of the thresholds

* Seven frames with h = 2, each starting at the clock rise t_n = 1 us + 2.5 us n
* and lasting 2.25 us. Thresholds are 5 uA (absolute) and 2 uA (relative).
* Photocurrents change 0.4 us before a frame, in the last cycle of the frame
* before, while the copies that the flags compare hold.
*   frame  columns (uA)              abs_reject  rel_reject
*   0      0    4.5  0    0          1           0
*   1      0    0    5.5  0          0           0
*   2      20   18.5 0    0          0           1
*   3      0    17.5 0    20         0           0
*   4      6    0    4.5  0          0           1
*   5      3.5  0    0    6          0           0
*   6      0    0    0    2.5        1           0
* Frames 0, 1 and 6 hold a lone peak: rank 1 is won by the floor cell and
* captures nothing, so the relative compare runs without the rank-1 copy.
.param it0_ua = 5 it1_ua = 2
ipd0 pd0 0 pwl(0 0u 3.1u 0u 3.11u 0u 5.6u 0u 5.61u 20u 8.1u 20u 8.11u 0u 10.6u 0u 10.61u 6u 13.1u 6u 13.11u 3.5u 15.6u 3.5u 15.61u 0u)
ipd1 pd1 0 pwl(0 4.5u 3.1u 4.5u 3.11u 0u 5.6u 0u 5.61u 18.5u 8.1u 18.5u 8.11u 17.5u 10.6u 17.5u 10.61u 0u 13.1u 0u 13.11u 0u 15.6u 0u 15.61u 0u)
ipd2 pd2 0 pwl(0 0u 3.1u 0u 3.11u 5.5u 5.6u 5.5u 5.61u 0u 8.1u 0u 8.11u 0u 10.6u 0u 10.61u 4.5u 13.1u 4.5u 13.11u 0u 15.6u 0u 15.61u 0u)
ipd3 pd3 0 pwl(0 0u 3.1u 0u 3.11u 0u 5.6u 0u 5.61u 0u 8.1u 0u 8.11u 20u 10.6u 20u 10.61u 0u 13.1u 0u 13.11u 6u 15.6u 6u 15.61u 2.5u)

vrst rst_in 0 pwl(0 0 300n 0 302n {vdd})
vstart start_in 0 pwl(0 0 0.9u 0 0.902u {vdd} 1.1u {vdd} 1.102u 0 3.4u 0 3.402u {vdd} 3.6u {vdd} 3.602u 0
+ 5.9u 0 5.902u {vdd} 6.1u {vdd} 6.102u 0 8.4u 0 8.402u {vdd} 8.6u {vdd} 8.602u 0
+ 10.9u 0 10.902u {vdd} 11.1u {vdd} 11.102u 0 13.4u 0 13.402u {vdd} 13.6u {vdd} 13.602u 0
+ 15.9u 0 15.902u {vdd} 16.1u {vdd} 16.102u 0)
vh1 h1_in 0 0
vh0 h0_in 0 {vdd}

.include fixtures/testbed.sp

* Judged on outcomes that read the same at reltol 1e-3 as at 1e-4 (README,
* Simulation settings).
.options reltol=1e-3

.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )
save vdd abs_reject rel_reject rel_valid done
tran 5n 18.5u

let expected_abs = vector(7)
compose expected_abs values 1 0 0 0 0 0 1
let expected_rel = vector(7)
compose expected_rel values 0 0 1 0 1 0 0

* READS
* The verdict starts failed and is set only when all 21 reads succeed.
let half = 0.5*v(vdd)[0]
let reads_ok = 0
let abs_seen = vector(7)
let rel_seen = vector(7)
let valid_seen = vector(7)
let frame = 0
while frame lt 7
  let t_read = 1u + 2.5u*frame + 2.3u
  read_at v(abs_reject) t_read va reads_ok
  read_at v(rel_reject) t_read vr reads_ok
  read_at v(rel_valid) t_read vv reads_ok
  let abs_flag = va gt half
  let rel_flag = vr gt half
  let rel_ok = vv gt half
  let abs_seen[frame] = abs_flag
  let rel_seen[frame] = rel_flag
  let valid_seen[frame] = rel_ok
  echo "frame $&frame abs_reject $&abs_flag rel_reject $&rel_flag rel_valid $&rel_ok"
  let frame = frame + 1
end

* VERDICT
let every = vector(7)*0 + 1
let wrong = 0
count_wrong abs_seen expected_abs every wrong
count_wrong rel_seen expected_rel every wrong
count_wrong valid_seen every every wrong
verdict reads_ok 21 wrong correct
echo "reads_ok = $&reads_ok"
echo "wrong_flags = $&wrong"
echo "correct = $&correct"
.endc
.end
