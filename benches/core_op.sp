core_op: rank_core alone, successive exclusion and ringing of the winner node

* Inputs 9.0, 9.5, 10.0 and 10.5 uA. Order a holds 10.5 9.0 10.0 9.5 uA on
* columns 0 to 3, order b holds 9.0 10.5 9.5 10.0 uA. Column fixtures feed each
* core; decide and an output mirror are its loads. The memories sample from
* 0.1 to 0.6 us and the input opens at 0.725 us. Decisions are read at the
* sequencer's ckn rises (1.1, 1.6, 2.1 and 2.6 us) and the expected
* winner is excluded 125 ns after each read.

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
vfirst first_in 0 pwl(0 0 1.225u 0 1.226u {vdd})
vsecond second_in 0 pwl(0 0 1.725u 0 1.726u {vdd})
vthird third_in 0 pwl(0 0 2.225u 0 2.226u {vdd})
xbfirst first_in 0 0 vdd vdd first sky130_fd_sc_hd__buf_2
xbsecond second_in 0 0 vdd vdd second sky130_fd_sc_hd__buf_2
xbthird third_in 0 0 vdd vdd third sky130_fd_sc_hd__buf_2

* ORDER A
* winners 0, 2, 3, 1
ipa0 pda0 0 10.5u
ipa1 pda1 0 9.0u
ipa2 pda2 0 10.0u
ipa3 pda3 0 9.5u
xcola0 cola0 pda0 sel vcas vof vdd vdd 0 column
xcola1 cola1 pda1 sel vcas vof vdd vdd 0 column
xcola2 cola2 pda2 sel vcas vof vdd vdd 0 column
xcola3 cola3 pda3 sel vcas vof vdd vdd 0 column
xcorea cola0 cola1 cola2 cola3 iwa iwa_abs iwa_rel wa0 wa1 wa2 wa3 first 0 second third smp smpd vcp vbn vcn vdd 0 rank_core
xdeca wa0 wa1 wa2 wa3 dhia0 dhia1 dhia2 dhia3 dloa0 dloa1 dloa2 dloa3 vbn vdd 0 decide
xouta iwa iwa_abs iwa_rel 0 0 0 0 oa0 oa1 oa2 oa3 aa0 ra0 ra1 0 vbn vcp vdd 0 outmirror

* ORDER B
* winners 1, 3, 2, 0
ipb0 pdb0 0 9.0u
ipb1 pdb1 0 10.5u
ipb2 pdb2 0 9.5u
ipb3 pdb3 0 10.0u
xcolb0 colb0 pdb0 sel vcas vof vdd vdd 0 column
xcolb1 colb1 pdb1 sel vcas vof vdd vdd 0 column
xcolb2 colb2 pdb2 sel vcas vof vdd vdd 0 column
xcolb3 colb3 pdb3 sel vcas vof vdd vdd 0 column
xcoreb colb0 colb1 colb2 colb3 iwb iwb_abs iwb_rel wb0 wb1 wb2 wb3 0 first third second smp smpd vcp vbn vcn vdd 0 rank_core
xdecb wb0 wb1 wb2 wb3 dhib0 dhib1 dhib2 dhib3 dlob0 dlob1 dlob2 dlob3 vbn vdd 0 decide
xoutb iwb iwb_abs iwb_rel 0 0 0 0 ob0 ob1 ob2 ob3 ab0 rb0 rb1 0 vbn vcp vdd 0 outmirror

* OUTPUT-MIRROR LOADS
vhalf half 0 {vdd/2}
xloa0 oa0 half 0 readout
xloa1 oa1 half 0 readout
xloa2 oa2 half 0 readout
xloa3 oa3 half 0 readout
xlaa aa0 half 0 readout
xlar0 ra0 half 0 readout
xlar1 ra1 half 0 readout
xlob0 ob0 half 0 readout
xlob1 ob1 half 0 readout
xlob2 ob2 half 0 readout
xlob3 ob3 half 0 readout
xlba ab0 half 0 readout
xlbr0 rb0 half 0 readout
xlbr1 rb1 half 0 readout

.include fixtures/column.sp
.include fixtures/readout.sp
.include ../cells/pixel.spice
.include ../cells/bias.spice
.include ../cells/decide.spice
.include ../cells/outmirror.spice

.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )
save vdd dhia0 dhia1 dhia2 dhia3 dhib0 dhib1 dhib2 dhib3 xcorea.in1 xcorea.in2 xcorea.in3
tran 1n 2.65u

* DECISIONS
* Each read is a row of four dhi levels; the expected pattern has one high.
let half = 0.5*v(vdd)[0]
let wrong = 0
let reads_ok = 0
let reads = vector(4)
compose reads values 1.1u 1.6u 2.1u 2.6u
let expect_a = vector(16)
compose expect_a values 1 0 0 0  0 0 1 0  0 0 0 1  0 1 0 0
let expect_b = vector(16)
compose expect_b values 0 1 0 0  0 0 0 1  0 0 1 0  1 0 0 0
let step = 0
while step lt 4
  let t = reads[step]
  read_at v(dhia0) t l0 reads_ok
  read_at v(dhia1) t l1 reads_ok
  read_at v(dhia2) t l2 reads_ok
  read_at v(dhia3) t l3 reads_ok
  read_at v(dhib0) t l4 reads_ok
  read_at v(dhib1) t l5 reads_ok
  read_at v(dhib2) t l6 reads_ok
  read_at v(dhib3) t l7 reads_ok
  compose level values $&l0 $&l1 $&l2 $&l3 $&l4 $&l5 $&l6 $&l7
  let column = 0
  while column lt 4
    let wrong = wrong + ((level[column] gt half) ne expect_a[4*step + column])
    let wrong = wrong + ((level[column + 4] gt half) ne expect_b[4*step + column])
    let column = column + 1
  end
  echo "step $&step dhi a b $&level"
  let step = step + 1
end
verdict reads_ok 32 wrong ranked
echo "reads_ok = $&reads_ok"
echo "ranked = $&ranked"

* RINGING AFTER EACH EXCLUSION
* New winner of order a after each exclusion: column 2, then 3, then 1. The
* overshoot is taken over the value at the next read, and the settling time
* is the last time the node is more than 10 mV from that value.
linearize vdd xcorea.in1 xcorea.in2 xcorea.in3
let overshoot_mv = 1e3
let settle_ns = 1e3
if time[length(time) - 1] gt 2.6e-6
  settling v(xcorea.in2) 1.225e-6 1.6e-6 0.01 over2 late2
  settling v(xcorea.in3) 1.725e-6 2.1e-6 0.01 over3 late3
  settling v(xcorea.in1) 2.225e-6 2.6e-6 0.01 over1 late1
  let overshoot_mv = 1e3*max(over2, max(over3, over1))
  let settle_ns = 1e9*max(late2, max(late3, late1))
end
echo "overshoot_mv = $&overshoot_mv"
echo "settle_ns = $&settle_ns"
.endc
.end
