flags_mismatch: both flags at the four 0.5 uA cases, fed by the held copies

* Four channels, one a case, each lighting two columns (top on column 0,
* second on column 1, the others dark) into rank_core, decide, outmirror and
* reject. Thresholds are 5 uA (absolute) and 2 uA (relative).
*   case  top   second  abs_flag  rel_flag
*   0     4.5   3.0     1         1
*   1     5.5   3.0     0         0
*   2     20    18.5    0         1
*   3     20    17.5    0         0
* Phases follow the sequencer: the memories sample from 0.1 to 0.6 us, rank 0
* tracks from 0.85 to 1.1 us and column 0 is excluded at 1.225 us, rank 1
* tracks from 1.35 to 1.6 us, and r1en rises at 1.85 us. vt0 is read at
* 1.35 us, where the sequencer registers it, and vt1 at 2.35 us.

vdd vdd 0 {vdd}
iref 0 ibias 5u
xbias ibias vbn vcn vcp vcas vof vdd 0 bias

* PHASES
vsmp smp_in 0 pwl(0 0 100n 0 101n {vdd} 600n {vdd} 601n 0)
vsmpd smpd_in 0 pwl(0 0 100n 0 101n {vdd} 725n {vdd} 726n 0)
vck0 ck0_in 0 pwl(0 0 850n 0 851n {vdd} 1.1u {vdd} 1.101u 0)
vck1 ck1_in 0 pwl(0 0 1.35u 0 1.351u {vdd} 1.6u {vdd} 1.601u 0)
vex0 ex0_in 0 pwl(0 0 1.225u 0 1.226u {vdd})
vr1en r1en_in 0 pwl(0 0 1.85u 0 1.851u {vdd})
xbsmp smp_in 0 0 vdd vdd smp sky130_fd_sc_hd__buf_2
xbsmpd smpd_in 0 0 vdd vdd smpd sky130_fd_sc_hd__buf_2
xbck0 ck0_in 0 0 vdd vdd ck0 sky130_fd_sc_hd__buf_2
xbck1 ck1_in 0 0 vdd vdd ck1 sky130_fd_sc_hd__buf_2
xbex0 ex0_in 0 0 vdd vdd ex0 sky130_fd_sc_hd__buf_2
xbr1en r1en_in 0 0 vdd vdd r1en sky130_fd_sc_hd__buf_2
xrow vdd 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2

* CASES
ip00 pd00 0 4.5u
ip01 pd01 0 3.0u
ip10 pd10 0 5.5u
ip11 pd11 0 3.0u
ip20 pd20 0 20u
ip21 pd21 0 18.5u
ip30 pd30 0 20u
ip31 pd31 0 17.5u
xcase0 pd00 pd01 vt00 vt10 sel smp smpd ck0 ck1 ex0 r1en t0ref t1ref vbn vcn vcp vcas vof vdd 0 flag_case
xcase1 pd10 pd11 vt01 vt11 sel smp smpd ck0 ck1 ex0 r1en t0ref t1ref vbn vcn vcp vcas vof vdd 0 flag_case
xcase2 pd20 pd21 vt02 vt12 sel smp smpd ck0 ck1 ex0 r1en t0ref t1ref vbn vcn vcp vcas vof vdd 0 flag_case
xcase3 pd30 pd31 vt03 vt13 sel smp smpd ck0 ck1 ex0 r1en t0ref t1ref vbn vcn vcp vcas vof vdd 0 flag_case

* THRESHOLD PIN SINKS
* One reference each, mirrored into every case's pins. The bench's own
* mirrors are long so that their mismatch stays under 0.1%.
it0src 0 t0ref 5u
it1src 0 t1ref 2u
xt0d t0ref t0ref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt1d t1ref t1ref 0 0 sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

