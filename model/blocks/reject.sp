model block run: rejection flags against swept copy currents

vdd vdd 0 {vdd}
iref 0 ibias 5u
xbias ibias vbn vcn vcp vcas vof vdd 0 bias

* THRESHOLD PIN SINKS
it0src 0 it0_ref 5u
it1src 0 it1_ref 2u
xt0d it0_ref it0_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt0s it0 it0_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1d it1_ref it1_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1s it1 it1_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* HELD COPIES
* The absolute copy is swept through its 5 uA threshold with the relative
* pair at 10 and 8 uA, then the rank-0 relative copy through 10 uA with the
* rank-1 copy at 8 uA.
ia vdd ia0 10u
ir0 vdd nr0 10u
ir1 vdd nr1 8u

xrej ia0 nr0 nr1 it0 it1 vt0 vt1 vbn vcp vdd 0 reject

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* COARSE SWEEPS, THEN 2 NA STEPS ABOUT EACH TRIP
* A 2 nA sweep over the whole 4 uA took most of the model bench's time, so
* each trip is found at 50 nA first and swept finely over 120 nA around it, on
* the same 2 nA grid.
dc ia 3u 7u 50n
let half = 0.5*v(vdd)[0]
meas dc trip_abs when v(vt0)=$&half fall=1
let from = 3u + 2n*floor((trip_abs - 60n - 3u)/2n)
let to = from + 120n
dc ia $&from $&to 2n
wrdata reject_abs.txt v(vt0)

dc ir0 8u 12u 50n
let half = 0.5*v(vdd)[0]
meas dc trip_rel when v(vt1)=$&half fall=1
let from = 8u + 2n*floor((trip_rel - 60n - 8u)/2n)
let to = from + 120n
dc ir0 $&from $&to 2n
wrdata reject_rel.txt v(vt1)
.endc
.end
