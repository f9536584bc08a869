Sequencer in d_cosim alone: two scripted frames at a 4 MHz clock

.include fixtures/sequencer.sp

vdd vdd 0 {vdd}

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 100n 2n 2n 123n 250n)
xclk1 clk_src 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2
xclk2 clk_b 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* CONTROL
* Frame A (h = 4) starts at 850 ns and ends at 3600 ns; frame B (h = 2) runs
* from 3850 ns to 6100 ns, since start is held over the idle cycle. An h = 2
* frame is nine cycles, as vt1 is taken two cycles after r1en.
vrst rst_src 0 pwl(0 0 300n 0 302n {vdd})
vstart start_src 0 pwl(0 0 700n 0 702n {vdd} 3950n {vdd} 3952n 0)
vh1 h1_src 0 pwl(0 {vdd} 3700n {vdd} 3702n 0)
vh0 h0_src 0 {vdd}
xbrst rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
xbstart start_src 0 0 vdd vdd start sky130_fd_sc_hd__buf_2
xbh1 h1_src 0 0 vdd vdd h1 sky130_fd_sc_hd__buf_2
xbh0 h0_src 0 0 vdd vdd h0 sky130_fd_sc_hd__buf_2

* DECISIONS
* Each rank's pattern arrives 40 ns after the previous rise of ckn, so only a
* capture at that edge gives the expected codes: 2, 1, 0 and none in frame A
* (dhi over dlo, an excluded dhi, lowest number first), 3 and none in frame B.
vdhi0 dhi0_src 0 pwl(0 0 2390n 0 2392n {vdd} 2890n {vdd} 2892n 0)
vdhi1 dhi1_src 0 0
vdhi2 dhi2_src 0 pwl(0 0 1650n 0 1652n {vdd} 2390n {vdd} 2392n 0)
vdhi3 dhi3_src 0 pwl(0 0 2390n 0 2392n {vdd} 2890n {vdd} 2892n 0 3390n 0 3392n {vdd})
vdlo0 dlo0_src 0 pwl(0 0 1650n 0 1652n {vdd} 1890n {vdd} 1892n 0)
vdlo1 dlo1_src 0 pwl(0 0 1650n 0 1652n {vdd} 2390n {vdd} 2392n 0)
vdlo2 dlo2_src 0 pwl(0 0 1650n 0 1652n {vdd} 1890n {vdd} 1892n 0)
vdlo3 dlo3_src 0 pwl(0 0 1650n 0 1652n {vdd} 2390n {vdd} 2392n 0)
xbdhi0 dhi0_src 0 0 vdd vdd dhi0 sky130_fd_sc_hd__buf_2
xbdhi1 dhi1_src 0 0 vdd vdd dhi1 sky130_fd_sc_hd__buf_2
xbdhi2 dhi2_src 0 0 vdd vdd dhi2 sky130_fd_sc_hd__buf_2
xbdhi3 dhi3_src 0 0 vdd vdd dhi3 sky130_fd_sc_hd__buf_2
xbdlo0 dlo0_src 0 0 vdd vdd dlo0 sky130_fd_sc_hd__buf_2
xbdlo1 dlo1_src 0 0 vdd vdd dlo1 sky130_fd_sc_hd__buf_2
xbdlo2 dlo2_src 0 0 vdd vdd dlo2 sky130_fd_sc_hd__buf_2
xbdlo3 dlo3_src 0 0 vdd vdd dlo3 sky130_fd_sc_hd__buf_2

* FLAGS
* vt0 is right only around 2350 ns (a cycle after the end of rank 0 in frame A); vt1 is wrong
* until 2750 ns in frame A, past r1en at 2600 ns, and high around 6100 ns in
* frame B.
vvt0 vt0_src 0 pwl(0 0 2200n 0 2202n {vdd} 2500n {vdd} 2502n 0)
vvt1 vt1_src 0 pwl(0 0 1000n 0 1002n {vdd} 2750n {vdd} 2752n 0 5950n 0 5952n {vdd} 6250n {vdd} 6252n 0)
xbvt0 vt0_src 0 0 vdd vdd vt0 sky130_fd_sc_hd__buf_2
xbvt1 vt1_src 0 0 vdd vdd vt1 sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xseq clk rst_n start h1 h0 dhi0 dhi1 dhi2 dhi3 dlo0 dlo1 dlo2 dlo3 vt0 vt1
+ smp smpd ckp ckn ck0 ck1 ck2 ck3 ex0 ex1 ex2 ex3 r1en
+ code0_1 code0_0 code1_1 code1_0 code2_1 code2_0 code3_1 code3_0
+ valid0 valid1 valid2 valid3 abs_reject rel_reject rel_valid done vdd 0 sequencer

* PHASE LOADS
* switch gates of four columns on the sampling phases, one rank's gates elsewhere
csmp smp 0 60f
csmpd smpd 0 60f
cckp ckp 0 20f
cckn ckn 0 20f
cck0 ck0 0 20f
cck1 ck1 0 20f
cck2 ck2 0 20f
cck3 ck3 0 20f
cex0 ex0 0 20f
cex1 ex1 0 20f
cex2 ex2 0 20f
cex3 ex3 0 20f
cr1en r1en 0 20f

