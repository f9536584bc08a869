outmirror stage error at 2 and 20 uA

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 5u
xbias ibias vbn vcn vcp vcas vof vdd vss bias

* WINNER CURRENT
* Three frames of four ranks, levels 2 20 2 20, then 20 2 20 2, then 2 20 2 20.
* Each new winner ramps in over 200 ns from the fall of ckn, as the WTA
* re-resolves, so a rank's sample settles in what is left of its 250 ns.
iin vdd in pwl(0 2u 1125n 2u 1325n 20u 1625n 20u 1825n 2u 2125n 2u 2325n 20u
+ 3875n 20u 4075n 2u 4375n 2u 4575n 20u 4875n 20u 5075n 2u
+ 6625n 2u 6825n 20u 7125n 20u 7325n 2u 7625n 2u 7825n 20u)
xwin in copyw copya copyr vcn vdd vss winner_copies
vcw iwout copyw 0
vca iwa copya 0
vcr iwr copyr 0

* PHASES
* Frames of 2.75 us: three reset cycles, then ck[k] high for 250 ns from
* 750 + 500k ns. r1en rises at the end of rank 1 and falls at the next frame.
vc0 c0 0 pulse(0 {vdd} 750n 1n 1n 250n 2750n)
vc1 c1 0 pulse(0 {vdd} 1250n 1n 1n 250n 2750n)
vc2 c2 0 pulse(0 {vdd} 1750n 1n 1n 250n 2750n)
vc3 c3 0 pulse(0 {vdd} 2250n 1n 1n 250n 2750n)
vr1 cr 0 pulse(0 {vdd} 1750n 1n 1n 998n 2750n)
xi0a c0 vss vss vdd vdd c0b sky130_fd_sc_hd__inv_2
xi0b c0b vss vss vdd vdd ck0 sky130_fd_sc_hd__inv_2
xi1a c1 vss vss vdd vdd c1b sky130_fd_sc_hd__inv_2
xi1b c1b vss vss vdd vdd ck1 sky130_fd_sc_hd__inv_2
xi2a c2 vss vss vdd vdd c2b sky130_fd_sc_hd__inv_2
xi2b c2b vss vss vdd vdd ck2 sky130_fd_sc_hd__inv_2
xi3a c3 vss vss vdd vdd c3b sky130_fd_sc_hd__inv_2
xi3b c3b vss vss vdd vdd ck3 sky130_fd_sc_hd__inv_2
xira cr vss vss vdd vdd crb sky130_fd_sc_hd__inv_2
xirb crb vss vss vdd vdd r1en sky130_fd_sc_hd__inv_2

* DEVICE UNDER TEST
vsupply vdd vddo 0
xo iwout iwa iwr ck0 ck1 ck2 ck3 iout0 iout1 iout2 iout3 ia0 ir0 ir1 r1en vbn vcp vddo vss outmirror

* READOUT LOADS
vhalf half 0 {vdd/2}
vm0 iout0 o0 0
vm1 iout1 o1 0
vm2 iout2 o2 0
vm3 iout3 o3 0
xl0 o0 half vss readout
xl1 o1 half vss readout
xl2 o2 half vss readout
xl3 o3 half vss readout

* REJECTION PAIR
* The flag copies drive the pair's own input nodes, thresholds 5 and 2 uA.
vma ia0 a0 0
vmr0 ir0 r0 0
vmr1 ir1 r1 0
iit0 it0 vss 5u
iit1 it1 vss 2u
xrej a0 r0 r1 it0 it1 vt0 vt1 vbn vcp vdd vss reject

* GATE SWITCH COPY
* Same halves and wells as the gate switch, 10 mV across it, ramped over the
* supply during the transient.
vlev lev 0 pwl(0 0.3 8250n {vdd})
vdrop hi lev 10m
xsn hi vdd lev vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsp hi vss lev vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26

.include fixtures/readout.sp
.include fixtures/winner_copies.sp

