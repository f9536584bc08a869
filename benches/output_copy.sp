output_copy: every rank's held copy at 2 and 20 uA

* Two channels, each with four equal columns: 20 uA on the high channel,
* 2 uA on the low one. With every column equal, each input device carries its
* own column's current whichever column the WTA favours, so the winner copy
* holds that level at every rank and each exclusion only moves the winner on.
* The memories sample from 0.1 to 0.6 us and the input opens at 0.725 us. As
* in the sequencer, rank k tracks from 0.85 + 0.5k us for 250 ns, holds as
* ckn rises, and the next exclusion follows 125 ns later; r1en rises at the
* end of rank 1. Outputs are read at 2.85 us.
.param high = 20 low = 2

* LEVELS
* as voltages, so the control section reads the same parameters
vhigh high_level 0 {high}
vlow low_level 0 {low}

vdd vdd 0 {vdd}
iref 0 ibias 5u
xbias ibias vbn vcn vcp vcas vof vdd 0 bias

* PHASES
vsmp smp_in 0 pwl(0 0 100n 0 101n {vdd} 600n {vdd} 601n 0)
vsmpd smpd_in 0 pwl(0 0 100n 0 101n {vdd} 725n {vdd} 726n 0)
vck0 ck0_in 0 pwl(0 0 850n 0 851n {vdd} 1.1u {vdd} 1.101u 0)
vck1 ck1_in 0 pwl(0 0 1.35u 0 1.351u {vdd} 1.6u {vdd} 1.601u 0)
vck2 ck2_in 0 pwl(0 0 1.85u 0 1.851u {vdd} 2.1u {vdd} 2.101u 0)
vck3 ck3_in 0 pwl(0 0 2.35u 0 2.351u {vdd} 2.6u {vdd} 2.601u 0)
vex0 ex0_in 0 pwl(0 0 1.225u 0 1.226u {vdd})
vex1 ex1_in 0 pwl(0 0 1.725u 0 1.726u {vdd})
vex2 ex2_in 0 pwl(0 0 2.225u 0 2.226u {vdd})
vr1en r1en_in 0 pwl(0 0 1.85u 0 1.851u {vdd})
xbsmp smp_in 0 0 vdd vdd smp sky130_fd_sc_hd__buf_2
xbsmpd smpd_in 0 0 vdd vdd smpd sky130_fd_sc_hd__buf_2
xbck0 ck0_in 0 0 vdd vdd ck0 sky130_fd_sc_hd__buf_2
xbck1 ck1_in 0 0 vdd vdd ck1 sky130_fd_sc_hd__buf_2
xbck2 ck2_in 0 0 vdd vdd ck2 sky130_fd_sc_hd__buf_2
xbck3 ck3_in 0 0 vdd vdd ck3 sky130_fd_sc_hd__buf_2
xbex0 ex0_in 0 0 vdd vdd ex0 sky130_fd_sc_hd__buf_2
xbex1 ex1_in 0 0 vdd vdd ex1 sky130_fd_sc_hd__buf_2
xbex2 ex2_in 0 0 vdd vdd ex2 sky130_fd_sc_hd__buf_2
xbr1en r1en_in 0 0 vdd vdd r1en sky130_fd_sc_hd__buf_2
xrow vdd 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2

* HIGH CHANNEL
iph0 pdh0 0 {high*1e-6}
iph1 pdh1 0 {high*1e-6}
iph2 pdh2 0 {high*1e-6}
iph3 pdh3 0 {high*1e-6}
xcolh0 colh0 pdh0 sel vcas vof vdd vdd 0 column
xcolh1 colh1 pdh1 sel vcas vof vdd vdd 0 column
xcolh2 colh2 pdh2 sel vcas vof vdd vdd 0 column
xcolh3 colh3 pdh3 sel vcas vof vdd vdd 0 column
xcoreh colh0 colh1 colh2 colh3 iwh iwh_abs iwh_rel wh0 wh1 wh2 wh3 ex0 ex1 ex2 0 smp smpd vcp vbn vcn vdd 0 rank_core
xdech wh0 wh1 wh2 wh3 dhih0 dhih1 dhih2 dhih3 dloh0 dloh1 dloh2 dloh3 vbn vdd 0 decide
xouth iwh iwh_abs iwh_rel ck0 ck1 ck2 ck3 oh0 oh1 oh2 oh3 ah0 rh0 rh1 r1en vbn vcp vdd 0 outmirror
xrejh ah0 rh0 rh1 th0 th1 vth0 vth1 vbn vcp vdd 0 reject

* LOW CHANNEL
ipl0 pdl0 0 {low*1e-6}
ipl1 pdl1 0 {low*1e-6}
ipl2 pdl2 0 {low*1e-6}
ipl3 pdl3 0 {low*1e-6}
xcoll0 coll0 pdl0 sel vcas vof vdd vdd 0 column
xcoll1 coll1 pdl1 sel vcas vof vdd vdd 0 column
xcoll2 coll2 pdl2 sel vcas vof vdd vdd 0 column
xcoll3 coll3 pdl3 sel vcas vof vdd vdd 0 column
xcorel coll0 coll1 coll2 coll3 iwl iwl_abs iwl_rel wl0 wl1 wl2 wl3 ex0 ex1 ex2 0 smp smpd vcp vbn vcn vdd 0 rank_core
xdecl wl0 wl1 wl2 wl3 dhil0 dhil1 dhil2 dhil3 dlol0 dlol1 dlol2 dlol3 vbn vdd 0 decide
xoutl iwl iwl_abs iwl_rel ck0 ck1 ck2 ck3 ol0 ol1 ol2 ol3 al0 rl0 rl1 r1en vbn vcp vdd 0 outmirror
xrejl al0 rl0 rl1 tl0 tl1 vtl0 vtl1 vbn vcp vdd 0 reject

* THRESHOLD PIN SINKS
* 5 and 2 uA pulled from each reject's pins, mirrored from one reference each
it0src 0 t0ref 5u
it1src 0 t1ref 2u
xt0d t0ref t0ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt0h th0 t0ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt0l tl0 t0ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1d t1ref t1ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1h th1 t1ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1l tl1 t1ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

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

.include fixtures/column.sp
.include fixtures/readout.sp

* A few mismatch samples at slow_cold need more iterations to find the
* starting point of this large deck.
.options itl1=500

.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )
save high_level low_level i(voh0) i(voh1) i(voh2) i(voh3) i(vol0) i(vol1) i(vol2) i(vol3)
tran 2n 2.9u

* The figure is set only when all eight outputs are read.
let reads_ok = 0
read_at i(voh0) 2.85u h0 reads_ok
read_at i(voh1) 2.85u h1 reads_ok
read_at i(voh2) 2.85u h2 reads_ok
read_at i(voh3) 2.85u h3 reads_ok
read_at i(vol0) 2.85u l0 reads_ok
read_at i(vol1) 2.85u l1 reads_ok
read_at i(vol2) 2.85u l2 reads_ok
read_at i(vol3) 2.85u l3 reads_ok
let held = vector(8)
compose held values $&h0 $&h1 $&h2 $&h3 $&l0 $&l1 $&l2 $&l3
let held = held*1e6
let high = v(high_level)[0]
let low = v(low_level)[0]
let inputs = vector(8)
compose inputs values $&high $&high $&high $&high $&low $&low $&low $&low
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
worst_signed held inputs every worst
figure_if_read reads_ok 8 worst 1e3 error_ua
echo "reads_ok = $&reads_ok"
echo "error_ua = $&error_ua"
.endc
.end
