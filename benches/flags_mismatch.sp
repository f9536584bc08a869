flags_mismatch: both flags at the four 0.5 uA cases, fed by the held copies

* Four cases, each an output mirror and a rejection pair behind its own winner
* selection, with the top current on column 0 and the second on column 1.
* Thresholds are 5 uA (absolute) and 2 uA (relative).
*   case  top   second  abs_flag  rel_flag
*   0     4.5   3.0     1         1
*   1     5.5   3.0     0         0
*   2     20    18.5    0         1
*   3     20    17.5    0         0
* Phases follow the sequencer: column 0 wins from 0.1 us and rank 0 tracks
* from 0.225 to 0.475 us, column 1 wins from 0.6 us and rank 1 tracks from
* 0.725 to 0.975 us, and r1en rises at 1.225 us, the end of rank 1. vt0 is
* read at 0.97 us and vt1 at 1.72 us, where the sequencer registers them.

vdd vdd 0 {vdd}
iref 0 ibias 5u
xbias ibias vbn vcn vcp vcas vof vdd 0 bias

* PHASES
vsel0 sel0_in 0 pwl(0 0 100n 0 101n {vdd} 600n {vdd} 601n 0)
vsel1 sel1_in 0 pwl(0 0 600n 0 601n {vdd})
vck0 ck0_in 0 pwl(0 0 225n 0 226n {vdd} 475n {vdd} 476n 0)
vck1 ck1_in 0 pwl(0 0 725n 0 726n {vdd} 975n {vdd} 976n 0)
vr1en r1en_in 0 pwl(0 0 1.225u 0 1.226u {vdd})
xbsel0 sel0_in 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_2
xbsel1 sel1_in 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_2
xbck0 ck0_in 0 0 vdd vdd ck0 sky130_fd_sc_hd__buf_2
xbck1 ck1_in 0 0 vdd vdd ck1 sky130_fd_sc_hd__buf_2
xbr1en r1en_in 0 0 vdd vdd r1en sky130_fd_sc_hd__buf_2

* CASES
il00 l00 0 4.5u
il01 l01 0 3.0u
il10 l10 0 5.5u
il11 l11 0 3.0u
il20 l20 0 20u
il21 l21 0 18.5u
il30 l30 0 20u
il31 l31 0 17.5u
xcase0 l00 l01 vt00 vt10 sel0 sel1 ck0 ck1 r1en t0ref t1ref vbn vcn vcp vdd 0 flag_case
xcase1 l10 l11 vt01 vt11 sel0 sel1 ck0 ck1 r1en t0ref t1ref vbn vcn vcp vdd 0 flag_case
xcase2 l20 l21 vt02 vt12 sel0 sel1 ck0 ck1 r1en t0ref t1ref vbn vcn vcp vdd 0 flag_case
xcase3 l30 l31 vt03 vt13 sel0 sel1 ck0 ck1 r1en t0ref t1ref vbn vcn vcp vdd 0 flag_case

* THRESHOLD PIN SINKS
* One reference each, mirrored into every case's pins. The bench's own
* mirrors are long so that their mismatch stays under 0.1%.
it0src 0 t0ref 5u
it1src 0 t1ref 2u
xt0d t0ref t0ref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt1d t1ref t1ref 0 0 sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

.subckt flag_case level0 level1 vt0 vt1 sel0 sel1 ck0 ck1 r1en t0ref t1ref vbn vcn vcp vdd vss
xh0 level0 top0 vdd held_column
xh1 level1 top1 vdd held_column
xw top0 top1 vss vss sel0 sel1 vss vss iw iw_abs iw_rel vcn vdd vss winner_select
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

.include fixtures/winner_select.sp
.include fixtures/readout.sp

* Judged on outcomes that read the same at reltol 1e-3 as at 1e-4 (README,
* Simulation settings).
.options reltol=1e-3

.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )
save vdd vt00 vt01 vt02 vt03 vt10 vt11 vt12 vt13
+ xcase0.a0 xcase1.a0 xcase2.a0 xcase3.a0 xcase0.xrej.ia1 xcase1.xrej.ia1 xcase2.xrej.ia1 xcase3.xrej.ia1
+ xcase0.r0 xcase1.r0 xcase2.r0 xcase3.r0 xcase0.r1 xcase1.r1 xcase2.r1 xcase3.r1
tran 2n 1.75u

* READS
* The verdict starts failed and is set only when all eight flags are read.
let half = 0.5*v(vdd)[0]
let reads_ok = 0
read_at v(vt00) 0.97u a0 reads_ok
read_at v(vt01) 0.97u a1 reads_ok
read_at v(vt02) 0.97u a2 reads_ok
read_at v(vt03) 0.97u a3 reads_ok
read_at v(vt10) 1.72u r0 reads_ok
read_at v(vt11) 1.72u r1 reads_ok
read_at v(vt12) 1.72u r2 reads_ok
read_at v(vt13) 1.72u r3 reads_ok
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
    read_at absolute_node 0.97u absolute node_reads
    read_at relative_node 1.72u relative node_reads
  end
  if case eq 1
    let absolute_node = v(xcase1.xrej.ia1) - v(xcase1.a0)
    let relative_node = v(xcase1.r1) - v(xcase1.r0)
    read_at absolute_node 0.97u absolute node_reads
    read_at relative_node 1.72u relative node_reads
  end
  if case eq 2
    let absolute_node = v(xcase2.xrej.ia1) - v(xcase2.a0)
    let relative_node = v(xcase2.r1) - v(xcase2.r0)
    read_at absolute_node 0.97u absolute node_reads
    read_at relative_node 1.72u relative node_reads
  end
  if case eq 3
    let absolute_node = v(xcase3.xrej.ia1) - v(xcase3.a0)
    let relative_node = v(xcase3.r1) - v(xcase3.r0)
    read_at absolute_node 0.97u absolute node_reads
    read_at relative_node 1.72u relative node_reads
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
