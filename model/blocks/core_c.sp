model block run: column memories and WTA, set c

* Columns at 10.1 10.0 5 2 uA, column 0 excluded at 1.225 us, with their own
* core, decide and output-mirror load, run to 1.7 us. The winner current is
* read through vic, each follower current through vsc*.

.include core_phases.sp

* COLUMNS AND CORE
ipc0 pdc0 0 10.1u
ipc1 pdc1 0 10.0u
ipc2 pdc2 0 5u
ipc3 pdc3 0 2u
xcolc0 colc0 pdc0 sel vcas vof vdd vdd 0 column
xcolc1 colc1 pdc1 sel vcas vof vdd vdd 0 column
xcolc2 colc2 pdc2 sel vcas vof vdd vdd 0 column
xcolc3 colc3 pdc3 sel vcas vof vdd vdd 0 column
xcorec colc0 colc1 colc2 colc3 iwc iwc_abs iwc_rel wc0 wc1 wc2 wc3 x1 0 0 0 smp smpd vcp vbn vcn vdd 0 rank_core
vsc0 wc0 sc0 0
vsc1 wc1 sc1 0
vsc2 wc2 sc2 0
vsc3 wc3 sc3 0
xdecc sc0 sc1 sc2 sc3 dhic0 dhic1 dhic2 dhic3 dloc0 dloc1 dloc2 dloc3 vbn vdd 0 decide
vic iwc iwmc 0
xoutc iwmc iwc_abs iwc_rel 0 0 0 0 oc0 oc1 oc2 oc3 ac0 rc0 rc1 0 vbn vcp vdd 0 outmirror

* OUTPUT-MIRROR LOADS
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
tran 2n 1.7u
wrdata core_c.txt i(vic) i(vsc0) i(vsc1) i(vsc2) i(vsc3)
.endc
.end