.subckt flag_case pd0 pd1 vt0 vt1 sel smp smpd ck0 ck1 ex0 r1en t0ref t1ref vbn vcn vcp vcas vof vdd vss
xcol0 col0 pd0 sel vcas vof vdd vdd vss column
xcol1 col1 pd1 sel vcas vof vdd vdd vss column
xcol2 col2 pd2 sel vcas vof vdd vdd vss column
xcol3 col3 pd3 sel vcas vof vdd vdd vss column
xcore col0 col1 col2 col3 iw iw_abs iw_rel w0 w1 w2 w3 ex0 vss vss vss smp smpd vcp vbn vcn vdd vss rank_core
xdec w0 w1 w2 w3 dhi0 dhi1 dhi2 dhi3 dlo0 dlo1 dlo2 dlo3 vbn vdd vss decide
xout iw iw_abs iw_rel ck0 ck1 vss vss o0 o1 o2 o3 a0 r0 r1 r1en vbn vcp vdd vss outmirror
xrej a0 r0 r1 t0 t1 vt0 vt1 vbn vcp vdd vss reject
xt0 t0 t0ref vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt1 t1 t1ref vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl0 o0 half vss readout
xl1 o1 half vss readout
xl2 o2 half vss readout
xl3 o3 half vss readout
vhalf half vss {vdd/2}
* the sequencer's flag registers
xf0 vt0 vss vss vdd vdd vt0b sky130_fd_sc_hd__inv_2
xf1 vt1 vss vss vdd vdd vt1b sky130_fd_sc_hd__inv_2
.ends flag_case

.include fixtures/column.sp
.include fixtures/readout.sp

* A few mismatch samples at slow_cold need more iterations to find the
* starting point of this large deck.
.options itl1=500

.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )
save vdd vt00 vt01 vt02 vt03 vt10 vt11 vt12 vt13
+ xcase0.a0 xcase1.a0 xcase2.a0 xcase3.a0 xcase0.xrej.ia1 xcase1.xrej.ia1 xcase2.xrej.ia1 xcase3.xrej.ia1
+ xcase0.r0 xcase1.r0 xcase2.r0 xcase3.r0 xcase0.r1 xcase1.r1 xcase2.r1 xcase3.r1
tran 2n 2.4u

* READS
* The verdict starts failed and is set only when all eight flags are read.
let half = 0.5*v(vdd)[0]
let reads_ok = 0
read_at v(vt00) 1.35u a0 reads_ok
read_at v(vt01) 1.35u a1 reads_ok
read_at v(vt02) 1.35u a2 reads_ok
read_at v(vt03) 1.35u a3 reads_ok
read_at v(vt10) 2.35u r0 reads_ok
read_at v(vt11) 2.35u r1 reads_ok
read_at v(vt12) 2.35u r2 reads_ok
read_at v(vt13) 2.35u r3 reads_ok
let seen = vector(8)
compose seen values $&a0 $&a1 $&a2 $&a3 $&r0 $&r1 $&r2 $&r3
let flags = seen gt half
let expected = vector(8)
compose expected values 1 0 0 0 1 0 1 0
let every = vector(8)*0 + 1
let wrong = 0
count_wrong flags expected every wrong

* NODE MARGIN
* Each rejection WTA's winner node against its loser's, toward the expected
* side, where the flag is registered; the smallest of the eight, negative
* when a decision is wrong.
let node_reads = 0
let case = 0
let nodes = vector(8)
while case lt 4
  if case eq 0
    let absolute_node = v(xcase0.xrej.ia1) - v(xcase0.a0)
    let relative_node = v(xcase0.r1) - v(xcase0.r0)
    read_at absolute_node 1.35u absolute node_reads
    read_at relative_node 2.35u relative node_reads
  end
  if case eq 1
    let absolute_node = v(xcase1.xrej.ia1) - v(xcase1.a0)
    let relative_node = v(xcase1.r1) - v(xcase1.r0)
    read_at absolute_node 1.35u absolute node_reads
    read_at relative_node 2.35u relative node_reads
  end
  if case eq 2
    let absolute_node = v(xcase2.xrej.ia1) - v(xcase2.a0)
    let relative_node = v(xcase2.r1) - v(xcase2.r0)
    read_at absolute_node 1.35u absolute node_reads
    read_at relative_node 2.35u relative node_reads
  end
  if case eq 3
    let absolute_node = v(xcase3.xrej.ia1) - v(xcase3.a0)
    let relative_node = v(xcase3.r1) - v(xcase3.r0)
    read_at absolute_node 1.35u absolute node_reads
    read_at relative_node 2.35u relative node_reads
  end
  let nodes[case] = absolute
  let nodes[case + 4] = relative
  let case = case + 1
end
let toward = (2*expected - 1)*nodes
let smallest = vecmin(toward)
figure_if_read node_reads 8 smallest -1e3 node_margin_v
verdict reads_ok 8 wrong correct
echo "reads_ok = $&reads_ok"
echo "wrong_flags = $&wrong"
echo "node_margin_v = $&node_margin_v"
echo "correct = $&correct"
.endc
.end
