# Design failures

Each entry gives the failure, its cause and the fix.

## Output mirror copies read high at fast_hot

The first `outmirror` took its diode gate below an input cascode biased from a fixed `vcp`. Whenever the diode's Vsg was small the cascode sat in triode, so the diode and the copies worked at different Vsd, and at fast_hot the held outputs read 0.12 to 0.46 uA high. No fixed `vcp` kept both devices saturated from 2 to 20 uA at every corner. A plain diode with a self-cascode pair in each copy was tried next and still read 0.65 uA high at fast_hot and 20 uA, because the diode's Vsd (its Vsg, 0.3 V in weak inversion) and the copies' (half the supply) differ by up to 0.7 V.

The fix drives the input cascode gate from a native follower of the diode gate, about 0.2 V down, so the saturation window moves with the diode's Vsg, and each rank samples that cascode gate together with the mirror gate. Every copy's lower device then holds the diode's own Vsd. The cell's `vcp` port was replaced by `vbn`, which biases the follower. The `outmirror_stage` bench now reads 0.010 and 0.028 uA at tt, 0.005 and 0.001 uA at slow_cold, and 0.046 and 0.125 uA at fast_hot, at 2 and 20 uA (schematic).

## Slow and ringing re-resolution at 2 uA

In the first channel runs the last rank of a frame with a 2 uA column read 1.34 uA, and `accuracy` missed its row (0.66 uA at tt). After the previous winner was excluded, the WTA took about 300 ns to settle, longer than the 250 ns before the output holds. Two faults added up. The floor cell had no capacitor on its node while each column node carries 0.3 pF, so the floor won first, and its own loop, never opened by the loop bench, rang with a period near 16 ns. Meanwhile the excluded winner's node discharged only through its own input device.

The floor node now has the same 0.3 pF as the column nodes, and `wta_loop` opens the loop with every column dark (floor winner, 76 to 81 deg). Each `colmem` pulls its WTA input to ground while it is excluded. The 2 uA column now wins within about 160 ns, and `accuracy` reads 0.066 uA at tt (schematic).

## Outputs held before the WTA settled at slow_cold

With the first phase table, rank k's output tracked only during h0, which ends 250 ns after the exclusion of the previous winner. At slow_cold a 2 uA runner-up needs about 215 ns to win (the node swings 0.77 V on about 0.45 pF), so the output mirror was still slewing when it held, and `accuracy` read 0.53 uA at slow_cold. The sequencer now holds `ck[k]` through h0 and h1 and drops it as `ckn` rises. The output then has 375 ns after the exclusion, the WTA still changes only at the fall of `ckn`, and `accuracy` reads 0.085 uA at slow_cold (schematic).

## Relative flag wrong at slow_cold

Two faults. The switch that joins the rank-1 copy to the relative compare was a standard pfet gated to ground, and the `ir1` node sits near 1.1 V at slow_cold, so it barely conducted. It is now a low-threshold transmission gate, with an nfet dump. Second, once the copy joins, the relative WTA must move its node about 1 V with a net current of only the 0.5 uA test margin, which took 350 ns at slow_cold against the 250 ns that the sequencer allowed. `vt1` is now registered two cycles after `r1en`, so an h = 2 frame takes eight cycles (2.0 us). `flags` is met at all three corners (schematic).

## Column memory error at fast_hot

Once the `column` fixture's stand-in for the WTA input carried the real follower (W 48, L 0.55), its output sat at the real winner level (0.45 V at fast_hot with 20 uA, against 0.62 V before) and the held error at fast_hot rose from 0.118 to 0.134 uA, over the 0.12 uA line of the column memory. The error is +0.10 to +0.13 uA at both 2 and 20 uA. Device currents read at the end of the sample and in the hold (20 uA, fast_hot) show the memory transistor itself carrying 0.13 uA more in the hold. Its drain node moves 13 mV when the cascode's drain steps from the column line (1.30 V) to the WTA input (0.45 V), and the hold gate moves 0.2 mV. The cascode (W 40, L 1) has too little gain at 105 C.

