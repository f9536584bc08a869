.subckt outmirror_track g ck ckb hold vdd vss
* TRACK SWITCH AND HOLD
* Gate levels run 0.8 to 1.5 V over the corners, so the PMOS half carries the
* top and the NMOS half the bottom of the range. Half-size dummies take back
* the channel charge on the hold side.
xsn g ck hold vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt: 0.1 V overdrive at 0.8 V, slow_cold
xsp g ckb hold vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ L 0.35: lvt pfet minimum length
xdn hold ckb hold vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy, half width
xdp hold ck hold vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy, half width
xch hold vdd sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 $ 0.31 pF: injection and droop budget
chw hold vss 10f $ wire estimate
.ends outmirror_track

.subckt outmirror_copy g out vcp vdd
xm d g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as the diode
xc out vcp d vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy Vsd equal to the diode's
.ends outmirror_copy

.subckt outmirror iwout ck0 ck1 ck2 ck3 iout0 iout1 iout2 iout3 ia0 ir0 ir1 r1en vcp vdd vss
* DIODE
* W/L 20/1: Vsg 0.83 V at 20 uA at slow_cold, Vdsat 0.14 V. The cascode gives the
* diode the same Vsd as every copy, so the copies need no drain matching.
xd dd iwout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdc iwout vcp dd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
cwd iwout vss 20f $ wire estimate, four track switches

* CLOCK INVERTERS
xi0n ck0b ck0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi0p ck0b ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi1n ck1b ck1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi1p ck1b ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2n ck2b ck2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2p ck2b ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi3n ck3b ck3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi3p ck3b ck3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xirn r1enb r1en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xirp r1enb r1en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* RANK 0: PIN, ABSOLUTE AND RELATIVE COPIES
xt0 iwout ck0 ck0b g0 vdd vss outmirror_track
xo0 g0 iout0 vcp vdd outmirror_copy
xa0 g0 ia0 vcp vdd outmirror_copy
xr0 g0 ir0 vcp vdd outmirror_copy

* RANK 1: PIN AND RELATIVE COPIES
* ir1 is steered to ground until rank 1 has captured a winner, so that a floor
* win adds nothing to the relative threshold.
xt1 iwout ck1 ck1b g1 vdd vss outmirror_track
xo1 g1 iout1 vcp vdd outmirror_copy
xr1 g1 r1d vcp vdd outmirror_copy
xr1on ir1 r1enb r1d vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA at under 50 mV
xr1off vss r1en r1d vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwr1 r1d vss 5f $ wire estimate

* RANKS 2 AND 3
xt2 iwout ck2 ck2b g2 vdd vss outmirror_track
xo2 g2 iout2 vcp vdd outmirror_copy
xt3 iwout ck3 ck3b g3 vdd vss outmirror_track
xo3 g3 iout3 vcp vdd outmirror_copy
.ends outmirror
