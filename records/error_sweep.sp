error_sweep: ranked outputs over 2 to 20 uA in 0.5 uA steps

* Ten frames with h = 4, each starting at the clock rise t_n = 1 us + 3 us n
* and lasting 2.75 us; photocurrents change 0.4 us before a frame, after the
* last capture of the frame before, and outputs are read 2.8 us into it. Each level from 2 to 20 uA appears once; three frames hold a dark column.
*   frame  columns (uA)
*   0      2    7    12   17
*   1      7.5  12.5 17.5 2.5
*   2      13   18   3    8
*   3      18.5 3.5  8.5  13.5
*   4      4    9    14   19
*   5      9.5  14.5 19.5 4.5
*   6      15   20   5    10
*   7      0    5.5  10.5 15.5
*   8      6    11   16   0
*   9      11.5 16.5 0    6.5
.param it0_ua = 5 it1_ua = 2
ipd0 pd0 0 pwl(0 2u 3.6u 2u 3.61u 7.5u 6.6u 7.5u 6.61u 13u 9.6u 13u 9.61u 18.5u 12.6u 18.5u 12.61u 4u 15.6u 4u 15.61u 9.5u 18.6u 9.5u 18.61u 15u 21.6u 15u 21.61u 0u 24.6u 0u 24.61u 6u 27.6u 6u 27.61u 11.5u)
ipd1 pd1 0 pwl(0 7u 3.6u 7u 3.61u 12.5u 6.6u 12.5u 6.61u 18u 9.6u 18u 9.61u 3.5u 12.6u 3.5u 12.61u 9u 15.6u 9u 15.61u 14.5u 18.6u 14.5u 18.61u 20u 21.6u 20u 21.61u 5.5u 24.6u 5.5u 24.61u 11u 27.6u 11u 27.61u 16.5u)
ipd2 pd2 0 pwl(0 12u 3.6u 12u 3.61u 17.5u 6.6u 17.5u 6.61u 3u 9.6u 3u 9.61u 8.5u 12.6u 8.5u 12.61u 14u 15.6u 14u 15.61u 19.5u 18.6u 19.5u 18.61u 5u 21.6u 5u 21.61u 10.5u 24.6u 10.5u 24.61u 16u 27.6u 16u 27.61u 0u)
ipd3 pd3 0 pwl(0 17u 3.6u 17u 3.61u 2.5u 6.6u 2.5u 6.61u 8u 9.6u 8u 9.61u 13.5u 12.6u 13.5u 12.61u 19u 15.6u 19u 15.61u 4.5u 18.6u 4.5u 18.61u 10u 21.6u 10u 21.61u 15.5u 24.6u 15.5u 24.61u 0u 27.6u 0u 27.61u 6.5u)

vrst rst_in 0 pwl(0 0 300n 0 302n {vdd})
vstart start_in 0 pwl(0 0 0.9u 0 0.902u {vdd} 1.1u {vdd} 1.102u 0 3.9u 0 3.902u {vdd} 4.1u {vdd} 4.102u 0
+ 6.9u 0 6.902u {vdd} 7.1u {vdd} 7.102u 0 9.9u 0 9.902u {vdd} 10.1u {vdd} 10.102u 0
+ 12.9u 0 12.902u {vdd} 13.1u {vdd} 13.102u 0 15.9u 0 15.902u {vdd} 16.1u {vdd} 16.102u 0
+ 18.9u 0 18.902u {vdd} 19.1u {vdd} 19.102u 0 21.9u 0 21.902u {vdd} 22.1u {vdd} 22.102u 0
+ 24.9u 0 24.902u {vdd} 25.1u {vdd} 25.102u 0 27.9u 0 27.902u {vdd} 28.1u {vdd} 28.102u 0)
vh1 h1_in 0 {vdd}
vh0 h0_in 0 {vdd}

.include ../benches/fixtures/testbed.sp

.control
set num_threads=1
save i(vr0) i(vr1) i(vr2) i(vr3)
tran 5n 30.9u

* Every read is cleared first, because a failed meas keeps the old value.
let reads_ok = 0
let frame = 0
while frame lt 10
  let t_read = 1u + 3u*frame + 2.8u
  let i0 = -1
  let i1 = -1
  let i2 = -1
  let i3 = -1
  meas tran i0 find i(vr0) at=t_read
  meas tran i1 find i(vr1) at=t_read
  meas tran i2 find i(vr2) at=t_read
  meas tran i3 find i(vr3) at=t_read
  let reads_ok = reads_ok + (i0 gt -0.5) + (i1 gt -0.5) + (i2 gt -0.5) + (i3 gt -0.5)
  let out_ua = vector(4)
  let out_ua[0] = i0*1e6
  let out_ua[1] = i1*1e6
  let out_ua[2] = i2*1e6
  let out_ua[3] = i3*1e6
  echo "frame $&frame out_ua $&out_ua"
  let frame = frame + 1
end
echo "reads_ok = $&reads_ok"
.endc
.end
