tie_spacing: the spacing d* at 10 uA below which two columns both pass dhi

* Columns 1 and 3 hold 10 uA and 10 uA + spacing, 0 and 2 hold 9.0 and 8.0 uA.
* Order a puts the larger on column 3, order b on column 1, each with its own
* columns, core, decide and output-mirror load. The memories sample from 0.1
* to 0.6 us, the input opens at 0.725 us, and the decisions are read 375 ns
* later, at 1.1 us, where the sequencer's first ckn rise registers them.
.param spacing = 0.2

vdd vdd 0 {vdd}
iref 0 ibias 5u
xbias ibias vbn vcn vcp vcas vof vdd 0 bias

* PHASES
vsmp smp_in 0 pwl(0 0 100n 0 101n {vdd} 600n {vdd} 601n 0)
vsmpd smpd_in 0 pwl(0 0 100n 0 101n {vdd} 725n {vdd} 726n 0)
xbsmp smp_in 0 0 vdd vdd smp sky130_fd_sc_hd__buf_2
xbsmpd smpd_in 0 0 vdd vdd smpd sky130_fd_sc_hd__buf_2
xrow vdd 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
xexoff 0 0 0 vdd vdd exoff sky130_fd_sc_hd__buf_2

* ORDER A
ipa0 pda0 0 9u
ipa1 pda1 0 10u
ipa2 pda2 0 8u
ipa3 pda3 0 {(10 + spacing)*1e-6}
xcola0 cola0 pda0 sel vcas vof vdd vdd 0 column
xcola1 cola1 pda1 sel vcas vof vdd vdd 0 column
xcola2 cola2 pda2 sel vcas vof vdd vdd 0 column
xcola3 cola3 pda3 sel vcas vof vdd vdd 0 column
xcorea cola0 cola1 cola2 cola3 iwa iwa_abs iwa_rel wa0 wa1 wa2 wa3 exoff exoff exoff exoff smp smpd vcp vbn vcn vdd 0 rank_core
xdeca wa0 wa1 wa2 wa3 dhia0 dhia1 dhia2 dhia3 dloa0 dloa1 dloa2 dloa3 vbn vdd 0 decide
xouta iwa iwa_abs iwa_rel 0 0 0 0 oa0 oa1 oa2 oa3 aa0 ra0 ra1 0 vbn vcp vdd 0 outmirror

* ORDER B
ipb0 pdb0 0 9u
ipb1 pdb1 0 {(10 + spacing)*1e-6}
ipb2 pdb2 0 8u
ipb3 pdb3 0 10u
xcolb0 colb0 pdb0 sel vcas vof vdd vdd 0 column
xcolb1 colb1 pdb1 sel vcas vof vdd vdd 0 column
xcolb2 colb2 pdb2 sel vcas vof vdd vdd 0 column
xcolb3 colb3 pdb3 sel vcas vof vdd vdd 0 column
xcoreb colb0 colb1 colb2 colb3 iwb iwb_abs iwb_rel wb0 wb1 wb2 wb3 exoff exoff exoff exoff smp smpd vcp vbn vcn vdd 0 rank_core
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

.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )
save vdd dhia1 dhia3 dhib1 dhib3

* BISECTION
* A spacing is apart when, in both orders, only the larger column passes dhi.
* The search starts at 0.2 uA, which must be apart, and halves the bracket
* six times, so d* is found within 3 nA. A read that fails stops the search
* with d* at 1e3.
let low = 0
let high = 0.2
let trial = 0.2
let steps_read = 0
let step = 0
while step lt 7
  alterparam spacing = $&trial
  reset
  tran 2n 1.15u
  let reads_ok = 0
  read_at v(dhia1) 1.1u a_small reads_ok
  read_at v(dhia3) 1.1u a_large reads_ok
  read_at v(dhib3) 1.1u b_small reads_ok
  read_at v(dhib1) 1.1u b_large reads_ok
  let half = 0.5*v(vdd)[0]
  let read = reads_ok eq 4
  let apart = (a_small lt half)*(a_large gt half)*(b_small lt half)*(b_large gt half)
  echo "spacing $&trial uA: order a $&a_small $&a_large, order b $&b_small $&b_large, apart $&apart"
  set run = $curplot
  setplot const
  let steps_read = steps_read + {$run}.read
  let apart_now = {$run}.apart
  search_step apart_now low high trial
  let step = step + 1
end

let spacing_found = 1e3
if low lt high
  let spacing_found = high
end
figure_if_read steps_read 7 spacing_found 1e3 dstar_ua
echo "steps_read = $&steps_read"
echo "dstar_ua = $&dstar_ua"
.endc
.end
