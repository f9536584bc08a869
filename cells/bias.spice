.subckt bias ibias vbn vcn vcp vcas vof vdd vss

* REFERENCE
rpin ibias vbn sky130_fd_pr__res_generic_m1 w=0.5 l=4 $ pin route to the diode
xd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the bias unit, 5 uA
cwn vbn vss 20f $ wire estimate, tails and floor

* PMOS MIRROR
xu0 pg vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpg pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1 vcn pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 vcn pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3 vcas pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4 vof pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS CASCODE LEVEL
* A poly resistor under a replica of the input cascode puts the input drains at
* 0.27 V for 10 uA. Its resistance rises at slow_cold, which keeps a 20 uA
* input drain above 0.2 V there.
xcnc vcn vcn xn vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input cascode at 10 uA
xrcn xn vss vss sky130_fd_pr__res_high_po w=0.35 l=27 $ 26 kohm
cwc vcn vss 20f $ wire estimate

* PIXEL CASCODE LEVEL
xcac vcas vcas xa vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pixel cascode at its 20 uA density
xrca xa vss vss sky130_fd_pr__res_high_po w=0.35 l=80 $ 0.39 V photodiode bias at 20 uA

* OVERFLOW LEVEL
* Unselected rows only. A lit node is held near 0.25 V rather than 0 V, so its
* off select device sees a negative gate drive and leaks less at fast_hot.
xof vof vof xo vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overflow device at twice its 20 uA density
xrof xo vss vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 0.2 V

* PMOS CASCODE LEVEL
* Four copies of the one-unit replica in parallel: the output memories'
* cascodes load vcp too, and one unit let it drift 80 mV over a frame. Unit
* devices and strips rather than one wide device and strip: a W 8 sink, a
* w 1.4 strip and a W 40 cascode set vcp 0.1 V low at slow_cold (bins and
* strip ends differ), which left the memories' cascodes in triode at the flag
* and WTA input levels.
xu1a vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one bias unit each
xu1b vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu1c vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu1d vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcpa vdd ypa vss sky130_fd_pr__res_high_po w=0.35 l=88 $ 0.44 V source-drain on the memory
xrcpb vdd ypb vss sky130_fd_pr__res_high_po w=0.35 l=88
xrcpc vdd ypc vss sky130_fd_pr__res_high_po w=0.35 l=88
xrcpd vdd ypd vss sky130_fd_pr__res_high_po w=0.35 l=88
xcpa vcp vcp ypa vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ replica of the memory cascode at its 20 uA density
xcpb vcp vcp ypb vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcpc vcp vcp ypc vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcpd vcp vcp ypd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends
