.subckt reject_threshold pin out vdd vss

* DEGENERATED DIODE AND COPY
* Each lvt device stands on a long lvt pfet in triode with its gate at vss, so
* its own threshold offset divides by the 0.25 V drop at 5 uA, slow_cold, and
* the degeneration's offset by its 1 V overdrive. The pin stays 1.17 V below
* vdd at 5 uA there, no lower than with the plain diode.
xdr sd vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 kohm at slow_cold, 64 um2 for matching
xd dd pin sd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 64 um2, 0.19 %/mV at 5 uA with the drop
xdc pin pin dd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, so the lower device keeps 0.19 V
xmr sm vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm cm pin sm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmc out pin cm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
cwp pin vdd 20f $ pin route
.ends reject_threshold

.subckt reject_flag in0 in1 vt vbn vdd vss
* INPUT PAIR
* Native devices, so the pair conducts at winner nodes down to 0.25 V at fast_hot.
xa0 a0 in0 cs vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1 a1 in1 cs vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xat cs vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one bias unit

* LOADS AND FOLDING MIRRORS
xl0 a0 a0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl1 a1 a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc0 n0 a0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc1 o a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0 n0 n0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 o n0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT BUFFER
xbn ob o vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp ob o vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xon vt ob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xop vt ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends reject_flag

.subckt reject_cascode vcn vbn vdd vss
* CASCODE LEVEL
* Built here because reject has no vcn pin. A triode device under a replica of
* the input cascode holds the input drains near 0.4 V at 2 uA and 0.24 V at
* 20 uA, slow_cold, above the degeneration's drop.
xu pg vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp vcn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa vcn vcn x vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode at its 20 uA density
xb x vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ triode, L 3 for the higher level
cwc vcn vss 10f $ wire estimate
.ends reject_cascode

.subckt reject ia0 ir0 ir1 it0 it1 vt0 vt1 vbn vcp vdd vss
xcas vcn vbn vdd vss reject_cascode

* ABSOLUTE FLAG
xta it0 ia1 vdd vss reject_threshold
xwa ia0 ia1 vga vga vbn vcn vdd vss wta2
xfa ia0 ia1 vt0 vbn vdd vss reject_flag

* RELATIVE FLAG
xtr it1 ir1 vdd vss reject_threshold
xwr ir0 ir1 vgr vgr vbn vcn vdd vss wta2
xfr ir0 ir1 vt1 vbn vdd vss reject_flag
.ends reject