.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )
save v(lev) v(xo.xo0.g) i(vcw) i(vca) i(vcr) i(vm0) i(vm1) i(vm2) i(vm3) i(vma) i(vmr0) i(vmr1) i(vsupply) v(iwout) v(iwa) v(iwr) v(iout0) v(a0) v(r0) v(r1)
save @m.xsn.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xsn.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xsp.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xsp.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xo.xo0.xgn.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xo.xo0.xgn.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xo.xo0.xgp.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xo.xo0.xgp.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xo.xo0.xmn.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xo.xo0.xmn.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xo.xo0.xmp.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xo.xo0.xmp.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xo.xo0.xin.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xo.xo0.xin.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xo.xo0.xip.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xo.xo0.xip.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xo.xo0.xkn.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xo.xo0.xkn.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xo.xo0.xkp.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xo.xo0.xkp.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xo.xo0.xon.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xo.xo0.xon.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xo.xo0.xop.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xo.xo0.xop.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xo.xr0.xon.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xo.xr0.xon.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xo.xr0.xop.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xo.xr0.xop.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xo.xr1onn.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xo.xr1onn.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xo.xr1onp.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xo.xr1onp.msky130_fd_pr__pfet_01v8_lvt[vth]
tran 1n 8250n

* HELD OUTPUTS
* End of the second frame (levels 20 2 20 2) and of the third (2 20 2 20).
let reads_ok = 0
read_at i(vm0) 5450n o0_f2 reads_ok
read_at i(vm1) 5450n o1_f2 reads_ok
read_at i(vm2) 5450n o2_f2 reads_ok
read_at i(vm3) 5450n o3_f2 reads_ok
read_at i(vma) 5450n a0_f2 reads_ok
read_at i(vmr0) 5450n r0_f2 reads_ok
read_at i(vmr1) 5450n r1_f2 reads_ok
read_at i(vm0) 8200n o0_f3 reads_ok
read_at i(vm1) 8200n o1_f3 reads_ok
read_at i(vm2) 8200n o2_f3 reads_ok
read_at i(vm3) 8200n o3_f3 reads_ok
read_at i(vma) 8200n a0_f3 reads_ok
read_at i(vmr0) 8200n r0_f3 reads_ok
read_at i(vmr1) 8200n r1_f3 reads_ok

* SAMPLED COPIES
* Each copy current at the end of its memory's sample, 5 ns before ck[k] falls.
let copies_ok = 0
read_at i(vcw) 3745n iout0_copy_f2 copies_ok
read_at i(vcw) 6495n iout0_copy_f3 copies_ok
read_at i(vcw) 4245n iout1_copy_f2 copies_ok
read_at i(vcw) 6995n iout1_copy_f3 copies_ok
read_at i(vcw) 4745n iout2_copy_f2 copies_ok
read_at i(vcw) 7495n iout2_copy_f3 copies_ok
read_at i(vcw) 5245n iout3_copy_f2 copies_ok
read_at i(vcw) 7995n iout3_copy_f3 copies_ok
read_at i(vca) 3745n ia0_copy_f2 copies_ok
read_at i(vca) 6495n ia0_copy_f3 copies_ok
read_at i(vcr) 3745n ir0_copy_f2 copies_ok
read_at i(vcr) 6495n ir0_copy_f3 copies_ok
read_at i(vcr) 4245n ir1_copy_f2 copies_ok
read_at i(vcr) 6995n ir1_copy_f3 copies_ok

