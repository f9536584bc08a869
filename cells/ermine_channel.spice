.subckt ermine_channel col0 col1 col2 col3 ibias it0 it1 iout0 iout1 iout2 iout3 vt0 vt1
+ dhi0 dhi1 dhi2 dhi3 dlo0 dlo1 dlo2 dlo3 smp smpd ck0 ck1 ck2 ck3 ex0 ex1 ex2 ex3 r1en
+ vcas vof vdd vss

xbias ibias vbn vcn vcp vcas vof vdd vss bias

xcore col0 col1 col2 col3 iwout iwout_abs iwout_rel win0 win1 win2 win3 ex0 ex1 ex2 ex3 smp smpd vcp vbn vcn vdd vss rank_core

xdecide win0 win1 win2 win3 dhi0 dhi1 dhi2 dhi3 dlo0 dlo1 dlo2 dlo3 vbn vdd vss decide

xout iwout iwout_abs iwout_rel ck0 ck1 ck2 ck3 iout0 iout1 iout2 iout3 ia0 ir0 ir1 r1en vbn vcp vdd vss outmirror

xreject ia0 ir0 ir1 it0 it1 vt0 vt1 vbn vcp vdd vss reject
.ends ermine_channel
