outmirror stage error at 2 and 20 uA

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 5u
xbias ibias vbn vcn vcp vcas vof vdd vss bias

* WINNER COPY
* As in the wta: a matched nfet pair with the copy cascoded from vcn.
iin vdd nref 2u
xr nref nref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm5 d5 nref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xk5 iwm vcn d5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vin iwout iwm 0

* PHASES
* ck0 tracks from 100 to 350 ns, then holds; the other ranks stay held.
vclk clk 0 pulse(0 {vdd} 100n 1n 1n 250n 10u)
xi1 clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_2
xi2 clkb vss vss vdd vdd ck0 sky130_fd_sc_hd__inv_2

* DEVICE UNDER TEST
xo iwout iwout_abs iwout_rel ck0 vss vss vss iout0 iout1 iout2 iout3 ia0 ir0 ir1 vss vbn vcp vdd vss outmirror

* LOADS
vhalf half 0 {vdd/2}
vo0 iout0 o0 0
xl0 o0 half vss readout
xl1 iout1 half vss readout
xl2 iout2 half vss readout
xl3 iout3 half vss readout
xla ia0 half vss readout
xlb ir0 half vss readout
xlc ir1 half vss readout

.include fixtures/readout.sp

.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )
let worst = 0
let levels_read = 0
foreach level 2e-6 20e-6
  alter iin dc = $level
  tran 1n 1.3u
  let reads_ok = 0
  read_at i(vin) 340n input reads_ok
  read_at i(vo0) 1.25u output reads_ok
  read_at v(iwout) 340n node reads_ok
  let error = (output - input)*1e6
  if input lt 1e-5
    echo "error_2u_ua = $&error"
    echo "iwout_2u_v = $&node"
  else
    echo "error_20u_ua = $&error"
    echo "iwout_20u_v = $&node"
  end
  set current = $curplot
  setplot const
  let worst = max(worst, abs({$current}.error))
  let levels_read = levels_read + ({$current}.reads_ok eq 3)
  setplot $current
end
setplot const
figure_if_read levels_read 2 worst 1e3 error_ua
echo "error_ua = $&error_ua"
.endc
.end
