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

.subckt outmirror_copy g h out vdd vss
xm x g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as the diode
xc out h x vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as the diode cascode
cwx x vss 2f $ wire estimate
.ends outmirror_copy

.subckt outmirror iwout iwa iwr ck0 ck1 ck2 ck3 iout0 iout1 iout2 iout3 ia0 ir0 ir1 r1en vbn vcp vdd vss
* FLAG COPY LOADS
xla iwa iwa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xlr iwr iwr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* DIODE WITH CASCODE
* The diode's gate is taken below its cascode, and the cascode gate vsh is a
* native follower of that gate, about 0.2 V down. The window that keeps both
* devices saturated (between the cascode's overdrive and its threshold below
* iwout) then moves with the diode's Vsg over current and corner. Each rank
* samples vsh with the gate, so every copy's lower device holds exactly the
* diode's Vsd.
xd dg iwout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ L 2 halves the copies' output conductance at 105 C
xs iwout vsh dg vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ overdrive under 0.1 V at 20 uA
xf vdd iwout vsh vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L 0.9: longest native model bin at this width
xfb vsh vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA from the bias unit
cwd iwout vss 20f $ wire estimate, four track switches
cwh vsh vss 20f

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
xu0 vsh ck0 ck0b h0 vdd vss outmirror_track
xo0 g0 h0 iout0 vdd vss outmirror_copy
xa0 g0 h0 ia0 vdd vss outmirror_copy
xr0 g0 h0 ir0 vdd vss outmirror_copy

* RANK 1: PIN AND RELATIVE COPIES
* ir1 is steered to ground until rank 1 has captured a winner, so that a floor
* win adds nothing to the relative threshold.
xt1 iwout ck1 ck1b g1 vdd vss outmirror_track
xu1 vsh ck1 ck1b h1 vdd vss outmirror_track
xo1 g1 h1 iout1 vdd vss outmirror_copy
xr1 g1 h1 r1d vdd vss outmirror_copy
* Low-threshold halves, because ir1 sits near 1.1 V at slow_cold, where a
* standard pfet gated to ground barely conducts.
xr1onp ir1 r1enb r1d vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1onn ir1 r1en r1d vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1off r1d r1enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwr1 r1d vss 5f $ wire estimate

* RANKS 2 AND 3
xt2 iwout ck2 ck2b g2 vdd vss outmirror_track
xu2 vsh ck2 ck2b h2 vdd vss outmirror_track
xo2 g2 h2 iout2 vdd vss outmirror_copy
xt3 iwout ck3 ck3b g3 vdd vss outmirror_track
xu3 vsh ck3 ck3b h3 vdd vss outmirror_track
xo3 g3 h3 iout3 vdd vss outmirror_copy
.ends outmirror
