model block run: output mirror, four ranks at two levels

* The winner current is sunk from iwout, iwa and iwr by the WTA's copies.
* Frame 1 samples 2, 8, 14 and 20 uA on ranks 0 to 3 (ck windows from 0.1,
* 0.6, 1.1 and 1.6 us, 250 ns each); frame 2 samples 20, 14, 8 and 2 uA from
* 2.1 us. The level changes 50 ns before each window; r1en is high, so every
* copy drives its load.

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 5u
xbias ibias vbn vcn vcp vcas vof vdd vss bias

* WINNER COPIES
iin vdd nref pwl(0 2u 0.55u 2u 0.56u 8u 1.05u 8u 1.06u 14u 1.55u 14u 1.56u 20u
+ 2.05u 20u 2.06u 20u 2.55u 20u 2.56u 14u 3.05u 14u 3.06u 8u 3.55u 8u 3.56u 2u)
xw nref iwm iwa iwr vcn vdd vss winner_copies
vin iwout iwm 0

* PHASES
vck0 ck0_in 0 pwl(0 0 0.1u 0 0.101u {vdd} 0.35u {vdd} 0.351u 0 2.1u 0 2.101u {vdd} 2.35u {vdd} 2.351u 0)
vck1 ck1_in 0 pwl(0 0 0.6u 0 0.601u {vdd} 0.85u {vdd} 0.851u 0 2.6u 0 2.601u {vdd} 2.85u {vdd} 2.851u 0)
vck2 ck2_in 0 pwl(0 0 1.1u 0 1.101u {vdd} 1.35u {vdd} 1.351u 0 3.1u 0 3.101u {vdd} 3.35u {vdd} 3.351u 0)
vck3 ck3_in 0 pwl(0 0 1.6u 0 1.601u {vdd} 1.85u {vdd} 1.851u 0 3.6u 0 3.601u {vdd} 3.85u {vdd} 3.851u 0)
xb0 ck0_in vss vss vdd vdd ck0 sky130_fd_sc_hd__buf_2
xb1 ck1_in vss vss vdd vdd ck1 sky130_fd_sc_hd__buf_2
xb2 ck2_in vss vss vdd vdd ck2 sky130_fd_sc_hd__buf_2
xb3 ck3_in vss vss vdd vdd ck3 sky130_fd_sc_hd__buf_2
xbr vdd vss vss vdd vdd r1en sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xo iwout iwa iwr ck0 ck1 ck2 ck3 iout0 iout1 iout2 iout3 ia0 ir0 ir1 r1en vbn vcp vdd vss outmirror

* LOADS
vhalf half 0 {vdd/2}
vo0 iout0 o0 0
vo1 iout1 o1 0
vo2 iout2 o2 0
vo3 iout3 o3 0
voa ia0 oa 0
vor0 ir0 or0 0
vor1 ir1 or1 0
xl0 o0 half vss readout
xl1 o1 half vss readout
xl2 o2 half vss readout
xl3 o3 half vss readout
xla oa half vss readout
xlr0 or0 half vss readout
xlr1 or1 half vss readout

.include ../../benches/fixtures/winner_copies.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 4u
wrdata outmirror.txt i(vin) i(vo0) i(vo1) i(vo2) i(vo3) i(voa) i(vor0) i(vor1)
.endc
.end
