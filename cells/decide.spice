.subckt decide_column win dhi dlo tg vdd vss
* SENSE DIODE
xd win win vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* THRESHOLD COMPARATORS
xhn hi win vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhp hi tg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40% of the replica
xln lo win vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp lo tg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 15% of the replica

* OUTPUT INVERTERS
xhin dhi hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhip dhi hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlin dlo lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlip dlo lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw win vss 10f $ wire estimate from the WTA
.ends decide_column

.subckt decide win0 win1 win2 win3 dhi0 dhi1 dhi2 dhi3 dlo0 dlo1 dlo2 dlo3 vbn vdd vss
* REPLICA TAIL
* one eighth of the WTA tail, the same scale as the follower sense
xr tg vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrd tg tg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
cwt tg vss 10f $ wire estimate, eight threshold gates

* COLUMNS
xc0 win0 dhi0 dlo0 tg vdd vss decide_column
xc1 win1 dhi1 dlo1 tg vdd vss decide_column
xc2 win2 dhi2 dlo2 tg vdd vss decide_column
xc3 win3 dhi3 dlo3 tg vdd vss decide_column
.ends decide
