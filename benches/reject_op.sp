reject_op: rejection pair fed by held output-mirror copies, four cases

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 5u
cibias ibias vss 0.2p
xbias ibias vbn vcn vcp vcas vof vdd vss bias

* PHASES
* ck0 tracks 100 to 600 ns and ck1 850 to 1350 ns, then r1en rises at 1.5 us.
* The winner current steps from the top to the second current at 700 ns, while
* both ranks hold.
vck0 ck0_in 0 pwl(0 0 100n 0 101n {vdd} 600n {vdd} 601n 0)
vck1 ck1_in 0 pwl(0 0 850n 0 851n {vdd} 1350n {vdd} 1351n 0)
vr1 r1en_in 0 pwl(0 0 1500n 0 1501n {vdd})
xck0a ck0_in vss vss vdd vdd ck0_b sky130_fd_sc_hd__inv_2
xck0b ck0_b vss vss vdd vdd ck0 sky130_fd_sc_hd__inv_2
xck1a ck1_in vss vss vdd vdd ck1_b sky130_fd_sc_hd__inv_2
xck1b ck1_b vss vss vdd vdd ck1 sky130_fd_sc_hd__inv_2
xr1a r1en_in vss vss vdd vdd r1en_b sky130_fd_sc_hd__inv_2
xr1b r1en_b vss vss vdd vdd r1en sky130_fd_sc_hd__inv_2

* THRESHOLD PINS
* Outside sinks as in the channel testbed, with the pad and route on each pin.
.param it0_ua = 5 it1_ua = 2

* FOUR CASES
*   case  top (uA)  second (uA)  vt0  vt1
*   a     4.5       3.0          1    1
*   b     5.5       3.0          0    0
*   c     20        18.5         0    1
*   d     20        17.5         0    0
xa ck0 ck1 r1en vt0a vt1a vbn vcn vcp vdd vss reject_case top=4.5u second=3.0u
xb ck0 ck1 r1en vt0b vt1b vbn vcn vcp vdd vss reject_case top=5.5u second=3.0u
xc ck0 ck1 r1en vt0c vt1c vbn vcn vcp vdd vss reject_case top=20u second=18.5u
xd ck0 ck1 r1en vt0d vt1d vbn vcn vcp vdd vss reject_case top=20u second=17.5u

.subckt reject_case ck0 ck1 r1en vt0 vt1 vbn vcn vcp vdd vss top=5u second=3u

* WINNER COPIES
* Stand-ins for the WTA's three matched winner copies, each mirrored from a
* diode of the same build.
iw vdd nd pwl(0 {top} 700n {top} 710n {second})
xwd nd nd nds vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwdr nds vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xw0 w0 nd w0s vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xw0r w0s vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xw0k iwout vcn w0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xw1 w1 nd w1s vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xw1r w1s vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xw1k iwa vcn w1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xw2 w2 nd w2s vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xw2r w2s vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xw2k iwr vcn w2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwn nd vss 50f

* HELD COPIES
xo iwout iwa iwr ck0 ck1 vss vss iout0 iout1 iout2 iout3 ia0 ir0 ir1 r1en vbn vcp vdd vss outmirror
vhalf half vss {vdd/2}
xl0 iout0 half vss readout
xl1 iout1 half vss readout
xl2 iout2 half vss readout
xl3 iout3 half vss readout

* PAIR UNDER TEST
it0 vss pt0r {it0_ua*1e-6}
it1 vss pt1r {it1_ua*1e-6}
xt0d pt0r pt0r vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt0s it0p pt0r vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1d pt1r pt1r vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1s it1p pt1r vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cp0 it0p vss 1p
cp1 it1p vss 1p
xr ia0 ir0 ir1 it0p it1p vt0 vt1 vbn vcp vdd vss reject

* FLAG LOADS
xf0 vt0 vss vss vdd vdd vt0_b sky130_fd_sc_hd__inv_2
xf1 vt1 vss vss vdd vdd vt1_b sky130_fd_sc_hd__inv_2
.ends reject_case

.include fixtures/readout.sp

.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )
save vdd vt0a vt1a vt0b vt1b vt0c vt1c vt0d vt1d xa.ia0 xa.xr.ia1 xa.ir0 xa.ir1 xb.ia0 xb.xr.ia1 xb.ir0 xb.ir1 xc.ia0 xc.xr.ia1 xc.ir0 xc.ir1 xd.ia0 xd.xr.ia1 xd.ir0 xd.ir1
tran 2n 2.05u

* READS
* Both flags are read 500 ns after r1en rises, where the sequencer registers vt1. The margin is the winner-node
* lead of the side that should win, in volts, smallest of the eight.
let half = 0.5*v(vdd)[0]
let reads_ok = 0
let wrong = 0
let margin = 10
let expected_abs = vector(4)
compose expected_abs values 1 0 0 0
let expected_rel = vector(4)
compose expected_rel values 1 0 1 0
let index = 0
foreach case a b c d
  read_at v(vt0{$case}) 2.0u flag_abs reads_ok
  read_at v(vt1{$case}) 2.0u flag_rel reads_ok
  read_at v(x{$case}.ia0) 2.0u node_top reads_ok
  read_at v(x{$case}.xr.ia1) 2.0u node_abs reads_ok
  read_at v(x{$case}.ir0) 2.0u node_first reads_ok
  read_at v(x{$case}.ir1) 2.0u node_rel reads_ok
  let abs_flag = flag_abs gt half
  let rel_flag = flag_rel gt half
  let sign_abs = 2*expected_abs[index] - 1
  let sign_rel = 2*expected_rel[index] - 1
  let lead_abs = sign_abs*(node_abs - node_top)
  let lead_rel = sign_rel*(node_rel - node_first)
  echo "case $case abs_reject $&abs_flag rel_reject $&rel_flag lead_abs_v $&lead_abs lead_rel_v $&lead_rel"
  let wrong = wrong + (abs_flag ne expected_abs[index]) + (rel_flag ne expected_rel[index])
  let margin = min(margin, min(lead_abs, lead_rel))
  let index = index + 1
end

* VERDICT
verdict reads_ok 24 wrong correct
figure_if_read reads_ok 24 margin -10 flag_margin_v
echo "reads_ok = $&reads_ok"
echo "wrong_flags = $&wrong"
echo "flag_margin_v = $&flag_margin_v"
echo "correct = $&correct"
.endc
.end
