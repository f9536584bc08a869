accuracy: ranked outputs against their inputs, 2 to 20 uA

* Five frames with h = 4, each starting at the clock rise t_n = 1 us + 3 us n
* and lasting 2.75 us; photocurrents change 0.4 us before a frame, after the
* last capture of the frame before. Outputs are read 2.8 us into the frame,
* just before the next reset. Each rank's output differs by at least
* 1 uA from the frame before, so a stale output cannot pass.
*   frame  columns (uA)              ranked outputs (uA)
*   0      2    19   8    14         19   14   8    2
*   1      15   7    20   3          20   15   7    3
*   2      18   0    2    8          18   8    2    (dark, not read)
*   3      12.5 2    12   11.5       12.5 12   11.5 2
*   4      10.5 9.0  10.0 9.5        10.5 10   9.5  9.0
* Column 2 steps from 20 to 2 uA into frame 2, and column 1 from dark to
* 2 uA into frame 3.
.param it0_ua = 5 it1_ua = 2
ipd0 pd0 0 pwl(0 2u 3.6u 2u 3.61u 15u 6.6u 15u 6.61u 18u 9.6u 18u 9.61u 12.5u 12.6u 12.5u 12.61u 10.5u)
ipd1 pd1 0 pwl(0 19u 3.6u 19u 3.61u 7u 6.6u 7u 6.61u 0u 9.6u 0u 9.61u 2u 12.6u 2u 12.61u 9.0u)
ipd2 pd2 0 pwl(0 8u 3.6u 8u 3.61u 20u 6.6u 20u 6.61u 2u 9.6u 2u 9.61u 12u 12.6u 12u 12.61u 10.0u)
ipd3 pd3 0 pwl(0 14u 3.6u 14u 3.61u 3u 6.6u 3u 6.61u 8u 9.6u 8u 9.61u 11.5u 12.6u 11.5u 12.61u 9.5u)

vrst rst_in 0 pwl(0 0 300n 0 302n {vdd})
vstart start_in 0 pwl(0 0 0.9u 0 0.902u {vdd} 1.1u {vdd} 1.102u 0 3.9u 0 3.902u {vdd} 4.1u {vdd} 4.102u 0
+ 6.9u 0 6.902u {vdd} 7.1u {vdd} 7.102u 0 9.9u 0 9.902u {vdd} 10.1u {vdd} 10.102u 0
+ 12.9u 0 12.902u {vdd} 13.1u {vdd} 13.102u 0)
vh1 h1_in 0 {vdd}
vh0 h0_in 0 {vdd}

.include fixtures/testbed.sp

* Compared at both settings (README, Simulation settings).
.options reltol=1e-3

.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )
save i(vr0) i(vr1) i(vr2) i(vr3)
tran 5n 15.9u

let expected_ua = vector(20)
compose expected_ua values 19 14 8 2  20 15 7 3  18 8 2 0  12.5 12 11.5 2  10.5 10 9.5 9.0

* READS
* The figure starts failed and is set only when all 20 reads succeed.
let reads_ok = 0
let all_ua = vector(20)
let frame = 0
while frame lt 5
  let t_read = 1u + 3u*frame + 2.8u
  read_at i(vr0) t_read i0 reads_ok
  read_at i(vr1) t_read i1 reads_ok
  read_at i(vr2) t_read i2 reads_ok
  read_at i(vr3) t_read i3 reads_ok
  let out_ua = vector(4)
  let out_ua[0] = i0*1e6
  let out_ua[1] = i1*1e6
  let out_ua[2] = i2*1e6
  let out_ua[3] = i3*1e6
  let all_ua[4*frame] = out_ua[0]
  let all_ua[4*frame + 1] = out_ua[1]
  let all_ua[4*frame + 2] = out_ua[2]
  let all_ua[4*frame + 3] = out_ua[3]
  echo "frame $&frame out_ua $&out_ua"
  let frame = frame + 1
end

* WORST ERROR OF THE LIT RANKS
let lit = expected_ua gt 0
worst_error all_ua expected_ua lit worst
figure_if_read reads_ok 20 worst 1e3 error_ua
echo "reads_ok = $&reads_ok"
echo "error_ua = $&error_ua"
.endc
.end
