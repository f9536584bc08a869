.subckt wta in0 in1 in2 in3 iwout vcg vcs vbn vcn vdd vss

* INPUT TRANSISTORS
* W/L 16/2: gm/Id near 11 at 10 uA, sigma(Vt) 0.6 mV for the ranking budget
xm0 d0 vcg vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm1 d1 vcg vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2 d2 vcg vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3 d3 vcg vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* INPUT CASCODES
xk0 in0 vcn d0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1 in1 vcn d1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk2 in2 vcn d2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk3 in3 vcn d3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* FOLLOWERS
* native W/L 4/0.5 puts a 20 uA winner near 0.98 V at slow_cold
xf0 vdd in0 vcs vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf1 vdd in1 vcs vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf2 vdd in2 vcs vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf3 vdd in3 vcs vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FLOOR CELL
* about 1.3 uA, so a frame of dark columns is won here and no column node rises
xm4 d4 vcg vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xk4 floor vcn d4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf4 vdd floor vcs vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn4 fgate vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one fifth of the bias unit
xp4 fgate fgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq4 floor fgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WINNER COPY
* matched to the inputs, with the same cascode so the drain voltages agree
xm5 d5 vcg vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xk5 iwout vcn d5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* TAIL
* 20 bias units, near 120 uA
xt vcs vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* WIRE ESTIMATES
cw0 in0 vss 10f
cw1 in1 vss 10f
cw2 in2 vss 10f
cw3 in3 vss 10f
cw4 floor vss 5f
cwg vcg vss 20f
cws vcs vss 15f
.ends
