output_copy: every rank's held output at 2 and 20 uA under mismatch

* Two output mirrors, each with its own winner selection: every column at 20 uA
* on the high one, at 2 uA on the low one. Column k wins rank k. As in the
* sequencer, the winner changes at 0.1 + 0.5k us, ck[k] tracks from 125 ns
* later for 250 ns, and r1en rises at the end of rank 1. Each held output is
* read at 2.25 us against the current that its column delivered at the end of
* its window.
.param high = 20 low = 2

vdd vdd 0 {vdd}
iref 0 ibias 5u
xbias ibias vbn vcn vcp vcas vof vdd 0 bias

* LEVELS
* as voltages, so the control section reads the same parameters
vhigh high_level 0 {high}
vlow low_level 0 {low}

* PHASES
vsel0 sel0_in 0 pwl(0 0 100n 0 101n {vdd} 600n {vdd} 601n 0)
vsel1 sel1_in 0 pwl(0 0 600n 0 601n {vdd} 1.1u {vdd} 1.101u 0)
vsel2 sel2_in 0 pwl(0 0 1.1u 0 1.101u {vdd} 1.6u {vdd} 1.601u 0)
vsel3 sel3_in 0 pwl(0 0 1.6u 0 1.601u {vdd})
vck0 ck0_in 0 pwl(0 0 225n 0 226n {vdd} 475n {vdd} 476n 0)
vck1 ck1_in 0 pwl(0 0 725n 0 726n {vdd} 975n {vdd} 976n 0)
vck2 ck2_in 0 pwl(0 0 1.225u 0 1.226u {vdd} 1.475u {vdd} 1.476u 0)
vck3 ck3_in 0 pwl(0 0 1.725u 0 1.726u {vdd} 1.975u {vdd} 1.976u 0)
vr1en r1en_in 0 pwl(0 0 1.1u 0 1.101u {vdd})
xbsel0 sel0_in 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_2
xbsel1 sel1_in 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_2
xbsel2 sel2_in 0 0 vdd vdd sel2 sky130_fd_sc_hd__buf_2
xbsel3 sel3_in 0 0 vdd vdd sel3 sky130_fd_sc_hd__buf_2
xbck0 ck0_in 0 0 vdd vdd ck0 sky130_fd_sc_hd__buf_2
xbck1 ck1_in 0 0 vdd vdd ck1 sky130_fd_sc_hd__buf_2
xbck2 ck2_in 0 0 vdd vdd ck2 sky130_fd_sc_hd__buf_2
xbck3 ck3_in 0 0 vdd vdd ck3 sky130_fd_sc_hd__buf_2
xbr1en r1en_in 0 0 vdd vdd r1en sky130_fd_sc_hd__buf_2

* HIGH CHANNEL
ilh0 lh0 0 {high*1e-6}
ilh1 lh1 0 {high*1e-6}
ilh2 lh2 0 {high*1e-6}
ilh3 lh3 0 {high*1e-6}
xhh0 lh0 sh0 vdd held_column
xhh1 lh1 sh1 vdd held_column
xhh2 lh2 sh2 vdd held_column
xhh3 lh3 sh3 vdd held_column
vih0 sh0 th0 0
vih1 sh1 th1 0
vih2 sh2 th2 0
vih3 sh3 th3 0
xwh th0 th1 th2 th3 sel0 sel1 sel2 sel3 iwh iwh_abs iwh_rel vcn vdd 0 winner_select
xouth iwh iwh_abs iwh_rel ck0 ck1 ck2 ck3 oh0 oh1 oh2 oh3 ah0 rh0 rh1 r1en vbn vcp vdd 0 outmirror
xrejh ah0 rh0 rh1 ph0 ph1 vth0 vth1 vbn vcp vdd 0 reject