* ERRORS
* Own error against the sampled copy, path error against the winner current.
let iout0_20u_ua = (o0_f2 - iout0_copy_f2)*1e6
let iout0_20u_path_ua = (o0_f2 - 20e-6)*1e6
let iout0_2u_ua = (o0_f3 - iout0_copy_f3)*1e6
let iout0_2u_path_ua = (o0_f3 - 2e-6)*1e6
let iout1_2u_ua = (o1_f2 - iout1_copy_f2)*1e6
let iout1_2u_path_ua = (o1_f2 - 2e-6)*1e6
let iout1_20u_ua = (o1_f3 - iout1_copy_f3)*1e6
let iout1_20u_path_ua = (o1_f3 - 20e-6)*1e6
let iout2_20u_ua = (o2_f2 - iout2_copy_f2)*1e6
let iout2_20u_path_ua = (o2_f2 - 20e-6)*1e6
let iout2_2u_ua = (o2_f3 - iout2_copy_f3)*1e6
let iout2_2u_path_ua = (o2_f3 - 2e-6)*1e6
let iout3_2u_ua = (o3_f2 - iout3_copy_f2)*1e6
let iout3_2u_path_ua = (o3_f2 - 2e-6)*1e6
let iout3_20u_ua = (o3_f3 - iout3_copy_f3)*1e6
let iout3_20u_path_ua = (o3_f3 - 20e-6)*1e6
let ia0_20u_ua = (a0_f2 - ia0_copy_f2)*1e6
let ia0_20u_path_ua = (a0_f2 - 20e-6)*1e6
let ia0_2u_ua = (a0_f3 - ia0_copy_f3)*1e6
let ia0_2u_path_ua = (a0_f3 - 2e-6)*1e6
let ir0_20u_ua = (r0_f2 - ir0_copy_f2)*1e6
let ir0_20u_path_ua = (r0_f2 - 20e-6)*1e6
let ir0_2u_ua = (r0_f3 - ir0_copy_f3)*1e6
let ir0_2u_path_ua = (r0_f3 - 2e-6)*1e6
let ir1_2u_ua = (r1_f2 - ir1_copy_f2)*1e6
let ir1_2u_path_ua = (r1_f2 - 2e-6)*1e6
let ir1_20u_ua = (r1_f3 - ir1_copy_f3)*1e6
let ir1_20u_path_ua = (r1_f3 - 20e-6)*1e6
let worst_2u = 0
let worst_2u = max(worst_2u, abs(iout0_2u_ua))
let worst_2u = max(worst_2u, abs(iout1_2u_ua))
let worst_2u = max(worst_2u, abs(iout2_2u_ua))
let worst_2u = max(worst_2u, abs(iout3_2u_ua))
let worst_2u = max(worst_2u, abs(ia0_2u_ua))
let worst_2u = max(worst_2u, abs(ir0_2u_ua))
let worst_2u = max(worst_2u, abs(ir1_2u_ua))
let worst_20u = 0
let worst_20u = max(worst_20u, abs(iout0_20u_ua))
let worst_20u = max(worst_20u, abs(iout1_20u_ua))
let worst_20u = max(worst_20u, abs(iout2_20u_ua))
let worst_20u = max(worst_20u, abs(iout3_20u_ua))
let worst_20u = max(worst_20u, abs(ia0_20u_ua))
let worst_20u = max(worst_20u, abs(ir0_20u_ua))
let worst_20u = max(worst_20u, abs(ir1_20u_ua))
let worst_path_2u = 0
let worst_path_2u = max(worst_path_2u, abs(iout0_2u_path_ua))
let worst_path_2u = max(worst_path_2u, abs(iout1_2u_path_ua))
let worst_path_2u = max(worst_path_2u, abs(iout2_2u_path_ua))
let worst_path_2u = max(worst_path_2u, abs(iout3_2u_path_ua))
let worst_path_2u = max(worst_path_2u, abs(ia0_2u_path_ua))
let worst_path_2u = max(worst_path_2u, abs(ir0_2u_path_ua))
let worst_path_2u = max(worst_path_2u, abs(ir1_2u_path_ua))
let worst_path_20u = 0
let worst_path_20u = max(worst_path_20u, abs(iout0_20u_path_ua))
let worst_path_20u = max(worst_path_20u, abs(iout1_20u_path_ua))
let worst_path_20u = max(worst_path_20u, abs(iout2_20u_path_ua))
let worst_path_20u = max(worst_path_20u, abs(iout3_20u_path_ua))
let worst_path_20u = max(worst_path_20u, abs(ia0_20u_path_ua))
let worst_path_20u = max(worst_path_20u, abs(ir0_20u_path_ua))
let worst_path_20u = max(worst_path_20u, abs(ir1_20u_path_ua))
let worst = max(worst_2u, worst_20u)
let worst_path = max(worst_path_2u, worst_path_20u)
echo "iout0_2u_ua = $&iout0_2u_ua"
echo "iout1_2u_ua = $&iout1_2u_ua"
echo "iout2_2u_ua = $&iout2_2u_ua"
echo "iout3_2u_ua = $&iout3_2u_ua"
echo "ia0_2u_ua = $&ia0_2u_ua"
echo "ir0_2u_ua = $&ir0_2u_ua"
echo "ir1_2u_ua = $&ir1_2u_ua"
echo "iout0_20u_ua = $&iout0_20u_ua"
echo "iout1_20u_ua = $&iout1_20u_ua"
echo "iout2_20u_ua = $&iout2_20u_ua"
echo "iout3_20u_ua = $&iout3_20u_ua"
echo "ia0_20u_ua = $&ia0_20u_ua"
echo "ir0_20u_ua = $&ir0_20u_ua"
echo "ir1_20u_ua = $&ir1_20u_ua"
echo "iout0_2u_path_ua = $&iout0_2u_path_ua"
echo "iout1_2u_path_ua = $&iout1_2u_path_ua"
echo "iout2_2u_path_ua = $&iout2_2u_path_ua"
echo "iout3_2u_path_ua = $&iout3_2u_path_ua"
echo "ia0_2u_path_ua = $&ia0_2u_path_ua"
echo "ir0_2u_path_ua = $&ir0_2u_path_ua"
echo "ir1_2u_path_ua = $&ir1_2u_path_ua"
echo "iout0_20u_path_ua = $&iout0_20u_path_ua"
echo "iout1_20u_path_ua = $&iout1_20u_path_ua"
echo "iout2_20u_path_ua = $&iout2_20u_path_ua"
echo "iout3_20u_path_ua = $&iout3_20u_path_ua"
echo "ia0_20u_path_ua = $&ia0_20u_path_ua"
echo "ir0_20u_path_ua = $&ir0_20u_path_ua"
echo "ir1_20u_path_ua = $&ir1_20u_path_ua"
let reads = reads_ok + copies_ok
figure_if_read reads 28 worst_2u 1e3 error_2u_ua
echo "error_2u_ua = $&error_2u_ua"
figure_if_read reads 28 worst_20u 1e3 error_20u_ua
echo "error_20u_ua = $&error_20u_ua"
figure_if_read reads 28 worst 1e3 error_ua
echo "error_ua = $&error_ua"
figure_if_read reads 28 worst_path 1e3 path_error_ua
echo "path_error_ua = $&path_error_ua"

