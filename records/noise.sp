noise: held-current noise of a column memory at 10 uA, estimated

* The memory samples with smp and smpd high, its gate joined to its drain, so
* the gate-voltage noise that the hold capacitor freezes is the diode
* connection's noise integrated over its own bandwidth. Times gm it is the
* rms error of the held current. ngspice devices are silent in transient, so
* this is an estimate from .noise at the sampling operating point.

vdd vdd 0 {vdd}
iref 0 ibias 5u
xbias ibias vbn vcn vcp vcas vof vdd 0 bias

* SAMPLING STATE
vsmp smp 0 {vdd}
vsmpd smpd 0 {vdd}
vex ex 0 0
icol col 0 dc 10u ac 1
xmem col out ex smp smpd vcp vdd 0 colmem
vout out 0 0.5

.control
set num_threads=1
op
let gm = @m.xmem.xm.msky130_fd_pr__pfet_01v8_lvt[gm]
let id = @m.xmem.xm.msky130_fd_pr__pfet_01v8_lvt[id]
noise v(xmem.g) icol dec 50 1 10g
setplot noise2
let vg_rms = onoise_total
let held_noise_na = op1.gm*vg_rms*1e9
let gm_us = op1.gm*1e6
let memory_ua = abs(op1.id)*1e6
echo "memory_ua = $&memory_ua"
echo "gm_us = $&gm_us"
let gate_noise_uv = vg_rms*1e6
echo "gate_noise_uv = $&gate_noise_uv"
echo "held_noise_na = $&held_noise_na"
.endc
.end
