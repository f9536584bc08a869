.subckt wta2 in0 in1 vcg vcs vbn vcn vdd vss

* INPUT TRANSISTORS
* The gate area on vcg sets the loop's second pole, so it is kept small and
* the winner node capacitors shrink with it. A rank-1 copy that beats its
* rank-0 partner by 0.5 uA charges the whole node alone from the loser level,
* and must do so before vt1 is registered. W/L 6/5 on the L 4 degeneration
* left 6.7 deg at ff, 1.98 V, -40 C with 4 um capacitors, and with 7.5 um ones
* settled after vt1 in 7 of 20 mismatch samples at slow_cold.
xm0 d0 vcg s0 vss sky130_fd_pr__nfet_01v8 w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm1 d1 vcg s1 vss sky130_fd_pr__nfet_01v8 w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* DEGENERATION
* Triode devices with their gates at vdd, as under the main WTA's inputs. The
* 120 mV they drop at 20 uA divides the pair's offset at the relative compare
* and lowers the loop's crossover, and raises the winner node by as much.
xr0 s0 vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5.6 to 5.9 kohm at slow_cold
xr1 s1 vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT CASCODES
xk0 in0 vcn d0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1 in1 vcn d1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* FOLLOWERS
* same devices as the main WTA's followers
xf0 vdd in0 vcs vss sky130_fd_pr__nfet_03v3_nvt w=48 l=0.55 ad=13.92 as=13.92 pd=96.58 ps=96.58
xf1 vdd in1 vcs vss sky130_fd_pr__nfet_03v3_nvt w=48 l=0.55 ad=13.92 as=13.92 pd=96.58 ps=96.58

* TAIL
xt vcs vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 bias units; 20 gave 2.6 deg more for 0.18 mW

* WINNER NODE CAPACITORS
* 4 um a side: 59.5 deg at ff, 1.98 V, -40 C; with L 4 degeneration they gave
* 50.7 deg, and 2 um ones 36.3 deg
xq0 in0 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xq1 in1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* WIRE ESTIMATES
cw0 in0 vss 10f
cw1 in1 vss 10f
cwg vcg vss 10f
cws vcs vss 10f
.ends
