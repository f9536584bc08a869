matching: sensitivity of the WTA's matched pairs to threshold mismatch

* Winner on column 0 at each level, the other columns 0.5 to 1.5 uA below,
* held by kit PMOS copies of bench-fed diodes. For a degenerated input device
* or winner copy, a threshold shift dVt moves its current by
* I S dVt, with S = gm / (I (1 + (gm + gmb) R)) and R = 1/gds of the triode
* device under it. The triode device's own shift moves R by dVt / Vov.
* Read at the operating point, so the devices are those of the schematic.

vdd vdd 0 {vdd}
iref vdd ibias 5u
xbias ibias vbn vcn vcp vcas vof vdd 0 bias

ir0 pg0 0 20u
ir1 pg1 0 19.5u
ir2 pg2 0 19u
ir3 pg3 0 18.5u
xsrc0 pg0 in0 vcp vdd held_source
xsrc1 pg1 in1 vcp vdd held_source
xsrc2 pg2 in2 vcp vdd held_source
xsrc3 pg3 in3 vcp vdd held_source

xwta in0 in1 in2 in3 iwout iwa iwr win0 win1 win2 win3 vc vc vbn vcn vdd 0 wta
xdec win0 win1 win2 win3 dhi0 dhi1 dhi2 dhi3 dlo0 dlo1 dlo2 dlo3 vbn vdd 0 decide
xod od iwout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xoc iwout vcp od vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xad ad iwa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xac iwa vcp ad vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrd rd iwr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrc iwr vcp rd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

.subckt held_source g out vcp vdd
xd g g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm s g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc out vcp s vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends held_source

.control
set num_threads=1
let levels = vector(5)
compose levels values 2 5 10 18.5 20
let step = 0
foreach level 2 5 10 18p5 20
  let top = levels[step]*1e-6
  let step = step + 1
  alter ir0 dc = top
  alter ir1 dc = top - 0.5e-6
  alter ir2 dc = top - 1e-6
  alter ir3 dc = top - 1.5e-6
  op
  let id = @m.xwta.xm0.msky130_fd_pr__nfet_01v8[id]
  let gm = @m.xwta.xm0.msky130_fd_pr__nfet_01v8[gm]
  let gmb = @m.xwta.xm0.msky130_fd_pr__nfet_01v8[gmbs]
  let gds = @m.xwta.xr0.msky130_fd_pr__nfet_01v8[gds]
  let vov = @m.xwta.xr0.msky130_fd_pr__nfet_01v8[vgs] - @m.xwta.xr0.msky130_fd_pr__nfet_01v8[vth]
  let plain = gm/id
  let degenerated = gm/(id*(1 + (gm + gmb)/gds))
  let resistor_share = (gm + gmb)/(gds + gm + gmb)
  let copy = @m.xwta.xm5.msky130_fd_pr__nfet_01v8[id]
  let level_ua = id*1e6
  let copy_ua = copy*1e6
  let r_kohm = 1e-3/gds
  echo "input_ua_$level = $&level_ua"
  echo "copy_ua_$level = $&copy_ua"
  echo "input_gm_id_$level = $&plain"
  echo "input_gm_id_degenerated_$level = $&degenerated"
  echo "degeneration_kohm_$level = $&r_kohm"
  echo "degeneration_vov_$level = $&vov"
  echo "degeneration_share_$level = $&resistor_share"
  destroy all
end
.endc
.end
