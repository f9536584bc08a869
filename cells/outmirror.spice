.subckt outmirror_phase ck smp smpb smpd smpdb vdd vss
* LOCAL DELAY
* smp follows ck and smpd its delayed copy, so the gate switch leads the input
* switch at both edges. Closing the input switch first let the old sample drive
* the copy node to within 40 mV of vdd for 14 to 29 ns, and each such edge
* leaked into the held memories through their gate switch pfets (0.13 uA lost
* by rank 0 over a frame at fast_hot).
xd1n ckx ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L 4 and the MIM loads: 19 ns at fast_hot, 45 ns at slow_cold
xd1p ckx ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd2n ckd ckx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2p ckd ckx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcx ckx vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcd ckd vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* GATE PHASE
xgan smpb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgap smpb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsn smp smpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp smp smpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* INPUT PHASE
xian smpdb ckd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xiap smpdb ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtn smpd smpdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtp smpd smpdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends outmirror_phase

.subckt outmirror_memory col out smp smpb smpd smpdb vcp vdd vss
* MEMORY AND CASCODE
xm s g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as colmem: holds a 2 uA sample over the drain swing at fast_hot
xc n vcp s vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ four times the vcp replica

* HOLD NODE
* The gate switch PMOS sits in a well at vdd, unlike colmem. A well on the hold
* node couples the switch gate into it through the well at the hold edge
* (1 mV, 0.15 uA at 20 uA, slow_cold), and the pin memories' middle nodes
* follow iwout above the hold level while later ranks sample, which leaks into
* that well (a further 0.2 uA over a frame).
xgn g smp m vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgp g smpb m vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgdn g smpb g vss sky130_fd_pr__nfet_01v8_lvt w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 $ dummy, see below
xgdp g smp g g sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy, half width
xch g vdd sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5 $ 0.32 pF at cap low, as colmem
* The nfet dummy is wider than its switch. It nulls the whole hold step, which
* is the pfet half's charge, most of it lost to the middle node, and the drop of
* the memory's drain when the cascode leaves the sampling level (40 nA at 20 uA,
* fast_hot). Half width left 0.06 uA at fast_hot and 0.1 uA at slow_cold.

* GUARD
* While holding, the middle node follows the parked copy node, so the inner
* switch sees the gap between two sampling levels and not the drop to the output.
* The guard and the inner switch move with the input switch. At the rise the
* hold node is first drawn toward the parked copy node, at the fall it is
* already open when the middle node changes sides. On the gate phase they
* raced the gate switch, by a skew that differs with each phase's load (three
* memories on phase 0, one on phases 2 and 3).
xmn m smpd n vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp m smpdb n m sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xkn m smpdb col vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp m smpd col m sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* INPUT AND OUTPUT SWITCHES
xin n smpd col vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xip n smpdb col m sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon n smpdb out vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 50 mV at 20 uA, slow_cold
xop n smpd out n sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* WIRE ESTIMATES
cwg g vss 10f
cwn n vss 10f
cws s vss 5f
cwm m vss 5f
.ends outmirror_memory

.subckt outmirror iwout iwa iwr ck0 ck1 ck2 ck3 iout0 iout1 iout2 iout3 ia0 ir0 ir1 r1en vbn vcp vdd vss
* PHASES
xp0 ck0 smp0 smpb0 smpd0 smpdb0 vdd vss outmirror_phase
xp1 ck1 smp1 smpb1 smpd1 smpdb1 vdd vss outmirror_phase
xp2 ck2 smp2 smpb2 smpd2 smpdb2 vdd vss outmirror_phase
xp3 ck3 smp3 smpb3 smpd3 smpdb3 vdd vss outmirror_phase
xirn r1enb r1en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xirp r1enb r1en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* PIN MEMORIES
xo0 iwout iout0 smp0 smpb0 smpd0 smpdb0 vcp vdd vss outmirror_memory
xo1 iwout iout1 smp1 smpb1 smpd1 smpdb1 vcp vdd vss outmirror_memory
xo2 iwout iout2 smp2 smpb2 smpd2 smpdb2 vcp vdd vss outmirror_memory
xo3 iwout iout3 smp3 smpb3 smpd3 smpdb3 vcp vdd vss outmirror_memory

* FLAG MEMORIES
xa0 iwa ia0 smp0 smpb0 smpd0 smpdb0 vcp vdd vss outmirror_memory
xr0 iwr ir0 smp0 smpb0 smpd0 smpdb0 vcp vdd vss outmirror_memory
xr1 iwr r1d smp1 smpb1 smpd1 smpdb1 vcp vdd vss outmirror_memory

* RANK 1 RELATIVE COPY STEERING
* ir1 is steered to ground until rank 1 has captured a winner, so that a floor
* win adds nothing to the relative threshold. Low-threshold halves, because
* ir1 sits near 1.1 V at slow_cold, where a standard pfet gated to ground
* barely conducts. At that level the rank 1 memory's cascode is in triode, and
* each millivolt dropped here takes about 2 nA from the held copy, so the pfet
* half is three times its old width (44 mV at 20 uA down to 12 mV).
xr1onp ir1 r1enb r1d vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xr1onn ir1 r1en r1d vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1off r1d r1enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwr1 r1d vss 5f $ wire estimate

* COPY NODE PARKS
* While none of its memories samples, a copy node is carried by a diode of half
* the memory's W/L and a microamp from a long pull-down, so it waits just below
* its sampling level and the WTA's copy cascode stays saturated.
* Each park is cut by one switch at the diode and one at the top of the
* pull-down, driven from a local gate of the sample phases. A cut inside a
* chain of switches left the nodes beyond it on the copy node, and their slow
* charging raised the later ranks' held copies by up to 20 nA at fast_hot.

* pin copy node
xwg1 pwb smpdb0 wg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwg2 wg1 smpdb1 wg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwg3 wg2 smpdb2 wg3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwg4 wg3 smpdb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwh1 pwb smpdb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwh2 pwb smpdb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwh3 pwb smpdb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwh4 pwb smpdb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwin pw pwb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwip pw pwb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

xpw1 pw1 pwb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W 4: parks 0.08 to 0.09 V under the 20 uA sampling level, as iwa
xpwd iwout iwout pw1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpwl1 iwout pw pwl1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L 32 in all, as the two L 16 of the colmem park
xpwl2 pwl1 pw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42

* winner flag copy node
xpa1 pa1 smpd0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpad iwa iwa pa1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpal1 iwa smpdb0 pal1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpal2 pal1 smpdb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42

* rejection copy node
xrg1 prb smpdb0 rg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrg2 rg1 smpdb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrh1 prb smpdb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrh2 prb smpdb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrin pr prb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrip pr prb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

xpr1 pr1 prb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprd iwr iwr pr1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprl1 iwr pr prl1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprl2 prl1 pr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE ESTIMATES
cwo iwout vss 20f $ four memories
cwa iwa vss 10f
cwr iwr vss 15f
cwc vcp vss 20f
.ends outmirror