* COPY NODE LEVELS
* Sampling levels late in ranks 0 (2 uA) and 1 (20 uA) of the third frame,
* and the parked levels at the end of the frame.
let node_reads = 0
read_at v(iwout) 6490n iwout_sample_2u_v node_reads
echo "iwout_sample_2u_v = $&iwout_sample_2u_v"
read_at v(iwout) 6990n iwout_sample_v node_reads
read_at v(iwout) 8200n iwout_park_v node_reads
read_at v(iwr) 6990n iwr_sample_v node_reads
read_at v(iwa) 8200n iwa_park_v node_reads
echo "iwout_sample_20u_v = $&iwout_sample_v"
echo "iwout_park_v = $&iwout_park_v"
echo "iwr_sample_v = $&iwr_sample_v"
echo "iwa_park_v = $&iwa_park_v"

* SWITCH OVERDRIVE
* The larger of the two halves' overdrives of each switch of rank 0's pin
* memory and of the ir1 steering, while on, at 2 and 20 uA.
let od_reads = 0
let lowest_overdrive = 1e3

let gate_n_vgs = @m.xo.xo0.xgn.msky130_fd_pr__nfet_01v8_lvt[vgs]
let gate_n_vth = @m.xo.xo0.xgn.msky130_fd_pr__nfet_01v8_lvt[vth]
let gate_p_vgs = @m.xo.xo0.xgp.msky130_fd_pr__pfet_01v8_lvt[vgs]
let gate_p_vth = @m.xo.xo0.xgp.msky130_fd_pr__pfet_01v8_lvt[vth]
let gate_overdrive_v = 1e3
read_at gate_n_vgs 3745n ngs od_reads
read_at gate_n_vth 3745n nth od_reads
read_at gate_p_vgs 3745n pgs od_reads
read_at gate_p_vth 3745n pth od_reads
let gate_overdrive_v = min(gate_overdrive_v, max(abs(ngs) - abs(nth), abs(pgs) - abs(pth)))
read_at gate_n_vgs 6495n ngs od_reads
read_at gate_n_vth 6495n nth od_reads
read_at gate_p_vgs 6495n pgs od_reads
read_at gate_p_vth 6495n pth od_reads
let gate_overdrive_v = min(gate_overdrive_v, max(abs(ngs) - abs(nth), abs(pgs) - abs(pth)))
echo "gate_overdrive_v = $&gate_overdrive_v"
let lowest_overdrive = min(lowest_overdrive, gate_overdrive_v)

