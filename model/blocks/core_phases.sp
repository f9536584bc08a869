* PHASES AND EXCLUSIONS OF THE CORE BLOCK RUNS
* The memories sample from 0.1 to 0.6 us and the input opens at 0.725 us;
* winners are excluded at 1.225, 1.725, 2.225 and 4.225 us, as the sequencer
* does at the fall of ckn.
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
vhalf half 0 {vdd/2}
