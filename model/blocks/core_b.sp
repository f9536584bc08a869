model block run: column memories and WTA, set b

* Columns at 20 14 8 2 uA, excluded 0 1 2 3, with their own core, decide and
* output-mirror load. The winner current is read through vib, each follower
* current through vsb*.

.include core_phases.sp

* COLUMNS AND CORE
ipb0 pdb0 0 20u
ipb1 pdb1 0 14u
ipb2 pdb2 0 8u
ipb3 pdb3 0 2u
xcolb0 colb0 pdb0 sel vcas vof vdd vdd 0 column
xcolb1 colb1 pdb1 sel vcas vof vdd vdd 0 column
xcolb2 colb2 pdb2 sel vcas vof vdd vdd 0 column
xcolb3 colb3 pdb3 sel vcas vof vdd vdd 0 column
xcoreb colb0 colb1 colb2 colb3 iwb iwb_abs iwb_rel wb0 wb1 wb2 wb3 x1 x2 x3 x4 smp smpd vcp vbn vcn vdd 0 rank_core
vsb0 wb0 sb0 0
vsb1 wb1 sb1 0
vsb2 wb2 sb2 0
vsb3 wb3 sb3 0
xdecb sb0 sb1 sb2 sb3 dhib0 dhib1 dhib2 dhib3 dlob0 dlob1 dlob2 dlob3 vbn vdd 0 decide
vib iwb iwmb 0
xoutb iwmb iwb_abs iwb_rel 0 0 0 0 ob0 ob1 ob2 ob3 ab0 rb0 rb1 0 vbn vcp vdd 0 outmirror

* OUTPUT-MIRROR LOADS
xlob0 ob0 half 0 readout
xlob1 ob1 half 0 readout
xlob2 ob2 half 0 readout
xlob3 ob3 half 0 readout
xlba ab0 half 0 readout
xlbr0 rb0 half 0 readout
xlbr1 rb1 half 0 readout

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 5.65u
wrdata core_b.txt i(vib) v(colb0) v(colb3)
.endc
.end