let inner_n_vgs = @m.xo.xo0.xmn.msky130_fd_pr__nfet_01v8_lvt[vgs]
let inner_n_vth = @m.xo.xo0.xmn.msky130_fd_pr__nfet_01v8_lvt[vth]
let inner_p_vgs = @m.xo.xo0.xmp.msky130_fd_pr__pfet_01v8_lvt[vgs]
let inner_p_vth = @m.xo.xo0.xmp.msky130_fd_pr__pfet_01v8_lvt[vth]
let inner_overdrive_v = 1e3
read_at inner_n_vgs 3745n ngs od_reads
read_at inner_n_vth 3745n nth od_reads
read_at inner_p_vgs 3745n pgs od_reads
read_at inner_p_vth 3745n pth od_reads
let inner_overdrive_v = min(inner_overdrive_v, max(abs(ngs) - abs(nth), abs(pgs) - abs(pth)))
read_at inner_n_vgs 6495n ngs od_reads
read_at inner_n_vth 6495n nth od_reads
read_at inner_p_vgs 6495n pgs od_reads
read_at inner_p_vth 6495n pth od_reads
let inner_overdrive_v = min(inner_overdrive_v, max(abs(ngs) - abs(nth), abs(pgs) - abs(pth)))
echo "inner_overdrive_v = $&inner_overdrive_v"
let lowest_overdrive = min(lowest_overdrive, inner_overdrive_v)

let input_n_vgs = @m.xo.xo0.xin.msky130_fd_pr__nfet_01v8_lvt[vgs]
let input_n_vth = @m.xo.xo0.xin.msky130_fd_pr__nfet_01v8_lvt[vth]
let input_p_vgs = @m.xo.xo0.xip.msky130_fd_pr__pfet_01v8_lvt[vgs]
let input_p_vth = @m.xo.xo0.xip.msky130_fd_pr__pfet_01v8_lvt[vth]
let input_overdrive_v = 1e3
read_at input_n_vgs 3745n ngs od_reads
read_at input_n_vth 3745n nth od_reads
read_at input_p_vgs 3745n pgs od_reads
read_at input_p_vth 3745n pth od_reads
let input_overdrive_v = min(input_overdrive_v, max(abs(ngs) - abs(nth), abs(pgs) - abs(pth)))
read_at input_n_vgs 6495n ngs od_reads
read_at input_n_vth 6495n nth od_reads
read_at input_p_vgs 6495n pgs od_reads
read_at input_p_vth 6495n pth od_reads
let input_overdrive_v = min(input_overdrive_v, max(abs(ngs) - abs(nth), abs(pgs) - abs(pth)))
echo "input_overdrive_v = $&input_overdrive_v"
let lowest_overdrive = min(lowest_overdrive, input_overdrive_v)

