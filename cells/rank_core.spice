.subckt rank_core col0 col1 col2 col3 iwout iwa iwr win0 win1 win2 win3 ex0 ex1 ex2 ex3 smp smpd vcp vbn vcn vdd vss

* COLUMN MEMORIES
xmem0 col0 in0 ex0 smp smpd vcp vdd vss colmem
xmem1 col1 in1 ex1 smp smpd vcp vdd vss colmem
xmem2 col2 in2 ex2 smp smpd vcp vdd vss colmem
xmem3 col3 in3 ex3 smp smpd vcp vdd vss colmem

* WINNER-TAKE-ALL
* The M1 gates and the follower sources are one node here.
xwta in0 in1 in2 in3 iwout iwa iwr win0 win1 win2 win3 common common vbn vcn vdd vss wta
.ends rank_core