* LOW CHANNEL
ill0 ll0 0 {low*1e-6}
ill1 ll1 0 {low*1e-6}
ill2 ll2 0 {low*1e-6}
ill3 ll3 0 {low*1e-6}
xhl0 ll0 sl0 vdd held_column
xhl1 ll1 sl1 vdd held_column
xhl2 ll2 sl2 vdd held_column
xhl3 ll3 sl3 vdd held_column
vil0 sl0 tl0 0
vil1 sl1 tl1 0
vil2 sl2 tl2 0
vil3 sl3 tl3 0
xwl tl0 tl1 tl2 tl3 sel0 sel1 sel2 sel3 iwl iwl_abs iwl_rel vcn vdd 0 winner_select
xoutl iwl iwl_abs iwl_rel ck0 ck1 ck2 ck3 ol0 ol1 ol2 ol3 al0 rl0 rl1 r1en vbn vcp vdd 0 outmirror
xrejl al0 rl0 rl1 pl0 pl1 vtl0 vtl1 vbn vcp vdd 0 reject

* THRESHOLD PIN SINKS
it0src 0 p0ref 5u
it1src 0 p1ref 2u
xt0d p0ref p0ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt0h ph0 p0ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt0l pl0 p0ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1d p1ref p1ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1h ph1 p1ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1l pl1 p1ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* READOUTS
vhalf half 0 {vdd/2}
voh0 oh0 qh0 0
voh1 oh1 qh1 0
voh2 oh2 qh2 0
voh3 oh3 qh3 0
vol0 ol0 ql0 0
vol1 ol1 ql1 0
vol2 ol2 ql2 0
vol3 ol3 ql3 0
xloh0 qh0 half 0 readout
xloh1 qh1 half 0 readout
xloh2 qh2 half 0 readout
xloh3 qh3 half 0 readout
xlol0 ql0 half 0 readout
xlol1 ql1 half 0 readout
xlol2 ql2 half 0 readout
xlol3 ql3 half 0 readout

.include fixtures/winner_select.sp
.include fixtures/readout.sp

.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )
save high_level low_level i(voh0) i(voh1) i(voh2) i(voh3) i(vol0) i(vol1) i(vol2) i(vol3)
+ i(vih0) i(vih1) i(vih2) i(vih3) i(vil0) i(vil1) i(vil2) i(vil3)
tran 2n 2.3u

* The figure is set only when every output and every input is read and the
* inputs sit within half of their levels.
let reads_ok = 0
read_at i(voh0) 2.25u h0 reads_ok
read_at i(voh1) 2.25u h1 reads_ok
read_at i(voh2) 2.25u h2 reads_ok
read_at i(voh3) 2.25u h3 reads_ok
read_at i(vol0) 2.25u l0 reads_ok
read_at i(vol1) 2.25u l1 reads_ok
read_at i(vol2) 2.25u l2 reads_ok
read_at i(vol3) 2.25u l3 reads_ok
read_at i(vih0) 470n ih0 reads_ok
read_at i(vih1) 970n ih1 reads_ok
read_at i(vih2) 1.47u ih2 reads_ok
read_at i(vih3) 1.97u ih3 reads_ok
read_at i(vil0) 470n il0 reads_ok
read_at i(vil1) 970n il1 reads_ok
read_at i(vil2) 1.47u il2 reads_ok
read_at i(vil3) 1.97u il3 reads_ok
let held = vector(8)
compose held values $&h0 $&h1 $&h2 $&h3 $&l0 $&l1 $&l2 $&l3
let inputs = vector(8)
compose inputs values $&ih0 $&ih1 $&ih2 $&ih3 $&il0 $&il1 $&il2 $&il3
let held = held*1e6
let inputs = inputs*1e6
let every = vector(8)*0 + 1
let errors = held - inputs
let rank = 0
while rank lt 4
  let error_high = errors[rank]
  let error_low = errors[rank + 4]
  echo "error_high_ua_rank$&rank = $&error_high"
  echo "error_low_ua_rank$&rank = $&error_low"
  let rank = rank + 1
end
let high = v(high_level)[0]
let low = v(low_level)[0]
let level_reads = (abs(mean(inputs[0,3]) - high) lt 0.5*high) + (abs(mean(inputs[4,7]) - low) lt 0.5*low)
worst_signed held inputs every worst
let reads_ok = reads_ok + level_reads
figure_if_read reads_ok 18 worst 1e3 error_ua
echo "reads_ok = $&reads_ok"
echo "error_ua = $&error_ua"
.endc
.end
