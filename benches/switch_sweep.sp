switch overdrive and on-resistance over node levels
vdd vdd 0 {vdd}

* BIAS
iref vdd ibias 5u
xbias ibias vbn vcn vcp vcas vof vdd 0 bias

* SAMPLING SWITCHES IN PLACE
* The memory samples a DC photocurrent swept from 1 to 20 uA, which walks the
* gate, input and inner switches over their own node levels at the corner.
vsmp smp 0 {vdd}
vsmpd smpd 0 {vdd}
vex ex 0 0
xmem col out ex smp smpd vcp vdd 0 colmem
iph col 0 dc 2u
rout out 0 sky130_fd_pr__res_generic_m1 w=0.5 l=4

* WIRE ESTIMATES
* colmem is drawn inside rank_core, so its own wire loads live here
cwms xmem.s 0 5f
cwmn xmem.n 0 10f
cwmg xmem.g 0 10f
cwmm xmem.m 0 5f
cwmo out 0 10f

* OUTPUT SWITCH COPY
* Same devices and well tie as the output switch, 10 mV across it, swept over
* the input node levels of the winner-take-all, 0.2 to 1.1 V.
vlev lev 0 0.6
vdrop hi lev 10m
xon hi vdd lev 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xop hi 0 lev hi sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* GUARD SWITCH COPY
* Swept over the parked line, up to 0.3 V below the lowest sampling level.
vglev glev 0 0.6
vgdrop ghi glev 10m
xkn ghi vdd glev 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp ghi 0 glev ghi sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )

* GATE, INNER AND INPUT SWITCHES
save @m.xmem.xgn.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xmem.xgn.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xmem.xgn.msky130_fd_pr__nfet_01v8_lvt[gds]
save @m.xmem.xgp.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xmem.xgp.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xmem.xgp.msky130_fd_pr__pfet_01v8_lvt[gds]
save @m.xmem.xmn.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xmem.xmn.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xmem.xmn.msky130_fd_pr__nfet_01v8_lvt[gds]
save @m.xmem.xmp.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xmem.xmp.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xmem.xmp.msky130_fd_pr__pfet_01v8_lvt[gds]
save @m.xmem.xin.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xmem.xin.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xmem.xin.msky130_fd_pr__nfet_01v8_lvt[gds]
save @m.xmem.xip.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xmem.xip.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xmem.xip.msky130_fd_pr__pfet_01v8_lvt[gds]
save v(col) v(xmem.g)
dc iph 1u 20u 0.5u
gate_overdrive @m.xmem.xgn.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xmem.xgn.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xmem.xgp.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xmem.xgp.msky130_fd_pr__pfet_01v8_lvt[vth] gate_switch_overdrive_v
gate_overdrive @m.xmem.xmn.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xmem.xmn.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xmem.xmp.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xmem.xmp.msky130_fd_pr__pfet_01v8_lvt[vth] inner_switch_overdrive_v
gate_overdrive @m.xmem.xin.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xmem.xin.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xmem.xip.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xmem.xip.msky130_fd_pr__pfet_01v8_lvt[vth] input_switch_overdrive_v
gate_resistance @m.xmem.xgn.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xmem.xgp.msky130_fd_pr__pfet_01v8_lvt[gds] gate_switch_ron_kohm
gate_resistance @m.xmem.xmn.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xmem.xmp.msky130_fd_pr__pfet_01v8_lvt[gds] inner_switch_ron_kohm
gate_resistance @m.xmem.xin.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xmem.xip.msky130_fd_pr__pfet_01v8_lvt[gds] input_switch_ron_kohm
let gate_level_low = vecmin(v(xmem.g))
let gate_level_high = vecmax(v(xmem.g))
let line_level_low = vecmin(v(col))
echo "gate_level_low = $&gate_level_low"
echo "gate_level_high = $&gate_level_high"
echo "gate_switch_overdrive_v = $&gate_switch_overdrive_v"
set ov_gate = "$&gate_switch_overdrive_v"
echo "inner_switch_overdrive_v = $&inner_switch_overdrive_v"
set ov_inner = "$&inner_switch_overdrive_v"
echo "input_switch_overdrive_v = $&input_switch_overdrive_v"
set ov_input = "$&input_switch_overdrive_v"
echo "gate_switch_ron_kohm = $&gate_switch_ron_kohm"
echo "inner_switch_ron_kohm = $&inner_switch_ron_kohm"
echo "input_switch_ron_kohm = $&input_switch_ron_kohm"
let guard_low = line_level_low - 0.3
set guardlow = "$&guard_low"
set guardhigh = "$&gate_level_high"

* OUTPUT SWITCH
save @m.xon.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xon.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xop.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xop.msky130_fd_pr__pfet_01v8_lvt[vth] i(vdrop)
dc vlev 0.2 1.1 0.01
gate_overdrive @m.xon.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xon.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xop.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xop.msky130_fd_pr__pfet_01v8_lvt[vth] output_switch_overdrive_v
let rout = 10/abs(i(vdrop))*1e-3
let output_switch_ron_kohm = vecmax(rout)*1e-3
echo "output_switch_overdrive_v = $&output_switch_overdrive_v"
set ov_output = "$&output_switch_overdrive_v"
echo "output_switch_ron_kohm = $&output_switch_ron_kohm"

* GUARD SWITCH
save @m.xkn.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xkn.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xkp.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xkp.msky130_fd_pr__pfet_01v8_lvt[vth]
dc vglev $guardlow $guardhigh 0.01
gate_overdrive @m.xkn.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xkn.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xkp.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xkp.msky130_fd_pr__pfet_01v8_lvt[vth] guard_switch_overdrive_v
echo "guard_switch_overdrive_v = $&guard_switch_overdrive_v"
set ov_guard = "$&guard_switch_overdrive_v"

* LOWEST OVERDRIVE OF ALL SWITCHES
* The figures live in different plots, so they are carried as variables.
let lowest = min($ov_gate, $ov_inner)
let lowest = min(lowest, $ov_input)
let lowest = min(lowest, $ov_output)
let lowest = min(lowest, $ov_guard)
echo "overdrive_min_v = $&lowest"
.endc
.end
