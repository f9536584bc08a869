bias smoke
xb ib vbn vcn vcp vcas vdd 0 bias
vdd vdd 0 {vdd}
iin vdd ib 5u
.control
op
print v(ib)
.endc
.end
