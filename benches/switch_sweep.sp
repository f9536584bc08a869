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

* GATE, INNER AND INPUT SWITCHES
save @m.xmem.xgn.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xmem.xgn.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xmem.xgn.msky130_fd_pr__nfet_01v8_lvt[gds]
save @m.xmem.xgp.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xmem.xgp.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xmem.xgp.msky130_fd_pr__pfet_01v8_lvt[gds]
save @m.xmem.xmn.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xmem.xmn.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xmem.xmn.msky130_fd_pr__nfet_01v8_lvt[gds]
save @m.xmem.xmp.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xmem.xmp.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xmem.xmp.msky130_fd_pr__pfet_01v8_lvt[gds]
save @m.xmem.xin.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xmem.xin.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xmem.xin.msky130_fd_pr__nfet_01v8_lvt[gds]
save @m.xmem.xip.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xmem.xip.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xmem.xip.msky130_fd_pr__pfet_01v8_lvt[gds]
save v(col) v(xmem.g)
dc iph 1u 20u 0.5u
let ovgn = abs(@m.xmem.xgn.msky130_fd_pr__nfet_01v8_lvt[vgs]) - abs(@m.xmem.xgn.msky130_fd_pr__nfet_01v8_lvt[vth])
let ovgp = abs(@m.xmem.xgp.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xmem.xgp.msky130_fd_pr__pfet_01v8_lvt[vth])
let ovmn = abs(@m.xmem.xmn.msky130_fd_pr__nfet_01v8_lvt[vgs]) - abs(@m.xmem.xmn.msky130_fd_pr__nfet_01v8_lvt[vth])
let ovmp = abs(@m.xmem.xmp.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xmem.xmp.msky130_fd_pr__pfet_01v8_lvt[vth])
let ovin = abs(@m.xmem.xin.msky130_fd_pr__nfet_01v8_lvt[vgs]) - abs(@m.xmem.xin.msky130_fd_pr__nfet_01v8_lvt[vth])
let ovip = abs(@m.xmem.xip.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xmem.xip.msky130_fd_pr__pfet_01v8_lvt[vth])
let ovgate = (ovgn gt ovgp)*ovgn + (ovgn le ovgp)*ovgp
let ovinner = (ovmn gt ovmp)*ovmn + (ovmn le ovmp)*ovmp
let ovinput = (ovin gt ovip)*ovin + (ovin le ovip)*ovip
let rgate = 1e-3/(@m.xmem.xgn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xmem.xgp.msky130_fd_pr__pfet_01v8_lvt[gds])
let rinner = 1e-3/(@m.xmem.xmn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xmem.xmp.msky130_fd_pr__pfet_01v8_lvt[gds])
let rinput = 1e-3/(@m.xmem.xin.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xmem.xip.msky130_fd_pr__pfet_01v8_lvt[gds])
let gate_level_low = vecmin(v(xmem.g))
let gate_level_high = vecmax(v(xmem.g))
let line_level_low = vecmin(v(col))
let gate_switch_overdrive_v = vecmin(ovgate)
let inner_switch_overdrive_v = vecmin(ovinner)
let input_switch_overdrive_v = vecmin(ovinput)
let gate_switch_ron_kohm = vecmax(rgate)
let inner_switch_ron_kohm = vecmax(rinner)
let input_switch_ron_kohm = vecmax(rinput)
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
let ovon = abs(@m.xon.msky130_fd_pr__nfet_01v8_lvt[vgs]) - abs(@m.xon.msky130_fd_pr__nfet_01v8_lvt[vth])
let ovop = abs(@m.xop.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xop.msky130_fd_pr__pfet_01v8_lvt[vth])
let ovout = (ovon gt ovop)*ovon + (ovon le ovop)*ovop
let rout = 10/abs(i(vdrop))*1e-3
let output_switch_overdrive_v = vecmin(ovout)
let output_switch_ron_kohm = vecmax(rout)*1e-3
echo "output_switch_overdrive_v = $&output_switch_overdrive_v"
set ov_output = "$&output_switch_overdrive_v"
echo "output_switch_ron_kohm = $&output_switch_ron_kohm"

* GUARD SWITCH
save @m.xkn.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xkn.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xkp.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xkp.msky130_fd_pr__pfet_01v8_lvt[vth]
dc vglev $guardlow $guardhigh 0.01
let ovkn = abs(@m.xkn.msky130_fd_pr__nfet_01v8_lvt[vgs]) - abs(@m.xkn.msky130_fd_pr__nfet_01v8_lvt[vth])
let ovkp = abs(@m.xkp.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xkp.msky130_fd_pr__pfet_01v8_lvt[vth])
let ovguard = (ovkn gt ovkp)*ovkn + (ovkn le ovkp)*ovkp
let guard_switch_overdrive_v = vecmin(ovguard)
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
