model block run: column memories and WTA, three column sets

* Three sets of columns, each with its own core, decide and output-mirror
* load. The memories sample from 0.1 to 0.6 us and the input opens at
* 0.725 us; winners are excluded at 1.225, 1.725, 2.225 and 4.225 us, as the
* sequencer does at the fall of ckn.
*   set a: 2 8 14 20 uA, excluded 3 2 1 0
*   set b: 20 14 8 2 uA, excluded 0 1 2 3
*   set c: 10.1 10.0 5 2 uA, column 0 excluded at 1.225 us
* The winner current is read through vi*, each follower current through vs*.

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
vx1 x1_in 0 pwl(0 0 1.225u 0 1.226u {vdd})
vx2 x2_in 0 pwl(0 0 1.725u 0 1.726u {vdd})
vx3 x3_in 0 pwl(0 0 2.225u 0 2.226u {vdd})
vx4 x4_in 0 pwl(0 0 4.225u 0 4.226u {vdd})
xbx1 x1_in 0 0 vdd vdd x1 sky130_fd_sc_hd__buf_2
xbx2 x2_in 0 0 vdd vdd x2 sky130_fd_sc_hd__buf_2
xbx3 x3_in 0 0 vdd vdd x3 sky130_fd_sc_hd__buf_2
xbx4 x4_in 0 0 vdd vdd x4 sky130_fd_sc_hd__buf_2

* SET A
ipa0 pda0 0 2u
ipa1 pda1 0 8u
ipa2 pda2 0 14u
ipa3 pda3 0 20u
xcola0 cola0 pda0 sel vcas vof vdd vdd 0 column
xcola1 cola1 pda1 sel vcas vof vdd vdd 0 column
xcola2 cola2 pda2 sel vcas vof vdd vdd 0 column
xcola3 cola3 pda3 sel vcas vof vdd vdd 0 column
xcorea cola0 cola1 cola2 cola3 iwa wa0 wa1 wa2 wa3 x4 x3 x2 x1 smp smpd vcp vbn vcn vdd 0 rank_core
vsa0 wa0 sa0 0
vsa1 wa1 sa1 0
vsa2 wa2 sa2 0
vsa3 wa3 sa3 0
xdeca sa0 sa1 sa2 sa3 dhia0 dhia1 dhia2 dhia3 dloa0 dloa1 dloa2 dloa3 vbn vdd 0 decide
via iwa iwma 0
xouta iwma 0 0 0 0 oa0 oa1 oa2 oa3 aa0 ra0 ra1 0 vbn vdd 0 outmirror

* SET B
ipb0 pdb0 0 20u
ipb1 pdb1 0 14u
ipb2 pdb2 0 8u
ipb3 pdb3 0 2u
xcolb0 colb0 pdb0 sel vcas vof vdd vdd 0 column
xcolb1 colb1 pdb1 sel vcas vof vdd vdd 0 column
xcolb2 colb2 pdb2 sel vcas vof vdd vdd 0 column
xcolb3 colb3 pdb3 sel vcas vof vdd vdd 0 column
xcoreb colb0 colb1 colb2 colb3 iwb wb0 wb1 wb2 wb3 x1 x2 x3 x4 smp smpd vcp vbn vcn vdd 0 rank_core
vsb0 wb0 sb0 0
vsb1 wb1 sb1 0
vsb2 wb2 sb2 0
vsb3 wb3 sb3 0
xdecb sb0 sb1 sb2 sb3 dhib0 dhib1 dhib2 dhib3 dlob0 dlob1 dlob2 dlob3 vbn vdd 0 decide
vib iwb iwmb 0
xoutb iwmb 0 0 0 0 ob0 ob1 ob2 ob3 ab0 rb0 rb1 0 vbn vdd 0 outmirror

* SET C
ipc0 pdc0 0 10.1u
ipc1 pdc1 0 10.0u
ipc2 pdc2 0 5u
ipc3 pdc3 0 2u
xcolc0 colc0 pdc0 sel vcas vof vdd vdd 0 column
xcolc1 colc1 pdc1 sel vcas vof vdd vdd 0 column
xcolc2 colc2 pdc2 sel vcas vof vdd vdd 0 column
xcolc3 colc3 pdc3 sel vcas vof vdd vdd 0 column
xcorec colc0 colc1 colc2 colc3 iwc wc0 wc1 wc2 wc3 x1 0 0 0 smp smpd vcp vbn vcn vdd 0 rank_core
vsc0 wc0 sc0 0
vsc1 wc1 sc1 0
vsc2 wc2 sc2 0
vsc3 wc3 sc3 0
xdecc sc0 sc1 sc2 sc3 dhic0 dhic1 dhic2 dhic3 dloc0 dloc1 dloc2 dloc3 vbn vdd 0 decide
vic iwc iwmc 0
xoutc iwmc 0 0 0 0 oc0 oc1 oc2 oc3 ac0 rc0 rc1 0 vbn vdd 0 outmirror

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
xloc0 oc0 half 0 readout
xloc1 oc1 half 0 readout
xloc2 oc2 half 0 readout
xloc3 oc3 half 0 readout
xlca ac0 half 0 readout
xlcr0 rc0 half 0 readout
xlcr1 rc1 half 0 readout

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 4.65u
wrdata core.txt i(via) i(vib) i(vic) i(vsc0) i(vsc1) i(vsc2) i(vsc3) v(cola0) v(cola3) v(colb0) v(colb3)
.endc
.end
