rank_op: ranking by successive exclusion, two column orders

* Inputs are base + k spacing uA. Order a holds k = 3 0 2 1 on columns 0 to 3
* (10.5 9.0 10.0 9.5 uA at the default), order b holds k = 0 3 1 2. Each
* order has its own columns, core, decide and output-mirror load, so every
* sample draws mismatch for both. The memories sample from 0.1 to 0.6 us and
* the input opens at 0.725 us. The bench keeps the sequencer's rank period:
* decisions are read where the sequencer registers them, at the rise of ckn
* (1.1, 1.6, 2.1 and 2.6 us), and the expected winner is excluded at the
* fall of ckn, 125 ns later.
.param base = 9.0 spacing = 0.5

vdd vdd 0 {vdd}
iref 0 ibias 5u
xbias ibias vbn vcn vcp vcas vof vdd 0 bias

* PHASES
vsmp smp_in 0 pwl(0 0 100n 0 101n {vdd} 600n {vdd} 601n 0)
vsmpd smpd_in 0 pwl(0 0 100n 0 101n {vdd} 725n {vdd} 726n 0)
xbsmp smp_in 0 0 vdd vdd smp sky130_fd_sc_hd__buf_2
xbsmpd smpd_in 0 0 vdd vdd smpd sky130_fd_sc_hd__buf_2
xrow vdd 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2

* EXCLUSIONS
* order a excludes columns 0, 2, 3; order b excludes 1, 3, 2
vexa0 exa0_in 0 pwl(0 0 1.225u 0 1.226u {vdd})
vexa1 exa1_in 0 0
vexa2 exa2_in 0 pwl(0 0 1.725u 0 1.726u {vdd})
vexa3 exa3_in 0 pwl(0 0 2.225u 0 2.226u {vdd})
vexb0 exb0_in 0 0
vexb1 exb1_in 0 pwl(0 0 1.225u 0 1.226u {vdd})
vexb2 exb2_in 0 pwl(0 0 2.225u 0 2.226u {vdd})
vexb3 exb3_in 0 pwl(0 0 1.725u 0 1.726u {vdd})
xbexa0 exa0_in 0 0 vdd vdd exa0 sky130_fd_sc_hd__buf_2
xbexa1 exa1_in 0 0 vdd vdd exa1 sky130_fd_sc_hd__buf_2
xbexa2 exa2_in 0 0 vdd vdd exa2 sky130_fd_sc_hd__buf_2
xbexa3 exa3_in 0 0 vdd vdd exa3 sky130_fd_sc_hd__buf_2
xbexb0 exb0_in 0 0 vdd vdd exb0 sky130_fd_sc_hd__buf_2
xbexb1 exb1_in 0 0 vdd vdd exb1 sky130_fd_sc_hd__buf_2
xbexb2 exb2_in 0 0 vdd vdd exb2 sky130_fd_sc_hd__buf_2
xbexb3 exb3_in 0 0 vdd vdd exb3 sky130_fd_sc_hd__buf_2

* ORDER A
ipa0 pda0 0 {(base + 3*spacing)*1e-6}
ipa1 pda1 0 {(base + 0*spacing)*1e-6}
ipa2 pda2 0 {(base + 2*spacing)*1e-6}
ipa3 pda3 0 {(base + 1*spacing)*1e-6}
xcola0 cola0 pda0 sel vcas vof vdd vdd 0 column
xcola1 cola1 pda1 sel vcas vof vdd vdd 0 column
xcola2 cola2 pda2 sel vcas vof vdd vdd 0 column
xcola3 cola3 pda3 sel vcas vof vdd vdd 0 column
xcorea cola0 cola1 cola2 cola3 iwa iwa_abs iwa_rel wa0 wa1 wa2 wa3 exa0 exa1 exa2 exa3 smp smpd vcp vbn vcn vdd 0 rank_core
vsa0 wa0 sa0 0
vsa1 wa1 sa1 0
vsa2 wa2 sa2 0
vsa3 wa3 sa3 0
xdeca sa0 sa1 sa2 sa3 dhia0 dhia1 dhia2 dhia3 dloa0 dloa1 dloa2 dloa3 vbn vdd 0 decide
xouta iwa iwa_abs iwa_rel 0 0 0 0 oa0 oa1 oa2 oa3 aa0 ra0 ra1 0 vbn vcp vdd 0 outmirror

* ORDER B
ipb0 pdb0 0 {(base + 0*spacing)*1e-6}
ipb1 pdb1 0 {(base + 3*spacing)*1e-6}
ipb2 pdb2 0 {(base + 1*spacing)*1e-6}
ipb3 pdb3 0 {(base + 2*spacing)*1e-6}
xcolb0 colb0 pdb0 sel vcas vof vdd vdd 0 column
xcolb1 colb1 pdb1 sel vcas vof vdd vdd 0 column
xcolb2 colb2 pdb2 sel vcas vof vdd vdd 0 column
xcolb3 colb3 pdb3 sel vcas vof vdd vdd 0 column
xcoreb colb0 colb1 colb2 colb3 iwb iwb_abs iwb_rel wb0 wb1 wb2 wb3 exb0 exb1 exb2 exb3 smp smpd vcp vbn vcn vdd 0 rank_core
vsb0 wb0 sb0 0
vsb1 wb1 sb1 0
vsb2 wb2 sb2 0
vsb3 wb3 sb3 0
xdecb sb0 sb1 sb2 sb3 dhib0 dhib1 dhib2 dhib3 dlob0 dlob1 dlob2 dlob3 vbn vdd 0 decide
xoutb iwb iwb_abs iwb_rel 0 0 0 0 ob0 ob1 ob2 ob3 ab0 rb0 rb1 0 vbn vcp vdd 0 outmirror

