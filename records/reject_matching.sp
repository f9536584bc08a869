reject_matching: sensitivity of the rejection pairs' input devices to threshold mismatch

* Each pair at its trip point: the absolute pair with a 5 uA copy against the
* 5 uA pin, the relative pair with 20 uA against 18 uA plus the 2 uA pin. S is
* gm / (I (1 + (gm + gmb) R)) over the triode device below, as in matching.sp.

vdd vdd 0 {vdd}
iref 0 ibias 5u
xbias ibias vbn vcn vcp vcas vof vdd 0 bias

* THRESHOLD PIN SINKS
it0src 0 it0_ref 5u
it1src 0 it1_ref 2u
xt0d it0_ref it0_ref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt0s it0 it0_ref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt1d it1_ref it1_ref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt1s it1 it1_ref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* COPIES AT THE TRIP POINTS
ia vdd ia0 5u
ir0 vdd nr0 20u
ir1 vdd nr1 18u
xrej ia0 nr0 nr1 it0 it1 vt0 vt1 vbn vcp vdd 0 reject

.control
set num_threads=1
op
let g = @m.xrej.xwa.xm0.msky130_fd_pr__nfet_01v8[gm]
let gb = @m.xrej.xwa.xm0.msky130_fd_pr__nfet_01v8[gmbs]
let i = @m.xrej.xwa.xm0.msky130_fd_pr__nfet_01v8[id]
let r = v(xrej.xwa.s0)/@m.xrej.xwa.xr0.msky130_fd_pr__nfet_01v8[id]
let plain = g/i
let degenerated = g/(i*(1 + (g + gb)*r))
let r_kohm = r/1e3
echo "absolute_gm_id = $&plain"
echo "absolute_degeneration_kohm = $&r_kohm"
echo "absolute_s = $&degenerated"

let g = @m.xrej.xwr.xm0.msky130_fd_pr__nfet_01v8[gm]
let gb = @m.xrej.xwr.xm0.msky130_fd_pr__nfet_01v8[gmbs]
let i = @m.xrej.xwr.xm0.msky130_fd_pr__nfet_01v8[id]
let r = v(xrej.xwr.s0)/@m.xrej.xwr.xr0.msky130_fd_pr__nfet_01v8[id]
let plain = g/i
let degenerated = g/(i*(1 + (g + gb)*r))
let r_kohm = r/1e3
echo "relative_gm_id = $&plain"
echo "relative_degeneration_kohm = $&r_kohm"
echo "relative_s = $&degenerated"
.endc
.end
