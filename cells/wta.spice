.subckt wta in0 in1 in2 in3 iwout iwa iwr win0 win1 win2 win3 vcg vcs vbn vcn vdd vss

* INPUT TRANSISTORS
* W/L 16/2 keeps the winner node under its headroom line. Each sits on a
* triode nfet with its gate at vdd, which divides the pair's threshold
* mismatch by 1 + gm R (about 2.5 at 20 uA, slow_cold) and lowers the loop's
* crossover. The degeneration's own mismatch divides by its 1 V overdrive.
xm0 d0 vcg r0 vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm1 d1 vcg r1 vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2 d2 vcg r2 vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3 d3 vcg r3 vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr0 r0 vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 5 kohm at slow_cold
xr1 r1 vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2 r2 vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr3 r3 vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT CASCODES
* W/L 16/1 rather than 8/0.5 lifts the input devices' drains nearer saturation
* and raises each cascode's output resistance. A winner copy whose drain sits at
* the output memory's level still carries its input's current (0.04 uA high at
* 20 uA, fast_hot, against 0.12 uA), and a near tie settles sooner.
xk0 in0 vcn d0 vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xk1 in1 vcn d1 vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xk2 in2 vcn d2 vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xk3 in3 vcn d3 vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* FOLLOWERS
* Wide native devices in weak inversion set the second pole of the winner loop.
* L 0.55 rather than 0.5 lifts the winner node at fast_hot, where a lower node
* takes the input cascode out of saturation and spoils the winner copy.
xf0 s0 in0 vcs vss sky130_fd_pr__nfet_03v3_nvt w=48 l=0.55 ad=13.92 as=13.92 pd=96.58 ps=96.58
xf1 s1 in1 vcs vss sky130_fd_pr__nfet_03v3_nvt w=48 l=0.55 ad=13.92 as=13.92 pd=96.58 ps=96.58
xf2 s2 in2 vcs vss sky130_fd_pr__nfet_03v3_nvt w=48 l=0.55 ad=13.92 as=13.92 pd=96.58 ps=96.58
xf3 s3 in3 vcs vss sky130_fd_pr__nfet_03v3_nvt w=48 l=0.55 ad=13.92 as=13.92 pd=96.58 ps=96.58

* FOLLOWER CURRENT SENSE
* A wide diode at low current density leaves the follower about 0.2 V of
* drain headroom at slow_cold. The copy scales the sense 1:8 for decide.
xs0 s0 s0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xs1 s1 s1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xs2 s2 s2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xs3 s3 s3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xc0 y0 s0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc1 y1 s1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc2 y2 s2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc3 y3 s3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* COPY CASCODES
* Without them the copies see 1.2 V of source-drain voltage against the
* diodes' 0.45 V and deliver 1.19 (tt) to 1.37 (fast_hot) times their ratio,
* which moves both thresholds of decide. The gate sits one sense-diode and one
* cascode Vsg below vdd, so each copy's drain sits near its diode's level when
* the sense carries about a third of the tail, where the high threshold lies.
xcc0 win0 vcc y0 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcc1 win1 vcc y1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcc2 win2 vcc y2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcc3 win3 vcc y3 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbd ya ya vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sense diode's density at 40 uA
xbc vcc vcc ya vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ the cascodes' density at 5 uA
xbn vcc vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one bias unit, 5 uA

* FLOOR CELL
* About 0.55 uA, so a frame of dark columns is won here and no column node
* rises. The diode is two units, so the floor is half its bias branch: column
* nodes fall to ground while the memories sample, and four 2 uA columns in a
* tie must climb past the floor before the rank-0 hold.
xm4 d4 vcg r4 vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr4 r4 vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk4 floor vcn d4 vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xf4 vdd floor vcs vss sky130_fd_pr__nfet_03v3_nvt w=48 l=0.55 ad=13.92 as=13.92 pd=96.58 ps=96.58
xn4 fgate vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one fifth of the bias unit
xp4 fgate fgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq4 floor fgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WINNER COPIES
* matched to the inputs, degenerated and cascoded alike so the drain voltages
* agree: one for the output pins, one for the absolute flag, one for the
* relative flag
xm5 d5 vcg r5 vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr5 r5 vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk5 iwout vcn d5 vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm6 d6 vcg r6 vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr6 r6 vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk6 iwa vcn d6 vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm7 d7 vcg r7 vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr7 r7 vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk7 iwr vcn d7 vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* TAIL
xt vcs vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 20 bias units

* WINNER NODE CAPACITORS
* About 0.3 pF a node with the drawn wiring (0.15 pF on each input, 0.1 pF on
* the floor) holds the loop's crossover under the follower pole at fast_hot.
* More slows re-resolution after an exclusion: with 12 um plates a 2 uA
* runner-up at slow_cold settled too late for the output and the flags.
xq0 in0 vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xq1 in1 vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xq2 in2 vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xq3 in3 vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xq4 floor vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ the floor's own loop needs the same pole

.ends
