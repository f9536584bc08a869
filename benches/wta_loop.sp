WTA winner loop and rejection pair loops, each broken between vcs and vcg

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd ibias 5u
xbias ibias vbn vcn vcp vcas vof vdd 0 bias

* HELD COLUMN CURRENTS
* cascoded lvt PMOS copies of bench-fed diodes stand for the column memories;
* the last case holds every column dark, so the floor cell is the winner
ic0 g0 0 2u
ic1 g1 0 1.5u
ic2 g2 0 1u
ic3 g3 0 0.5u
xh0 g0 in0 vcp vdd held_source
xh1 g1 in1 vcp vdd held_source
xh2 g2 in2 vcp vdd held_source
xh3 g3 in3 vcp vdd held_source

* NODE LOADS
* steering switch junctions, estimated
cl0 in0 0 15f
cl1 in1 0 15f
cl2 in2 0 15f
cl3 in3 0 15f

* WTA UNDER TEST
xwta in0 in1 in2 in3 iwout iwa iwr win0 win1 win2 win3 wg ws vbn vcn vdd 0 wta
xdec win0 win1 win2 win3 dhi0 dhi1 dhi2 dhi3 dlo0 dlo1 dlo2 dlo3 vbn vdd 0 decide
xod od iwout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ output mirror input
xoc iwout vcp od vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xad ad iwa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ flag copy inputs, as the pin's
xac iwa vcp ad vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrd rd iwr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrc iwr vcp rd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* WIRING LOADS
* wta is drawn inside rank_core, so its wiring lives here, rounded from the
* extracted core (152 fF on each input, 97 fF on the floor, 219 fF on the
* joined common node, split over its two sides of the loop break, 37 to 41 fF
* on the sense-copy cascode sources, 64 fF on their gate and 27 fF on the
* replica's).
cww0 in0 0 150f
cww1 in1 0 150f
cww2 in2 0 150f
cww3 in3 0 150f
cww4 xwta.floor 0 95f
cwwg wg 0 110f
cwws ws 0 110f
cwy0 xwta.y0 0 40f
cwy1 xwta.y1 0 40f
cwy2 xwta.y2 0 40f
cwy3 xwta.y3 0 40f
cwcc xwta.vcc 0 65f
cwya xwta.ya 0 27f

* REJECTION PARTS
* The pairs are opened inside reject, so its threshold mirror, flag stage and
* cascode level are taken from the cell file rather than from the cell.
.include ../cells/reject.spice

* ABSOLUTE PAIR UNDER TEST
* ia0 from an output-mirror copy, it0 drawn from its pin by the bench
xcas vcnr vbn vdd 0 reject_cascode
ia gi 0 4.5u
it0 pt0 0 5u
xha gi ia0 vcp vdd held_source
xta pt0 ia1 vdd 0 reject_threshold
xwa ia0 ia1 ag as vbn vcnr vdd 0 wta2
xfa ia0 ia1 vt0 vbn vdd 0 reject_flag

* RELATIVE PAIR UNDER TEST
ir0 gr0 0 2.5u
ir1 gr1 0 0
it1 pt1 0 2u
xhr0 gr0 ir0 vcp vdd held_source
xhr1 gr1 ir1 vcp vdd held_source
xtr pt1 ir1 vdd 0 reject_threshold
xwr ir0 ir1 rg rs vbn vcnr vdd 0 wta2
xfr ir0 ir1 vt1 vbn vdd 0 reject_flag

* FLAG LOADS
cv0 vt0 0 5f
cv1 vt1 0 5f

* LOOP BREAKS
* Voltage and current injected at the same point (Middlebrook), because the
* gates on vcg are no high impedance against the follower at the crossover.
vwx ws wx 0
vwv wy wx dc 0 ac 0
iwi 0 wy dc 0 ac 0
vwy wy wg 0
vax as ax 0
vav ay ax dc 0 ac 0
iai 0 ay dc 0 ac 0
vay ay ag 0
vrx rs rx 0
vrv ry rx dc 0 ac 0
iri 0 ry dc 0 ac 0
vry ry rg 0

.subckt held_source g out vcp vdd
xd g g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm s g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc out vcp s vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends held_source

.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )
* Verdicts start failed: a margin counts only when its crossing was found, and
* the figures are printed only when every loop of every case was read.
let pm_min = 180
let loops_read = 0
let flags_wrong = 0
let flags_read = 0

foreach case 2 20 10 0
  if $case eq 2
    alter ic0 dc = 2u
    alter ic1 dc = 1.5u
    alter ic2 dc = 1u
    alter ic3 dc = 0.5u
    alter ia dc = 4.5u
    alter ir0 dc = 2.5u
    alter ir1 dc = 0
  end
  if $case eq 20
    alter ic0 dc = 20u
    alter ic1 dc = 19.5u
    alter ic2 dc = 19u
    alter ic3 dc = 18.5u
    alter ia dc = 22u
    alter ir0 dc = 20u
    alter ir1 dc = 20u
  end
  if $case eq 0
    alter ic0 dc = 0
    alter ic1 dc = 0
    alter ic2 dc = 0
    alter ic3 dc = 0
    alter ia dc = 5.5u
    alter ir0 dc = 22u
    alter ir1 dc = 18.5u
  end
  if $case eq 10
    alter ic0 dc = 10u
    alter ic1 dc = 9.5u
    alter ic2 dc = 9u
    alter ic3 dc = 8.5u
    alter ia dc = 5.5u
    alter ir0 dc = 22u
    alter ir1 dc = 18.5u
  end

  op
  let half = 0.5 * v(vdd)
  let node_a = max(v(ia0), v(ia1))
  let node_r = max(v(ir0), v(ir1))
  echo "rejection_node_v_abs_$case = $&node_a"
  echo "rejection_node_v_rel_$case = $&node_r"
  if $case eq 2
    let good = (v(vt0) gt half) * (v(vt1) lt half)
  end
  if $case eq 20
    let good = (v(vt0) lt half) * (v(vt1) gt half)
  end
  if $case eq 10
    let good = (v(vt0) lt half) * (v(vt1) lt half)
  end
  if $case eq 0
    let good = (v(vt0) lt half) * (v(vt1) lt half)
  end
  set current = $curplot
  setplot const
  let flags_wrong = flags_wrong + 1 - {$current}.good
  let flags_read = flags_read + 1
  setplot $current

  foreach loop w a r
    alter v{$loop}v acmag = 1
    alter i{$loop}i acmag = 0
    ac dec 20 1k 10g
    let tv = -v({$loop}x)/v({$loop}y)
    set first = $curplot
    alter v{$loop}v acmag = 0
    alter i{$loop}i acmag = 1
    ac dec 20 1k 10g
    let ti = -i(v{$loop}x)/i(v{$loop}y)
    let tl = (ti * {$first}.tv - 1) / (ti + {$first}.tv + 2)
    let loop_ok = 0
    phase_margin tl pm dc_gain loop_ok
    alter i{$loop}i acmag = 0
    echo "loop_gain_{$loop}_$case = $&dc_gain"
    echo "phase_margin_{$loop}_$case = $&pm"
    set current = $curplot
    setplot const
    let pm_min = min(pm_min, {$current}.pm)
    let loops_read = loops_read + {$current}.loop_ok
    setplot $current
  end
end
figure_if_read loops_read 12 pm_min -180 phase_margin_deg
verdict flags_read 4 flags_wrong flags_correct
echo "loops_read = $&loops_read"
echo "phase_margin_deg = $&phase_margin_deg"
echo "flags_correct = $&flags_correct"
.endc
.end
