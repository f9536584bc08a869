model block run: decision thresholds against a swept follower current

vdd vdd 0 {vdd}
iref 0 ibias 5u
xbias ibias vbn vcn vcp vcas vof vdd 0 bias

* FOLLOWER CURRENTS
* Column 0 is swept; the others carry 1 uA each, a runner-up well below the
* thresholds.
iw0 vdd win0 0
iw1 vdd win1 1u
iw2 vdd win2 1u
iw3 vdd win3 1u

xdec win0 win1 win2 win3 dhi0 dhi1 dhi2 dhi3 dlo0 dlo1 dlo2 dlo3 vbn vdd 0 decide

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc iw0 0 16u 5n
wrdata decide.txt v(dhi0) v(dlo0)
.endc
.end