Attempts, each on the `column` deck at fast_hot (schematic):
- Output switch `xon`/`xop` at L 0.5, to cut its leakage during the sample: 0.127 uA. The leakage is a small part.
- The selected photodiode shrunk to 1 um2, and the unselected select devices shrunk to one: no change (0.133 uA). Dark current and line leakage are ruled out.
- Cascode at W 80, L 2: 0.080 uA at 20 uA, but 0.226 uA at 2 uA and droop 0.052 uA, so the row is missed by more.

After these three attempts the cell was left unchanged and the row stood in `signoff/pending`. The channel's `output_accuracy` is met with margin (0.161 uA at fast_hot before this change).

A fourth attempt searched the cascode's W and L with its bias replica `xcpc` scaled to the same current density and the replica resistor `xrcp` from l=70 to 94 (`signoff sim` of `column`, schematic). No geometry met the row: the best read 0.1236 uA (W 30, L 1, `xrcp` l=82) and 0.124 uA (W 24, L 1, `xrcp` l=88) at fast_hot. Two errors trade against each other there. At 20 uA the memory has only 0.37 V across it against a saturation voltage of 0.34 V, so the 13 mV drain step costs 0.12 uA, and a longer cascode or a larger `xrcp` helps. At 2 uA after a 20 uA frame the sample has not settled when `smp` falls: the memory still carries 2.07 uA at the end of the 250 ns sample, and a larger cascode slows it further. With the sample stretched to 500 ns in a copy of the deck, the 2 uA error fell to 0.072 to 0.078 uA.

The fix is the plan's own remedy for a sample that cannot settle in r0 and r1. The reset is now three cycles, `smp` is high for 500 ns and a frame with h = 4 takes 2.75 us, still at the 4 MHz clock. With the replica resistor `xrcp` at l=88 (0.44 V across the memory) the `column` error reads 0.013, 0.072 and 0.094 uA at tt, slow_cold and fast_hot (schematic), against 0.129 uA at fast_hot with l=78. A longer `xrcp` helps fast_hot further (0.089 uA at l=90) but leaves the cascode less source-drain voltage at slow_cold (0.29 V), so l=88 was kept.

## Output mirror error at fast_hot

With the follower-driven input cascode (above), `outmirror_stage` still read +0.125 uA at fast_hot with 20 uA, just over the 0.12 uA line of the output mirror. The copies' outputs sit at half the supply (0.99 V) while the diode's cascode drain sits at `iwout` (1.43 V), so the copies' lower devices see a slightly different Vsd through the finite gain of the L 1 cascodes, and the L 1 mirror devices turn that into current at 105 C.

Attempts on the `outmirror_stage` deck (schematic):
- Diode cascode and copy cascodes at W 80, L 2: 0.067 uA at 20 uA, but -0.49 uA at 2 uA, because the follower's window no longer fits the longer cascode.
- Diode and copy devices at W 20, L 2 (same W/L, half the output conductance), cascodes unchanged: 0.016 and 0.085 uA at fast_hot, 0.009 and 0.014 uA at tt, 0.011 and 0.002 uA at slow_cold (2 and 20 uA), with `iwout` at 0.707 V at slow_cold and 20 uA. This is the fix.

## Near ties decided early on the extracted core

On the first drawn core, `tie_spacing` read d* of 0.041, 0.094 and 0.156 uA at tt, slow_cold and fast_hot, against about 0.05 uA on the schematic, and each corner favoured one column: column 3 at slow_cold, column 1 at fast_hot. The sequencer registers the decisions 375 ns after the memories' outputs open, and a near tie has not settled by then. Unequal wiring on the WTA inputs (122 to 149 fF, growing with the column number, plus 26 to 37 fF between neighbouring inputs) and on the hold nodes gives one column a head start. On the core with shielded hold nodes (second attempt below, 0.125 uA at slow_cold), the same search with the decisions read 1.1 us later gave 0.044 uA, and with every coupling of the WTA inputs moved to ground it gave 0.066 uA (both by ngspice on edited copies of the extracted netlist).

