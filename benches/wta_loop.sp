WTA winner loop stability, loop broken between vcs and vcg

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd ibias 5u
xbias ibias vbn vcn vcp vcas vdd 0 bias

* HELD COLUMN CURRENTS
* each memory is a cascoded lvt PMOS whose gate is set by a diode replica
ir0 pg0 0 20u
ir1 pg1 0 19.5u
ir2 pg2 0 10u
ir3 pg3 0 2u
xd0 pg0 pg0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd1 pg1 pg1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd2 pg2 pg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd3 pg3 pg3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs0 ps0 pg0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs1 ps1 pg1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2 ps2 pg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs3 ps3 pg3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc0 in0 vcp ps0 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc1 in1 vcp ps1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc2 in2 vcp ps2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc3 in3 vcp ps3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NODE LOADS
* steering switch junctions and the exclusion latch input, estimated
cl0 in0 0 15f
cl1 in1 0 15f
cl2 in2 0 15f
cl3 in3 0 15f

* OUTPUT MIRROR DIODE
xo iwout iwout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DEVICE UNDER TEST
xwta in0 in1 in2 in3 iwout vcg vcs vbn vcn vdd 0 wta

* LOOP BREAK
* Voltage and current injection at the same point (Middlebrook), because the gates on
* vcg are not a high impedance against the follower output at the unity-gain frequency.
vmx vcs nx 0
vinj ny nx dc 0 ac 1
iinj 0 ny dc 0 ac 0
vmy ny vcg 0

.control
set num_threads=1
let cases = 3
let win = vector(3)
let run = vector(3)
compose win values 2u 20u 22u
compose run values 1.5u 19.5u 21.5u
let k = 0
while k < cases
  alter ir0 dc = win[k]
  alter ir1 dc = run[k]
  alter ir2 dc = run[k] - 1u
  alter ir3 dc = run[k] - 1.5u
  op
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 40 10 10g
  let tv = -v(vcs)/v(vcg)
  set first = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 40 10 10g
  let ti = -i(vmx)/i(vmy)
  let tl = (ti * {$first}.tv - 1)/(ti + {$first}.tv + 2)
  let mag = abs(tl)
  let phase = 180/pi*cph(tl)
  meas ac ugf when mag = 1 fall = 1
  meas ac phu find phase at = ugf
  print real(tl[0]) mag[0] phase[0] ugf phu
  let k = k + 1
end
.endc
.end