* OUTPUT-MIRROR LOADS
* Every copy, the rejection copies included, drives a readout model at half the
* supply; the copies hold whatever their gates start at.
vhalf half 0 {vdd/2}
xloa0 oa0 half 0 readout
xloa1 oa1 half 0 readout
xloa2 oa2 half 0 readout
xloa3 oa3 half 0 readout
xlob0 ob0 half 0 readout
xlob1 ob1 half 0 readout
xlob2 ob2 half 0 readout
xlob3 ob3 half 0 readout
xlaa aa0 half 0 readout
xlar0 ra0 half 0 readout
xlar1 ra1 half 0 readout
xlba ab0 half 0 readout
xlbr0 rb0 half 0 readout
xlbr1 rb1 half 0 readout

.include fixtures/column.sp
.include fixtures/readout.sp

* Judged on outcomes that read the same at reltol 1e-3 as at 1e-4 (README,
* Simulation settings).
.options reltol=1e-3

.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )
save vdd dhia0 dhia1 dhia2 dhia3 dhib0 dhib1 dhib2 dhib3
+ i(vsa0) i(vsa1) i(vsa2) i(vsa3) i(vsb0) i(vsb1) i(vsb2) i(vsb3)
+ @m.xdeca.xr.msky130_fd_pr__nfet_01v8[id] @m.xdecb.xr.msky130_fd_pr__nfet_01v8[id]
* steps of at most 5 ns on a 1 ns output grid (README, Simulation settings)
tran 1n 2.65u 0 5n

* The verdict starts failed and is set only when all 32 columns are read:
* the replica, the level and the sense current at each.
let half = 0.5*v(vdd)[0]
let wrong = 0
let reads_ok = 0
let worst_margin = 1e3
let reads = vector(4)
compose reads values 1.1u 1.6u 2.1u 2.6u

* expected winner at each read
let win_a = vector(4)
compose win_a values 0 2 3 1
let win_b = vector(4)
compose win_b values 1 3 2 0

let order_index = 0
foreach order a b
  let step = 0
  while step lt 4
    let t = reads[step]
    let replica_read = 0
    read_at @m.xdec{$order}.xr.msky130_fd_pr__nfet_01v8[id] t replica replica_read
    let threshold = 0.4*replica*1e6
    if order_index eq 0
      let expected = win_a[step]
    else
      let expected = win_b[step]
    end
    let column = 0
    while column lt 4
      let column_reads = replica_read
      if column eq 0
        read_at v(dhi{$order}0) t level column_reads
        read_at i(vs{$order}0) t sense column_reads
      end
      if column eq 1
        read_at v(dhi{$order}1) t level column_reads
        read_at i(vs{$order}1) t sense column_reads
      end
      if column eq 2
        read_at v(dhi{$order}2) t level column_reads
        read_at i(vs{$order}2) t sense column_reads
      end
      if column eq 3
        read_at v(dhi{$order}3) t level column_reads
        read_at i(vs{$order}3) t sense column_reads
      end
      let reads_ok = reads_ok + (column_reads eq 3)
      let sense_ua = sense*1e6
      let excluded = 0
      let earlier = 0
      while earlier lt step
        if order_index eq 0
          if win_a[earlier] eq column
            let excluded = 1
          end
        else
          if win_b[earlier] eq column
            let excluded = 1
          end
        end
        let earlier = earlier + 1
      end
      if column eq expected
        if level lt half
          let wrong = wrong + 1
        end
        let margin = sense_ua - threshold
      else
        if level gt half
          let wrong = wrong + 1
        end
        let margin = threshold - sense_ua
      end
      if excluded eq 0
        if margin lt worst_margin
          let worst_margin = margin
        end
      end
      let column = column + 1
    end
    let step = step + 1
  end
  let order_index = order_index + 1
end

figure_if_read reads_ok 32 worst_margin -1e3 margin_ua
verdict reads_ok 32 wrong ranked
echo "reads_ok = $&reads_ok"
echo "margin_ua = $&margin_ua"
echo "ranked = $&ranked"

* RE-RESOLUTION AFTER EACH EXCLUSION
* Time after each exclusion of order a during which the next winner's decision
* is still low, up to the next read, on a 1 ns grid; a step that never
* resolves counts whole. A run that stopped early reads as never resolved.
linearize vdd dhia1 dhia2 dhia3
let half = 0.5*v(vdd)[0]
let resolve_ns = 1e3
if time[length(time) - 1] gt 2.6e-6
  time_below v(dhia2) half 1.225e-6 1.6e-6 resolve1
  time_below v(dhia3) half 1.725e-6 2.1e-6 resolve2
  time_below v(dhia1) half 2.225e-6 2.6e-6 resolve3
  let resolve_ns = max(resolve1, max(resolve2, resolve3))*1e9
end
echo "resolve_ns = $&resolve_ns"
.endc
.end