Attempts, each with `signoff sim` of `tie_spacing` on the extracted core:
- Sense copies cascoded (C1 in `doc/design_review.rst`): 0.016, 0.025 and 0.009 uA on the schematic; 0.038, 0.078 and 0.069 uA extracted.
- Hold nodes shielded by vdd tracks and routed alike in every column: the held gates of columns 1 and 3 now agree within 0.08 mV (0.43 mV before) and the extracted accuracy at fast_hot falls from 0.448 to 0.232 uA, but d* reads 0.050, 0.125 and 0.138 uA, since the WTA inputs still differ.
- WTA inputs balanced in `layout/wta.tcl` and `layout/rank_core.tcl`: vss shields between the input trunks and between their channel tracks, and every input and column-line track drawn to the same length. The four inputs now carry 152.0 to 152.6 fF of wiring (124 to 152 fF before), neighbouring inputs couple by 1.6 fF (29 to 40 fF before), and the column lines carry 82.2 to 82.9 fF (49 to 77 fF before). d* reads 0.019, 0.041 and 0.025 uA at tt, slow_cold and fast_hot on the extracted core, inside its 0.05 uA line, and 0.031, 0.031 and 0.025 uA with the smaller winner-node capacitors below. This is the fix.

## Late re-resolution at slow_cold on the extracted core

Once the WTA inputs carried their drawn wiring (0.15 pF each, on top of 0.29 pF of MIM), a 2 uA runner-up at slow_cold had not finished winning when its output was held. `accuracy` read the 2 uA outputs up to 0.23 uA low there (1.77 to 1.89 uA), and the relative flag of a lone 2.5 uA peak (frame 6 of `flags`) was raised, a miss of the `flags` row at slow_cold. The winner-node capacitors were sized for 0.3 pF a node with 10 fF of estimated wiring. They are now 9 um a side, so that a node holds about 0.32 pF with its wiring, and the loop benches carry the extracted loads (`wta_loop` 53.6 deg at fast_hot, 51.2 deg at ff, 1.98 V, -40 C, schematic with those loads). On the extracted core `flags` is met at every corner and `accuracy` reads 0.130 uA at slow_cold, with its 2 uA outputs at 1.99 to 2.02 uA (`signoff run signoff/ermine.toml`).

## Model parameters read low from a shared bias

The first `model` bench ran its three column sets (ascending, descending and a near tie) as three cores in one deck, all fed from one `bias`. The memory gains it read were 0.990 against about 0.997 in the channel, so the model read its ranked outputs about 0.1 uA low, and `agreement_ua` was 0.1145 uA at tt (commit 393cbd1). Three cores load the bias's cascode levels three times as much as the channel's one. Each set now runs in a deck of its own with its own `bias`, as in the channel. The gains read 0.997 and `agreement_ua` is 0.0107 uA at tt (`signoff sim signoff/ermine.toml model --corner tt`).

## Held outputs and ranking under mismatch