.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )
save vdd clk smp smpd ckp ckn ck0 ck1 ck2 ck3 ex0 ex1 ex2 ex3 r1en
+ code0_1 code0_0 code1_1 code1_0 code2_1 code2_0 code3_1 code3_0
+ valid0 valid1 valid2 valid3 abs_reject rel_reject rel_valid done
tran 1n 6400n
linearize
let half = 0.5*v(vdd)[0]

* PULSE COUNTS
count_rises v(clk) half clk_rises
count_rises v(smp) half smp_pulses
count_rises v(ckp) half ckp_pulses
count_rises v(ckn) half ckn_pulses
let up = v(ckn) gt half
let ckn_high_ns = mean(up)*length(up)
let ckn_width_ns = ckn_high_ns/ckn_pulses
count_rises v(ck0) half ck0_pulses
count_rises v(ck3) half ck3_pulses

* TIMING
let found = 0
crossing v(smp) half rise 1 0 smp_rise_a found
crossing v(done) half rise 1 0 done_rise_a found
crossing v(smp) half rise 2 0 smp_rise_b found
crossing v(done) half rise 2 0 done_rise_b found
crossing v(ckp) half fall 1 0 ckp_fall found
crossing v(ckn) half rise 1 0 ckn_rise found
let frame_a_ns = (done_rise_a - smp_rise_a)*1e9
let frame_b_ns = (done_rise_b - smp_rise_b)*1e9
let gap_ns = (ckn_rise - ckp_fall)*1e9

* RESULTS
* read 100 ns after done in frame A and 150 ns after done in frame B
let ta = 3700
let tb = 6250
let codes_a = 1000*(2*(v(code0_1)[ta] gt half) + (v(code0_0)[ta] gt half)) + 100*(2*(v(code1_1)[ta] gt half) + (v(code1_0)[ta] gt half)) + 10*(2*(v(code2_1)[ta] gt half) + (v(code2_0)[ta] gt half)) + 2*(v(code3_1)[ta] gt half) + (v(code3_0)[ta] gt half)
let codes_b = 1000*(2*(v(code0_1)[tb] gt half) + (v(code0_0)[tb] gt half)) + 100*(2*(v(code1_1)[tb] gt half) + (v(code1_0)[tb] gt half)) + 10*(2*(v(code2_1)[tb] gt half) + (v(code2_0)[tb] gt half)) + 2*(v(code3_1)[tb] gt half) + (v(code3_0)[tb] gt half)
let valid_a = (v(valid0)[ta] gt half) + 2*(v(valid1)[ta] gt half) + 4*(v(valid2)[ta] gt half) + 8*(v(valid3)[ta] gt half)
let valid_b = (v(valid0)[tb] gt half) + 2*(v(valid1)[tb] gt half) + 4*(v(valid2)[tb] gt half) + 8*(v(valid3)[tb] gt half)
let ex_a = (v(ex0)[ta] gt half) + 2*(v(ex1)[ta] gt half) + 4*(v(ex2)[ta] gt half) + 8*(v(ex3)[ta] gt half)
let ex_b = (v(ex0)[tb] gt half) + 2*(v(ex1)[tb] gt half) + 4*(v(ex2)[tb] gt half) + 8*(v(ex3)[tb] gt half)
* flags as r1en, abs_reject, rel_reject, rel_valid, done
let flags_a = 10000*(v(r1en)[ta] gt half) + 1000*(v(abs_reject)[ta] gt half) + 100*(v(rel_reject)[ta] gt half) + 10*(v(rel_valid)[ta] gt half) + (v(done)[ta] gt half)
let flags_b = 10000*(v(r1en)[tb] gt half) + 1000*(v(abs_reject)[tb] gt half) + 100*(v(rel_reject)[tb] gt half) + 10*(v(rel_valid)[tb] gt half) + (v(done)[tb] gt half)

* VERDICT
* counts come from mean times length, so they are compared within half a unit
let ok = found eq 6
let counts = vector(5)
compose counts values 6 6 2 2 1
let seen = vector(5)
compose seen values $&ckn_pulses $&ckp_pulses $&smp_pulses $&ck0_pulses $&ck3_pulses
if vecmax(abs(seen - counts)) gt 0.5
  let ok = 0
end
if abs(frame_a_ns - 2750) gt 5 or abs(frame_b_ns - 2250) gt 5
  let ok = 0
end
if abs(ckn_width_ns - 125) gt 5 or abs(gap_ns - 125) gt 5
  let ok = 0
end
let results = vector(8)
compose results values 2100 7 7 11011 3100 1 8 111
let seen = vector(8)
compose seen values $&codes_a $&valid_a $&ex_a $&flags_a $&codes_b $&valid_b $&ex_b $&flags_b
if vecmax(abs(seen - results)) gt 0.5
  let ok = 0
end

print clk_rises smp_pulses ckp_pulses ckn_pulses ck0_pulses ck3_pulses
print ckn_width_ns gap_ns frame_a_ns frame_b_ns
print codes_a valid_a ex_a flags_a codes_b valid_b ex_b flags_b
print ok
.endc
.end
