column front end: pixel, column line and memory
.include fixtures/column.sp

vdd vdd 0 {vdd}
.param frame=2.75u

* BIAS
iref vdd ibias 5u
xbias ibias vbn vcn vcp vcas vof vdd 0 bias

* PHOTOCURRENT
* 20, 2, 0, 2, 0, 20 and 20 uA, one frame each. The current steps at the frame
* edge, so every sample starts from the park level of the frame before.
iph pd 0 pwl(0 20u 2.749u 20u 2.75u 2u 5.499u 2u 5.5u 0 8.249u 0 8.25u 2u 10.999u 2u 11u 0 13.749u 0 13.75u 20u)

* ROW AND PHASES
* Reset r0 to r3 raise smp and smpd, r4 smpd alone, then the output holds.
xrow 0 0 0 vdd vdd sel sky130_fd_sc_hd__inv_2
vsmp smpsrc 0 pulse(0 {vdd} 0 1n 1n 499n {frame})
vsmpd smpdsrc 0 pulse(0 {vdd} 0 1n 1n 624n {frame})
* exclusion 1 us into the hold of the last frame
vex exsrc 0 pwl(0 0 18.25u 0 18.251u {vdd} 19.249u {vdd} 19.25u 0)
xbsmp smpsrc 0 0 vdd vdd smp sky130_fd_sc_hd__buf_2
xbsmpd smpdsrc 0 0 vdd vdd smpd sky130_fd_sc_hd__buf_2
xbex exsrc 0 0 vdd vdd ex sky130_fd_sc_hd__buf_2

* COLUMN AND MEMORY
xcol col pd sel vcas vof vddsel vdd 0 column
vsel vdd vddsel 0 $ overflow current of the selected pixel
xmem col out ex smp smpd vcp vdd 0 colmem

* WIRE ESTIMATES
* colmem is drawn inside rank_core, so its own wire loads live here
cwms xmem.s 0 5f
cwmn xmem.n 0 10f
cwmg xmem.g 0 10f
cwmm xmem.m 0 5f
cwmo out 0 10f

* WTA INPUT STAND-IN
* One cell of the winner-take-all with its own follower and a 20-unit tail,
* so out sits at the winner-node level of the corner.
vout out win 0 $ held output current
xk win vcn d1 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1 d1 vc 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xf vdd win vc 0 sky130_fd_pr__nfet_03v3_nvt w=48 l=0.55 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ the wta follower, so out sits at the real winner level
xt vc vbn 0 0 sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
cwin win 0 30f $ wire and the other followers

.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )
save v(col) v(out) v(vdd) v(xmem.s) v(xmem.n) v(xcol.pdlit) i(vout) i(vsel)
tran 0.5n 19.25u
let iout = i(vout)*1e6
let iovf = i(vsel)*1e9
let reads_ok = 0

* SAMPLING LEVEL OF THE LINE
read_at v(col) 495n col_line_v_20ua reads_ok
read_at v(col) 3.245u col_line_v_2ua reads_ok

* HELD OUTPUT ERROR
read_at iout 2.65u held_20_first reads_ok
let held_reads = 0
read_at iout 5.4u held_2_after20 held_reads
read_at iout 10.9u held_2_afterdark held_reads
read_at iout 16.4u held_20_afterdark held_reads
read_at iout 18.15u held_20_after20 held_reads
let e1 = held_2_after20 - 2
let e2 = held_2_afterdark - 2
let e3 = held_20_afterdark - 20
let e4 = held_20_after20 - 20
echo "out_error_2ua_after20 = $&e1"
echo "out_error_2ua_afterdark = $&e2"
echo "out_error_20ua_afterdark = $&e3"
echo "out_error_20ua_after20 = $&e4"
let held = vector(4)
let held[0] = held_2_after20
let held[1] = held_2_afterdark
let held[2] = held_20_afterdark
let held[3] = held_20_after20
let held_expected = vector(4)
compose held_expected values 2 2 20 20
let every = vector(4)*0 + 1
worst_error held held_expected every worst
figure_if_read held_reads 4 worst 1e3 out_error
echo "out_error_ua = $&out_error"

* DROOP OVER 1.9 US
let droop_reads = 0
read_at iout 14.45u hold_start_20ua droop_reads
read_at iout 16.35u hold_end_20ua droop_reads
read_at iout 8.95u hold_start_2ua droop_reads
read_at iout 10.85u hold_end_2ua droop_reads
let droop20 = hold_end_20ua - hold_start_20ua
let droop2 = hold_end_2ua - hold_start_2ua
echo "droop_20ua = $&droop20"
echo "droop_2ua = $&droop2"
let hold_end = vector(2)
let hold_end[0] = hold_end_20ua
let hold_end[1] = hold_end_2ua
let hold_start = vector(2)
let hold_start[0] = hold_start_20ua
let hold_start[1] = hold_start_2ua
let both = vector(2)*0 + 1
worst_error hold_end hold_start both droop
figure_if_read droop_reads 4 droop 1e3 droop_figure
echo "droop_ua = $&droop_figure"

* EXCLUSION
read_at iout 19.05u excluded_ua reads_ok

* UNSELECTED LIT PIXEL AND OVERFLOW
window v(xcol.pdlit) min 100n 19.25u pd_unselected_v reads_ok
window iovf max 100n 19.25u overflow_na reads_ok
read_at v(out) 16.4u out_v_20ua reads_ok

* HOLD HEADROOM AT 20 UA
let vsdm = v(vdd) - v(xmem.s)
let vsdc = v(xmem.s) - v(xmem.n)
read_at vsdm 16.4u memory_vsd_v reads_ok
read_at vsdc 16.4u cascode_vsd_v reads_ok
echo "reads_ok = $&reads_ok"
.endc
.end