Sampled on the complete channel, the held copy of a 20 uA winner had sigma 0.41 to 0.50 uA, and 18.5 to 20 uA inputs 0.5 uA apart ranked in 32 of 40 samples at slow_cold. The kit models mismatch as threshold only, so each matched pair adds gm/Id times its threshold difference. At slow_cold the output mirror's `pfet_01v8_lvt` W 20 L 2 diode and copies have gm/Id of 8.7 per volt at 20 uA (2.7% a pair), and the WTA's `nfet_01v8` W 16 L 2 input devices and winner copy 15.6 per volt (1.3% a pair). Runs of `rank_op` at base 18.5 with mismatch left on one group of devices at a time (scratch copies of the cells with the others' mismatch removed) gave 0.80 yield for the WTA input devices alone and 1.00 for the sense copies with `decide`, for the column memories and for the followers.

Attempts on the WTA, each with `wta_loop` at fast_hot and `decide_table` at slow_cold (schematic):
- Input devices and copy at W 24 L 3, same W/L and 2.25 times the area: the winner loop's phase margin fell from 53.6 to 31.9 deg. Twice the tail current gave 33.8 deg, and 12 um winner-node capacitors with four times the tail 46.9 deg, at a re-resolution cost that the 2 uA runner-up at slow_cold cannot pay.
- Longer devices at lower gm/Id (W 8 L 4, W 12 L 6): 67.2 and 43.5 deg, but the winner node at slow_cold with 20 uA rose to 1.167 and 1.112 V, over its 1.05 V line.
- A resistor in series with each winner-node capacitor, to put a zero near the crossover: 39.3 deg at 8 kohm with the W 24 L 3 devices.

The fix is source degeneration by an `nfet_01v8` W 4 L 4 in triode under each input device and winner copy, with its gate at vdd. It divides the pair error by 1 + gm R (gm/Id falls from 15.6 to 7.4 per volt at 20 uA, slow_cold), lowers the loop's crossover (phase margin 62.6 deg at fast_hot with 20 uA), and costs 0.1 V of winner node (1.005 V at slow_cold). Its own threshold mismatch divides by its 1 V overdrive. On the schematic, `rank_op` at base 18.5 then ranked 20 of 20 samples at slow_cold. The output mirror became seven switched-current memories, one for each pin and each flag copy, so its own pairs are gone, and the WTA has a winner copy for each of its three users.

## Absolute flag late at slow_cold with the held flag copies

With the switched-current output memories, the absolute-flag copy reaches the rejection pair only once rank 0 holds, about 50 ns after `ck0` falls, where the mirror copies before it had tracked through h0 and h1. At slow_cold the pair then needed until 826 ns to settle a 5.5 uA top against the 5 uA threshold (`flags_mismatch` deck, nominal devices), 100 ns after the sequencer registered `vt0` at the end of rank 0, and `flags` missed its row there (frame 1 read `abs_reject` 1). The sequencer now takes `vt0` one cycle after the end of rank 0, as it takes `vt1` two cycles after `r1en`. A frame with h = 1 lasts six cycles; longer frames keep their length. `flags` then reads right at slow_cold.

## Memory cascode level drifting over a frame

The output memories' fourteen cascodes hang on `vcp` with the column memories'. With one bias unit in the `vcp` replica, `vcp` was still rising by 80 mV over a frame at fast_hot after the memories switched, and the held outputs fell with it, by up to 0.17 uA at 20 uA (`output_copy`, fast_hot, nominal). The replica now runs on four units with its resistor four times as wide, so the memory keeps its 0.44 V, and `vcp` settles within about 0.5 us. `column` reads 0.017, 0.078 and 0.091 uA at tt, slow_cold and fast_hot.

## Memory cascode level low after the four-unit replica

The four-unit `vcp` replica above was drawn as one W 8 L 2 sink, one w 1.4 resistor strip and one W 40 L 1 cascode. Those are not four times the unit: the wide strip has less than a quarter of the unit strip's resistance per square once its ends are counted, and the wide devices fall in other bins. `vcp` came out at 0.18 to 0.20 V at slow_cold against 0.30 V from one unit, so a memory's source node sat 0.53 V below vdd and its cascode could follow the output only up to about 1.04 V. The rejection pair's input nodes sit at 1.13 V with 20 uA there, so the flag memories' cascodes went into triode while holding, and `output_mirror_error` read 0.153 uA at slow_cold (ir1 at 20 uA), over its 0.12 uA line. The replica is now four unit copies in parallel (sink, strip and cascode each), which puts `vcp` back at 0.30 V with the stiffness of four units. `outmirror_stage` reads 0.094 uA at slow_cold and 0.103 uA at fast_hot (schematic, commit 5d6d6f0); `flags_mismatch` at slow_cold went from 0.45 to 0.65 with it (20 samples, schematic). `near_tie_spacing` did not move (0.0594 uA at slow_cold, extracted core).

## Column sources of the mismatch benches

The first `output_copy` and `flags_mismatch` decks carried four column fixtures and the extracted `rank_core` for each case and took 100 s and 240 s a run, too long for 20 samples at two corners. They now drive the output mirror and the rejection pair through a winner selection built from the WTA's own input device, degeneration, cascode and copies (`benches/fixtures/winner_select.sp`), whose pairs draw the WTA's statistics, since the split run above showed that nothing else in `rank_core` moves the copies. The first column sources were cascoded `pfet_01v8_lvt` W 20 L 1 copies, whose own mismatch put 2 uA columns up to 29% off their level in some samples. They are now `pfet_01v8` W 40 L 20 copies (under 0.2% at 20 uA), and each bench reads what every column delivers rather than assuming it.

## Relative flag under mismatch at slow_cold

With the held flag copies, `flags_mismatch` reads both flags right in 9 of 20 samples at slow_cold and in 20 of 20 at fast_hot (schematic). The misses are the relative flag of 20 against 18.5 uA. On nominal devices that compare settles 442 ns after `r1en` at slow_cold, against the 500 ns before the sequencer registers `vt1`, so a sample whose copies narrow the 0.5 uA margin has not settled when it is read. Attempts:
- The rejection pair's threshold mirrors and `wta2` inputs degenerated for matching: the pair's own trip-point sigma fell from 0.13 to 0.07 uA at 20 uA, slow_cold, and the yield went from 12 of 20 (with the mirror copies) to 9 of 20 with the held copies, which arrive later.
- `r1en` 125 ns earlier, at the fall of `ckn` in rank 1 (a copy of the deck): 13 of 19 samples.

- A faster pair (the fix): `wta2` input devices W/L 6/2.5 in place of 6/5, their triode degeneration L 8 in place of L 4 (5.6 to 5.9 kohm at slow_cold), and winner-node capacitors 4 um a side in place of 7.5 um. Less gate area and capacitance on the loop lets a rank-1 copy that beats its partner by 0.5 uA charge the node before `vt1` is registered, and the longer degeneration keeps the loop's crossover low. `flags_mismatch` reads every flag right in 20 of 20 samples at slow_cold and at fast_hot (schematic), `flags` is met at slow_cold on the extracted core, and `wta_loop` gives 66.3, 66.7 and 62.4 deg at slow_cold, tt and fast_hot and 59.5 deg at ff, 1.98 V, -40 C. With 4 um capacitors on the L 4 degeneration the loop had 6.7 deg at that crossing, and with 7.5 um ones 7 of 20 samples settled after `vt1`.

## Held outputs rising with rank at fast_hot

In the first frame of `output_copy` at fast_hot, each later rank read about 0.05 uA higher than the one before, at 2 and at 20 uA alike. Longer input and inner switches (L 0.5) and a hold capacitor twice as large left it unchanged. Probes with 0 V sources in every memory branch and park (copies of the `output_copy` and `outmirror_stage` decks, fast_hot, nominal devices) found three causes:
- At the rise of ck[k] the input switch closed 14 to 29 ns before the gate switch, so the memory's old sample drove the copy node to within 40 mV of vdd. The held memories' middle nodes follow the copy node, and their gate-switch pfets put about 100 nA into their hold nodes for the length of that spike. Rank 0, held longest, lost 0.13 uA at 20 uA by the read, rank 3 nothing.
- The copy-node parks were cut inside a chain of series switches. The nodes beyond the open switch stayed on the copy node and their slow charging took 0 to 22 nA from it during ranks 0 to 3, on top of each sample.
- The guard and inner switch ran on the gate phase and raced the gate switch by a skew that depends on how many memories a phase drives, so the hold step went +84 uV on rank 0 and -87 uV on rank 2.

The fix: `smp` follows ck and `smpd` its delayed copy, so the gate switch leads the input switch at both edges; the guard moves to the input phase; each park is cut by one switch at its diode and one at its pull-down, from a local gate of the sample phases; the nfet dummy of the gate switch is W 1.05 rather than half width, which nulls the net hold step. The ir1 steering pfet went from W 4 to W 12 (44 to 12 mV at 20 uA, slow_cold). `output_copy` (20 samples, schematic) then reads 0.432 uA at fast_hot (from 0.514 on the corrected cascode level) and 0.583 uA at slow_cold (from 0.594), and `outmirror_stage` 0.016, 0.074 and 0.081 uA at tt, slow_cold and fast_hot. Attempts that failed on the way (`outmirror_stage`, one corner a run):
- Park fix and guard on the input phase with the half-width dummy: a uniform +0.06 uA at fast_hot and +0.105 uA at slow_cold, which the old race had hidden.
- Both dummies removed: -0.06 uA at fast_hot and +0.05 uA at slow_cold at 20 uA; only the nfet dummy: -0.10 uA at fast_hot; only the pfet dummy: +0.10 and +0.16 uA.
- The gate switch's pfet half alone: +0.28 to +0.32 uA at slow_cold, the hold node no longer settles.
- Park, guard and the W 1.05 dummy with the old phase order: `output_copy` at fast_hot 0.553 uA, since the hold drift was still there and the worst error changed sign between samples.

At slow_cold the figure is now set by the per-rank sigma at 20 uA (0.14 uA for rank 0 and 0.13 for rank 3, 0.07 to 0.10 for ranks 1 and 2), which was not traced. At fast_hot the memories sample about 0.1 uA above the column current, so that part of the mean comes from the winner copy path upstream of the mirror.

## Near-tie spacing at slow_cold after the matching changes

With the WTA input devices on triode degeneration, `tie_spacing` read d* of 0.0594 uA at slow_cold on the extracted core (commit cc235f9), against 0.05 uA. The degeneration lowers the pair's gain near a tie, so a near tie is still settling when the decisions are registered, and any charge coupled onto an input device's drain passes through its cascode to the WTA input. The fix changes two things at once. The input cascodes are W/L 16/1 in place of 8/0.5, which lifts the input devices' drains nearer saturation and raises the cascodes' own output resistance. In `layout/wta.tcl` the cascode drain nodes `d0` to `d7` run between vss shields like the WTA inputs, so a losing neighbour's falling drain no longer couples into the column beside it. On the extracted core d* reads 0.034 uA at slow_cold (`signoff sim signoff/ermine.toml tie_spacing --corner slow_cold`). Which of the two changes gives how much of the gain was not separated. The core grows from 561.7 to 587.7 um in height and still passes DRC and LVS.


## Relative flag late at small overdrive (40 samples)

With the faster rejection pair, `flags_mismatch` reads every flag right in 20 of 20 samples at both corners, but the 40-sample record (`make records` at commit 0ab0999) reads 37 of 40 at slow_cold. All three misses (seeds 24, 31 and 35) are the relative flag of 20 against 18.5 uA, and none is a wrong decision. In a copy of each deck with the transient run on to 3.5 us, the relative node reads -0.235, -0.263 and -0.026 V when `vt1` is registered at 1.72 us, and +0.48, +0.45 and +0.73 V at 3.5 us. The two worst cross zero about 330 ns late. Mismatch leaves the pair a small part of its 0.5 uA margin, and a current-mode pair without regeneration resolves more slowly the smaller its overdrive.

This is the fourth attempt on the flags under mismatch, and the 40-sample yield stays below 0.95. The remaining choices are a regenerative latch behind each `wta2`, strobed just before `vt1` is registered, or taking `vt1` a cycle later, at the cost of one cycle in a frame with h = 2.

## Rank 0 lost in a tie at the bottom of the range

A frame of four 2 uA columns after a frame of four 20 uA columns, h = 4, ended at slow_cold with `valid` 0111 on the extracted core: rank 0 captured nothing and held 1.146 uA, the floor cell's current, and column 3 was never reported. 2.1, 2.0, 2.0, 2.0 uA was led by column 3 with 1.34 uA. No whole-channel bench had a frame whose largest columns all sat near 2 uA, so `bottom_tie` was added with these frames. The decision times here come from copies of that deck that also wrote the phases and decisions, at commits c546e56 (before) and 8c9cb37 (after).

While `smpd` is high the memory outputs are off, so every column's WTA input falls toward ground, while the floor node keeps the win. Once `smpd` falls each column node climbs with its own current less the input device's, which the floor sets (1.09 uA at slow_cold), so a 2 uA column climbs on 0.9 uA. The rank-0 decisions and output are taken 374 ns after the fall of `smpd`, and the four tied columns' `dlo` rose 43 to 49 ns after that. In the near tie column 3 passed both thresholds 26 ns before it and column 0 only 38 ns after it.

The fix halves the floor current to about 0.55 uA: the floor's bias diode is two units in place of one, in the schematic and in `layout/wta.tcl`. The columns then climb on about 1.5 uA. On the extracted core at slow_cold every tied column's `dlo` now rises 108 to 113 ns before the rank-0 hold, and `bottom_tie` is met at tt, slow_cold and fast_hot and at ss, 1.62 V, -40 C with passives low. On the schematic at slow_cold, a quarter of the old floor (a diode of four units) gave the tied columns only 26 ns more than half, so half was kept.