let guard_n_vgs = @m.xo.xo0.xkn.msky130_fd_pr__nfet_01v8_lvt[vgs]
let guard_n_vth = @m.xo.xo0.xkn.msky130_fd_pr__nfet_01v8_lvt[vth]
let guard_p_vgs = @m.xo.xo0.xkp.msky130_fd_pr__pfet_01v8_lvt[vgs]
let guard_p_vth = @m.xo.xo0.xkp.msky130_fd_pr__pfet_01v8_lvt[vth]
let guard_overdrive_v = 1e3
read_at guard_n_vgs 5450n ngs od_reads
read_at guard_n_vth 5450n nth od_reads
read_at guard_p_vgs 5450n pgs od_reads
read_at guard_p_vth 5450n pth od_reads
let guard_overdrive_v = min(guard_overdrive_v, max(abs(ngs) - abs(nth), abs(pgs) - abs(pth)))
read_at guard_n_vgs 8200n ngs od_reads
read_at guard_n_vth 8200n nth od_reads
read_at guard_p_vgs 8200n pgs od_reads
read_at guard_p_vth 8200n pth od_reads
let guard_overdrive_v = min(guard_overdrive_v, max(abs(ngs) - abs(nth), abs(pgs) - abs(pth)))
echo "guard_overdrive_v = $&guard_overdrive_v"
let lowest_overdrive = min(lowest_overdrive, guard_overdrive_v)

let output_n_vgs = @m.xo.xo0.xon.msky130_fd_pr__nfet_01v8_lvt[vgs]
let output_n_vth = @m.xo.xo0.xon.msky130_fd_pr__nfet_01v8_lvt[vth]
let output_p_vgs = @m.xo.xo0.xop.msky130_fd_pr__pfet_01v8_lvt[vgs]
let output_p_vth = @m.xo.xo0.xop.msky130_fd_pr__pfet_01v8_lvt[vth]
let output_overdrive_v = 1e3
read_at output_n_vgs 5450n ngs od_reads
read_at output_n_vth 5450n nth od_reads
read_at output_p_vgs 5450n pgs od_reads
read_at output_p_vth 5450n pth od_reads
let output_overdrive_v = min(output_overdrive_v, max(abs(ngs) - abs(nth), abs(pgs) - abs(pth)))
read_at output_n_vgs 8200n ngs od_reads
read_at output_n_vth 8200n nth od_reads
read_at output_p_vgs 8200n pgs od_reads
read_at output_p_vth 8200n pth od_reads
let output_overdrive_v = min(output_overdrive_v, max(abs(ngs) - abs(nth), abs(pgs) - abs(pth)))
echo "output_overdrive_v = $&output_overdrive_v"
let lowest_overdrive = min(lowest_overdrive, output_overdrive_v)

