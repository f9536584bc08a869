.subckt pixel pd col sel vcas vof vdd vss
xsel col sel mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 0.3 against drain-induced leakage when off
xcas mid vcas pd vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times the bias replica, so 20 uA leaves 0.39 V on the photodiode

* OVERFLOW
* Eight times the bias replica holds a 20 uA node near 0.25 V, so the
* unselected select device never sees a positive gate drive.
xovf vdd vof pd vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
