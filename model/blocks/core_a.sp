model block run: column memories and WTA, set a

* Columns at 2 8 14 20 uA, excluded 3 2 1 0, with their own core, decide and
* output-mirror load. The winner current is read through via, each follower
* current through vsa*.

.include core_phases.sp

* COLUMNS AND CORE
ipa0 pda0 0 2u
ipa1 pda1 0 8u
ipa2 pda2 0 14u
ipa3 pda3 0 20u
xcola0 cola0 pda0 sel vcas vof vdd vdd 0 column
xcola1 cola1 pda1 sel vcas vof vdd vdd 0 column
xcola2 cola2 pda2 sel vcas vof vdd vdd 0 column
xcola3 cola3 pda3 sel vcas vof vdd vdd 0 column
xcorea cola0 cola1 cola2 cola3 iwa iwa_abs iwa_rel wa0 wa1 wa2 wa3 x4 x3 x2 x1 smp smpd vcp vbn vcn vdd 0 rank_core
vsa0 wa0 sa0 0
vsa1 wa1 sa1 0
vsa2 wa2 sa2 0
vsa3 wa3 sa3 0
xdeca sa0 sa1 sa2 sa3 dhia0 dhia1 dhia2 dhia3 dloa0 dloa1 dloa2 dloa3 vbn vdd 0 decide
via iwa iwma 0
xouta iwma iwa_abs iwa_rel 0 0 0 0 oa0 oa1 oa2 oa3 aa0 ra0 ra1 0 vbn vcp vdd 0 outmirror

* OUTPUT-MIRROR LOADS
xloa0 oa0 half 0 readout
xloa1 oa1 half 0 readout
xloa2 oa2 half 0 readout
xloa3 oa3 half 0 readout
xlaa aa0 half 0 readout
xlar0 ra0 half 0 readout
xlar1 ra1 half 0 readout

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 5.65u
wrdata core_a.txt i(via) v(cola0) v(cola3)
.endc
.end
