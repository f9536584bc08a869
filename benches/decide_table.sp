WTA winner decision table through decide

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd ibias 5u
xbias ibias vbn vcn vcp vcas vof vdd 0 bias

* HELD COLUMN CURRENTS
* the cascoded lvt PMOS memories are stood in for by copies of bench-fed diodes
ir0 pg0 0 2u
ir1 pg1 0 1.5u
ir2 pg2 0 1u
ir3 pg3 0 0.5u
xsrc0 pg0 in0 vcp vdd held_source
xsrc1 pg1 in1 vcp vdd held_source
xsrc2 pg2 in2 vcp vdd held_source
xsrc3 pg3 in3 vcp vdd held_source

* NODE LOADS
* steering switch junctions, estimated
cl0 in0 0 15f
cl1 in1 0 15f
cl2 in2 0 15f
cl3 in3 0 15f

* OUTPUT MIRROR INPUT
xod od iwout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xoc iwout vcp od vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xad ad iwa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ flag copy inputs, as the pin's
xac iwa vcp ad vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrd rd iwr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrc iwr vcp rd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* DEVICES UNDER TEST
xwta in0 in1 in2 in3 iwout iwa iwr win0 win1 win2 win3 vc vc vbn vcn vdd 0 wta
xdec win0 win1 win2 win3 dhi0 dhi1 dhi2 dhi3 dlo0 dlo1 dlo2 dlo3 vbn vdd 0 decide

* WIRING LOADS
* wta is drawn inside rank_core, so its wiring lives here, rounded from the
* extracted core (152 fF on each input, 97 fF on the floor, 219 fF on the
* common node).
cww0 in0 0 150f
cww1 in1 0 150f
cww2 in2 0 150f
cww3 in3 0 150f
cww4 xwta.floor 0 95f
cwwg vc 0 110f
cwws vc 0 110f

* SEQUENCER INPUT LOADS
cd0 dhi0 0 5f
cd1 dhi1 0 5f
cd2 dhi2 0 5f
cd3 dhi3 0 5f
ce0 dlo0 0 5f
ce1 dlo1 0 5f
ce2 dlo2 0 5f
ce3 dlo3 0 5f

.subckt held_source g out vcp vdd
xd g g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm s g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc out vcp s vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends held_source


.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )
let margin_min = 1e3
let wrong = 0
let cases_run = 0
let tie_min = 1e3
let tie_wrong = 0
let ties_run = 0

* WINNER AND RUNNER-UP 0.5 UA APART, BOTH COLUMN ORDERS
foreach level 2 10 20
  let w = $level * 1e-6
  foreach order 0 1
    if $order eq 0
      alter ir0 dc = w
      alter ir1 dc = w - 0.5e-6
      alter ir2 dc = w - 1e-6
      alter ir3 dc = w - 1.5e-6
    else
      alter ir3 dc = w
      alter ir2 dc = w - 0.5e-6
      alter ir1 dc = w - 1e-6
      alter ir0 dc = w - 1.5e-6
    end
    op
    let half = 0.5 * v(vdd)
    let replica = @m.xdec.xr.msky130_fd_pr__nfet_01v8[id]
    let s0 = @m.xdec.xc0.xd.msky130_fd_pr__nfet_01v8[id]
    let s1 = @m.xdec.xc1.xd.msky130_fd_pr__nfet_01v8[id]
    let s2 = @m.xdec.xc2.xd.msky130_fd_pr__nfet_01v8[id]
    let s3 = @m.xdec.xc3.xd.msky130_fd_pr__nfet_01v8[id]
    if $order eq 0
      let winner = s0
      let runner = s1
      let node = v(in0)
      let good = (v(dhi0) gt half) * (v(dhi1) lt half) * (v(dhi2) lt half) * (v(dhi3) lt half)
    else
      let winner = s3
      let runner = s2
      let node = v(in3)
      let good = (v(dhi3) gt half) * (v(dhi2) lt half) * (v(dhi1) lt half) * (v(dhi0) lt half)
    end
    let over = 100 * (winner - 0.4 * replica) / replica
    let under = 100 * (0.4 * replica - runner) / replica
    let low = min(over, under)
    if $order eq 0
      let tail = 1e6 * @m.xwta.xt.msky130_fd_pr__nfet_01v8[id]
      let x = 1e6 * winner
      let y = 1e6 * runner
      let z = 1e6 * 0.4 * replica
      echo "tail_ua_$level = $&tail"
      echo "winner_sense_ua_$level = $&x"
      echo "runner_sense_ua_$level = $&y"
      echo "threshold_hi_ua_$level = $&z"
      echo "margin_winner_pct_$level = $&over"
      echo "margin_runner_pct_$level = $&under"
      echo "winner_node_v_$level = $&node"
      let ratio = 8 * winner / @m.xwta.xt.msky130_fd_pr__nfet_01v8[id]
      let share_hi = 100 * 0.4 * replica / winner
      let share_lo = 100 * 0.15 * replica / winner
      echo "copy_ratio_$level = $&ratio"
      echo "threshold_hi_share_pct_$level = $&share_hi"
      echo "threshold_lo_share_pct_$level = $&share_lo"
    end
    set case = $curplot
    setplot const
    let margin_min = min(margin_min, {$case}.low)
    let wrong = wrong + 1 - {$case}.good
    let cases_run = cases_run + 1
    setplot $case
  end
end
echo "decision_margin_pct = $&margin_min"
verdict cases_run 6 wrong decisions_correct
echo "decisions_correct = $&decisions_correct"
echo "winner_node_v = $&node"

* EXACT THREE- AND FOUR-WAY TIES
foreach level 2 10 20
  let w = $level * 1e-6
  foreach ways 3 4
    alter ir0 dc = w
    alter ir1 dc = w
    alter ir2 dc = w
    if $ways eq 4
      alter ir3 dc = w
    else
      alter ir3 dc = w - 1.5e-6
    end
    op
    let half = 0.5 * v(vdd)
    let replica = @m.xdec.xr.msky130_fd_pr__nfet_01v8[id]
    let s0 = @m.xdec.xc0.xd.msky130_fd_pr__nfet_01v8[id]
    let s1 = @m.xdec.xc1.xd.msky130_fd_pr__nfet_01v8[id]
    let s2 = @m.xdec.xc2.xd.msky130_fd_pr__nfet_01v8[id]
    let s3 = @m.xdec.xc3.xd.msky130_fd_pr__nfet_01v8[id]
    let low = min(min(s0, s1), s2)
    let good = (v(dlo0) gt half) * (v(dlo1) gt half) * (v(dlo2) gt half)
    if $ways eq 4
      let low = min(low, s3)
      let good = good * (v(dlo3) gt half)
    end
    let margin = 100 * (low - 0.15 * replica) / replica
    set case = $curplot
    setplot const
    let tie_min = min(tie_min, {$case}.margin)
    let tie_wrong = tie_wrong + 1 - {$case}.good
    let ties_run = ties_run + 1
    setplot $case
  end
end
verdict ties_run 6 tie_wrong ties_pass_low
echo "ties_pass_low = $&ties_pass_low"
echo "tie_margin_pct = $&tie_min"
.endc
.end