let flag_output_n_vgs = @m.xo.xr0.xon.msky130_fd_pr__nfet_01v8_lvt[vgs]
let flag_output_n_vth = @m.xo.xr0.xon.msky130_fd_pr__nfet_01v8_lvt[vth]
let flag_output_p_vgs = @m.xo.xr0.xop.msky130_fd_pr__pfet_01v8_lvt[vgs]
let flag_output_p_vth = @m.xo.xr0.xop.msky130_fd_pr__pfet_01v8_lvt[vth]
let flag_output_overdrive_v = 1e3
read_at flag_output_n_vgs 5450n ngs od_reads
read_at flag_output_n_vth 5450n nth od_reads
read_at flag_output_p_vgs 5450n pgs od_reads
read_at flag_output_p_vth 5450n pth od_reads
let flag_output_overdrive_v = min(flag_output_overdrive_v, max(abs(ngs) - abs(nth), abs(pgs) - abs(pth)))
read_at flag_output_n_vgs 8200n ngs od_reads
read_at flag_output_n_vth 8200n nth od_reads
read_at flag_output_p_vgs 8200n pgs od_reads
read_at flag_output_p_vth 8200n pth od_reads
let flag_output_overdrive_v = min(flag_output_overdrive_v, max(abs(ngs) - abs(nth), abs(pgs) - abs(pth)))
echo "flag_output_overdrive_v = $&flag_output_overdrive_v"
let lowest_overdrive = min(lowest_overdrive, flag_output_overdrive_v)

let steering_n_vgs = @m.xo.xr1onn.msky130_fd_pr__nfet_01v8_lvt[vgs]
let steering_n_vth = @m.xo.xr1onn.msky130_fd_pr__nfet_01v8_lvt[vth]
let steering_p_vgs = @m.xo.xr1onp.msky130_fd_pr__pfet_01v8_lvt[vgs]
let steering_p_vth = @m.xo.xr1onp.msky130_fd_pr__pfet_01v8_lvt[vth]
let steering_overdrive_v = 1e3
read_at steering_n_vgs 5450n ngs od_reads
read_at steering_n_vth 5450n nth od_reads
read_at steering_p_vgs 5450n pgs od_reads
read_at steering_p_vth 5450n pth od_reads
let steering_overdrive_v = min(steering_overdrive_v, max(abs(ngs) - abs(nth), abs(pgs) - abs(pth)))
read_at steering_n_vgs 8200n ngs od_reads
read_at steering_n_vth 8200n nth od_reads
read_at steering_p_vgs 8200n pgs od_reads
read_at steering_p_vth 8200n pth od_reads
let steering_overdrive_v = min(steering_overdrive_v, max(abs(ngs) - abs(nth), abs(pgs) - abs(pth)))
echo "steering_overdrive_v = $&steering_overdrive_v"
let lowest_overdrive = min(lowest_overdrive, steering_overdrive_v)


* SUPPLY
* Over the second frame, outputs included.
meas tran cell_supply_a avg i(vsupply) from=2750n to=5500n
let cell_supply_ua = cell_supply_a*1e6
echo "cell_supply_ua = $&cell_supply_ua"

* GATE SWITCH OVER ITS LEVELS
* The copy's overdrive between the hold levels of the 20 and 2 uA samples.
read_at v(xo.xo0.g) 3745n hold_20u od_reads
read_at v(xo.xo0.g) 6495n hold_2u od_reads
let copy_n = abs(@m.xsn.msky130_fd_pr__nfet_01v8_lvt[vgs]) - abs(@m.xsn.msky130_fd_pr__nfet_01v8_lvt[vth])
let copy_p = abs(@m.xsp.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xsp.msky130_fd_pr__pfet_01v8_lvt[vth])
let copy_larger = (copy_n gt copy_p)*copy_n + (copy_n le copy_p)*copy_p
let in_range = (v(lev) ge hold_20u)*(v(lev) le hold_2u)
let gate_sweep_overdrive_v = vecmin(copy_larger*in_range + 1e3*(1 - in_range))
echo "gate_sweep_overdrive_v = $&gate_sweep_overdrive_v"
let lowest_overdrive = min(lowest_overdrive, gate_sweep_overdrive_v)
let od_reads = od_reads + (gate_sweep_overdrive_v lt 1e2)
figure_if_read od_reads 59 lowest_overdrive -1e3 switch_overdrive_v
echo "switch_overdrive_v = $&switch_overdrive_v"
.endc
.end
