# Ermine-Rank datasheet

Ermine-Rank is a current-mode peak-ranking channel for four pixel columns of a laser-triangulation profile sensor, on sky130A. Each frame it samples the four photocurrents into switched-current memories, finds the largest with a lateral-inhibition winner-take-all (WTA), reports that column's number as the rank's winner code, switches its memory out, and finds the runner-up, up to h = 1 to 4 ranks. Each rank's winner current is held on its own output pin. An absolute flag reports a largest current below the `it0` pin current, and a relative flag reports a top-two difference below the `it1` pin current. The analog channel is hand-written SPICE, the sequencer is synthesisable SystemVerilog on sky130_fd_sc_hd, and the core (four memories and the WTA) is drawn in Magic.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply `vdd` | 1.62 to 1.98 V (1.8 V typical); at 1.5 V, a stretch, codes and `valid` bits only |
| Temperature | -40 to 105 C |
| Column photocurrents | 2 to 20 uA, sunk from `col0..col3` by the selected pixels |
| Bias `ibias` | 5 uA pushed into the pin |
| Thresholds `it0`, `it1` | 5 and 2 uA in the benches, sunk from the pins by an outside mirror |
| Clock `clk` | 4 MHz, from the chip |
| Outputs `iout0..3` | sourced into a readout held at vdd/2 (2 kohm and 0.2 pF in the benches) |

At 1.5 V the channel still gives the right codes and `valid` bits, but at slow_cold the held outputs of full-scale inputs fail the output accuracy. Four columns at 20 uA are held at 19.78, 18.46, 15.24 and 9.29 uA, rank 3 10.7 uA low (`signoff sim signoff/ermine.toml bottom_tie --corner slow_cold --at vdd=1.5`, extracted core, commit 8c9cb37). The stretch row `function_1v5` counts codes and `valid` bits alone.

## Pins

Channel (`cells/ermine_channel.spice`):

| Pin | Direction | Level | Function |
|---|---|---|---|
| `col0..col3` | analog in | 0.65 to 1.3 V while sampling 20 uA | column lines; the selected pixel sinks its photocurrent |
| `ibias` | analog in | diode-connected NMOS | bias reference, 5 uA in |
| `it0`, `it1` | analog out | set by the outside sink; pin-diode drop below vdd | absolute and relative threshold currents, sunk by the chip |
| `iout0..iout3` | analog out | into vdd/2 | held winner current of rank 0 to 3 |
| `vt0`, `vt1` | digital out | rail to rail | `iout0 < it0`; `iout0 - iout1 < it1` (rank 1's copy counts only once `r1en` is high) |
| `dhi0..3`, `dlo0..3` | digital out | rail to rail | column's share of the WTA tail above about 40% and 15% |
| `smp`, `smpd`, `ck0..3`, `ex0..3`, `r1en` | digital in | rail to rail | phases and exclusions from `ermine_seq` |
| `vcas`, `vof` | analog out | | pixel cascode and overflow levels for the pixel rows |
| `vdd`, `vss` | supply | | |

Sequencer (`rtl/ermine_seq.sv`):

| Pin | Direction | Function |
|---|---|---|
| `clk` | in | 4 MHz; both edges are used |
| `rst_n` | in | asynchronous reset, released through a two-stage synchroniser |
| `start` | in | starts a frame at the next rising edge while idle |
| `h[1:0]` | in | number of ranks minus one, taken with `start` |
| `dhi[3:0]`, `dlo[3:0]`, `vt0`, `vt1` | in | from the channel |
| `smp`, `smpd`, `ckp`, `ckn`, `ck[3:0]`, `ex[3:0]`, `r1en` | out | phases and exclusions to the channel |
| `code0..code3[1:0]` | out | winner column of each rank |
| `valid[3:0]` | out | rank captured a winner in this frame |
| `abs_reject`, `rel_reject`, `rel_valid` | out | registered `vt0` and `vt1`; `rel_valid` is low for h = 1 |
| `done` | out | frame finished |

## Phases

The sequencer runs on both edges of the 4 MHz clock, so each phase is one 125 ns half-cycle. A frame starts at the first rising edge with `start` high while idle, and `h` is taken with it. The reset takes three cycles and each rank two, so a frame with h ranks lasts 3 + 2h cycles (2.75 us for h = 4), except that a frame with h = 2 runs to nine cycles, because `vt1` is taken two cycles after `r1en`. With h = 1 `vt1` is not taken and `rel_valid` stays low.

```
half-cycle   r0 r1 r2 r3 r4 r5 | h0 h1 h2 h3 | h0 h1 h2 h3 | ... (rank 0, rank 1, ...)
clk          ## __ ## __ ## __ | ## __ ## __ | ## __ ## __ |
smp          ## ## ## ## __ __ | __ __ __ __ | __ __ __ __ |
smpd         ## ## ## ## ## __ | __ __ __ __ | __ __ __ __ |
ckp          __ __ __ __ __ __ | ## __ __ __ | ## __ __ __ |
ck0          __ __ __ __ __ __ | ## ## __ __ | __ __ __ __ |
ck1          __ __ __ __ __ __ | __ __ __ __ | ## ## __ __ |
ckn          __ __ __ __ __ __ | __ __ ## __ | __ __ ## __ |
ex (rank 0)  __ __ __ __ __ __ | __ __ __ ## | ## ## ## ## | ... until the next r0
dhi, dlo                               ^ registered at the rise of ckn
```

| Half-cycle | r0 to r3 | r4 | r5 | h0 | h1 | h2 | h3 |
|---|---|---|---|---|---|---|---|
| high | `smp`, `smpd` | `smpd` | none | `ckp`, `ck[k]` | `ck[k]` | `ckn` | none |
| effect | exclusions cleared, memories sample (500 ns) | gate held, input still on | input off, outputs on | output k tracks the winner | output k tracks | decisions registered at the rise, one column chosen; output k held | `ex` of the chosen column rises at the fall of `ckn`, the WTA finds the next winner |

The chosen column is the lowest-numbered one with `dhi` high, or if there is none the lowest-numbered with `dlo` high; a rank with neither leaves its `valid` bit low and the frame ends on time. `vt0` is registered at the end of rank 0, `r1en` rises at the end of rank 1 if rank 1 captured a winner, and `vt1` is registered two cycles later. Codes of ranks at or above h keep their old values with `valid` low.

## Results

Every row below was run at commit bf8ec32 by `.ci/run` from a clean clone (`signoff run` on `signoff/ermine.toml` and `signoff/rank_core.toml`), and both configurations ended in SIGNOFF PASS. A second clean run at commit b959a45, with the same circuits, gave the same figures. The netlist column says what was simulated: "extracted core" means `rank_core` as Magic extracts it from the drawn layout (capacitance to ground and coupling) with every other cell from its schematic; "schematic" means a block bench that runs its cells alone from the schematic, with the drawn core's wiring as estimated loads where it applies. Corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, passives high) and fast_hot (ff, 1.98 V, 105 C, passives low). Rows of 0/1 figures read 1 when met. The first fourteen rows are the specification's, the rest are the design's own budget lines.

| Row | Limit | tt | slow_cold | fast_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| rank_mismatch | at least 0.95 yield |  | 1 (40 samples) |  | `rank_op` | extracted core |
| rank_mismatch_fine (stretch) | at least 0.95 yield |  | 0.95 (spacing=0.25, 40 samples) |  | `rank_op` | extracted core |
| output_accuracy | at most 0.6 uA | 0.0382 | 0.117 | 0.154 | `accuracy` | extracted core |
| function_tt | at least 1 | 1 |  |  | `channel` | extracted core |
| function | at least 1 | 1 | 1 | 1 | `channel` | extracted core |
| function_1v5 (stretch, counts codes and `valid` bits only, and at slow_cold the held outputs of 20 uA inputs fail the output accuracy) | at least 1 | 1 (vdd=1.5) | 1 (vdd=1.5) | 1 (vdd=1.5) | `channel` | extracted core |
| flags | at least 1 | 1 | 1 | 1 | `flags` | extracted core |
| supply_power | at most 2.0 mW | 1.81 |  |  | `power` | extracted core |
| wta_stability | at least 45 deg | 67.3 | 66.3 | 62.4 | `wta_loop` | schematic |
| model_agreement | at most 0.3 uA | 0.0270 |  |  | `model` | model against extracted channel |
| logic_bench | at most 0 | 0 |  |  | `seq_bench` | model and RTL |
| logic_reset | at most 0 | 0 |  |  | `seq_bench` | model and RTL |
| logic_slack | at least 0 ns | 0.0957 |  |  | `seq_flow` | routed sequencer |
| logic_route | at most 0 | 0 |  |  | `seq_flow` | routed sequencer |
| output_copy_mismatch | within 0.6 uA, 3 sigma |  | -0.458 to 0.584 (20 samples) | -0.0619 to 0.446 (20 samples) | `output_copy` | schematic |
| flags_mismatch | at least 0.95 yield |  | 1 (20 samples) | 1 (20 samples) | `flags_mismatch` | schematic |
| rank_mismatch_top | at least 0.95 yield |  | 1 (base=18.5, 20 samples) |  | `rank_op` | extracted core |
| bottom_tie_function | at least 1 | 1 | 1 | 1 | `bottom_tie` | extracted core |
| bottom_tie_accuracy | at most 0.6 uA | 0.0427 | 0.117 | 0.178 | `bottom_tie` | extracted core |
| single_capture | at least 1 | 1 | 1 | 1 | `tie` | extracted core |
| near_tie_spacing | at most 0.05 uA | 0.0219 | 0.0344 | 0.0156 | `tie_spacing` | extracted core |
| four_way_tie_capture | at least 1 | 1 |  |  | `power` | extracted core |
| reresolution | at most 150 ns | 16 | 17 | 14 | `rank_op` | extracted core |
| wta_stability_fast_cold | at least 45 deg |  |  | 59.5 (temp=-40) | `wta_loop` | schematic |
| loop_bench_flags | at least 1 | 1 | 1 | 1 | `wta_loop` | schematic |
| column_memory_error | at most 0.12 uA | 0.0128 | 0.0719 | 0.0940 | `column` | schematic |
| hold_droop | at most 0.05 uA | 0.00112 | 0.000905 | 0.0218 | `column` | schematic |
| column_line | at least 0.55 V | 0.965 | 0.648 | 1.30 | `column` | schematic |
| unselected_pixel_node | at least 0 V | 0.227 | 0.201 | 0.237 | `column` | schematic |
| overflow_leak | at most 20 nA | 0.550 | 0.0343 | 4.99 | `column` | schematic |
| switch_overdrive | at least 0.1 V | 0.395 | 0.126 | 0.678 | `switch_sweep` | schematic |
| winner_decisions | at least 1 | 1 | 1 | 1 | `decide_table` | schematic |
| decision_margin | at least 5 % | 40.0 | 40 | 37.8 | `decide_table` | schematic |
| tie_low_threshold | at least 1 | 1 | 1 | 1 | `decide_table` | schematic |
| winner_node | at most 1.05 V | 0.794 | 1.00 | 0.605 | `decide_table` | schematic |
| output_mirror_error | at most 0.12 uA | 0.0164 | 0.0661 | 0.0811 | `outmirror_stage` | schematic |
| sequencer_cosim | at least 1 | 1 | 1 | 1 | `seq_cosim` | schematic |
| model_output_error | at most 0.6 uA | 0.0541 | 0.216 | 0.187 | `model_sweep` | model from extracted block runs |

In the same run `signoff run signoff/rank_core.toml` passed Magic and KLayout DRC, LVS, extraction, and `core_op`, which ranks 9.0 to 10.5 uA in both column orders at all three corners on the extracted core (230.6 by 587.7 um). Four planted faults, each a patch applied to a copy, were caught by the checks they aim at: the floor cell's bias device drawn at L 1 (`winner_decisions`), rank 2's output memory taking its two phase pairs in the wrong order (`model_output_error`, through the model), two WTA input units of column 1 wired to column 2 in the layout (LVS of `rank_core.toml`), and the sequencer excluding the live choice while `ckn` is high (`sequencer_cosim` and `logic_bench`). The supply split by block below was not rerun since the output memories and the four-unit cascode replica were added.

## Matching

The kit models mismatch as a threshold shift of sigma A/sqrt(W L) a device, so a matched pair moves a current I by I S sqrt(2) sigma(Vt), where S is the current's sensitivity to a threshold shift (gm/Id for a plain device, gm/(Id (1 + (gm + gmb) R)) over a degeneration R). The column memories and the output memories sample and hold with the same transistor, so their own thresholds cancel. The matched pairs that remain are the WTA's input devices against each other and against their winner copies, the threshold mirrors and the `wta2` input pairs. Each WTA input device and winner copy (`nfet_01v8` W 16 L 2) sits on an `nfet_01v8` W 4 L 4 in triode with its gate at vdd (2.8 to 3.0 kohm at slow_cold, 4.4 to 4.7 kohm at fast_hot).

The WTA's sensitivities come from `records/matching.sp` at its operating point (`signoff sim records/records.toml matching --corner slow_cold,fast_hot --schematic`, commit ee63632, before the input cascodes went to W/L 16/1, and not rerun since); the threshold mirrors' figures from a 1 mV gate-step probe, and the `wta2` figures from `records/reject_matching.sp` with each pair at its trip point (`signoff sim records/records.toml reject_matching --corner slow_cold,fast_hot --schematic`), all schematic.

| Figure | Pair | Device, W/L, area | sigma(Vt) | S at slow_cold / fast_hot (1/V) | Share (sigma, uA) slow_cold / fast_hot |
|---|---|---|---|---|---|
| Held output at 20 uA | WTA input against winner copy | `nfet_01v8` 16/2, 32 um2, degenerated | 0.59 mV | 7.39 / 4.28 (15.6 / 8.55 without degeneration) | 0.124 / 0.072 |
| Held output at 20 uA | degeneration pair | `nfet_01v8` 4/4, 16 um2, 1.0 / 1.54 V overdrive | 0.84 mV | 0.53 / 0.50 of the R shift | 0.013 / 0.008 |
| Held output at 20 uA | output memory | `pfet_01v8_lvt` 32/4, one device | cancels | | 0 |
| Ranking offset at 18.5 uA | two WTA input devices | `nfet_01v8` 16/2, degenerated | 0.59 mV | 7.83 / 4.70 (16.1 / 9.51 without) | 0.122 / 0.073 |
| Absolute flag at 5 uA | WTA input against the flag copy | `nfet_01v8` 16/2, degenerated | 0.59 mV | 16.5 / 10.9 | 0.069 / 0.046 |
| Absolute flag at 5 uA | threshold mirror | `pfet_01v8_lvt` 16/4, 64 um2, on lvt 4/16 | 1.74 mV | 1.90 / 2.13 | 0.026 / 0.026 |
| Absolute flag at 5 uA | `wta2` inputs | `nfet_01v8` 6/2.5, 15 um2, on 5.6 / 8.9 kohm | 0.87 mV | 10.5 / 7.19 (16.5 / 11.9 without degeneration) | 0.064 / 0.044 |
| Relative flag at 20 and 18.5 uA | the two columns' WTA input devices (the flag copy is common) | `nfet_01v8` 16/2, degenerated | 0.59 mV | 7.39 / 4.28 | 0.124 / 0.072 |
| Relative flag at 2 uA | threshold mirror | `pfet_01v8_lvt` 16/4, on lvt 4/16 | 1.74 mV | 4.97 / 4.43 | 0.025 / 0.022 |
| Relative flag at 20 uA | `wta2` inputs | `nfet_01v8` 6/2.5, on 5.9 / 9.4 kohm | 0.87 mV | 3.77 / 2.29 (8.28 / 4.89 without) | 0.092 / 0.056 |

Before the change the held output at 20 uA carried 0.26 uA (slow_cold) from the WTA pair and about 0.54 uA from the output mirror's `pfet_01v8_lvt` W 20 L 2 diode and copy (gm/Id 8.7 per volt), and the ranking offset at 18.5 uA was 0.25 uA.

Sampled with fixed seeds (schematic: `output_copy` and `flags_mismatch` drive the output mirror and the rejection pair through a winner selection of the WTA's own devices, `benches/fixtures/winner_select.sp`; `rank_op` runs two extracted cores). The 20-sample figures are the rows of the CI run at commit 3488dd8 listed under Results; the 40-sample figures come from `make records` at commit 0ab0999, the same circuit.

| Figure | slow_cold | fast_hot | Run |
|---|---|---|---|
| sigma of a held output at 20 uA, each rank | 0.102 to 0.152 uA | 0.081 to 0.112 uA | records `output_copy`, 40 samples |
| sigma of a held output at 2 uA, each rank | 0.032 to 0.043 uA | 0.022 to 0.030 uA | same |
| row `output_copy_mismatch` (mean less and plus 3 sigma of the worst of eight outputs) | -0.51 to 0.55 uA (40 samples) | see Results | same, and the row in CI with 20 samples |
| both flags right at the four 0.5 uA cases | 0.925 (40 samples), 1.00 (20 samples) | 1.00 (40 and 20 samples) | records `flags_mismatch`, and the row in CI |
| four inputs 18.5 to 20.0 uA ranked | 1.00 (40 samples, 0.5 uA apart), 0.875 (0.25 uA apart) | not run | records `yield_op` |

The held outputs sit near the computed shares (0.124 and 0.072 uA at 20 uA), with rank 0 the widest. Before the matching changes the review sampled sigma 0.50 and 0.33 uA at 20 uA on the same corners, 4 of 20 flag samples right at slow_cold, and 32 of 40 rankings right at 18.5 uA. The three flag misses of the 40-sample run (seeds 24, 31 and 35 at slow_cold) are the relative compare of 20 against 18.5 uA, and in each the pair decides right but late. Mismatch narrows the pair's overdrive to a small part of its 0.5 uA margin, and the pair then resolves slowly: in a copy of the deck run on to 3.5 us, the relative node of the worst sample crosses zero about 330 ns after `vt1` is registered (`doc/failures.md`).

## Curves

The curves come from `make records`, which runs `records/records.toml` (the channel configuration with the records' own benches) and draws the plots with `records/plot_curves.py`. The error curve was run again at commit 8c9cb37, after the floor current was halved (`signoff sim records/records.toml error_sweep -j 3`, then `python3 records/plot_curves.py error`). The other three curves are from `make records` at commit 0ab0999, with the earlier floor. That run stopped after `flags_mismatch`, whose 40-sample yield at slow_cold missed its line, so the noise, matching and supply-by-block records below are from the earlier runs they name.

![Ranked output error against input](error_vs_input.png)

The ranked output error over 2 to 20 uA in 0.5 uA steps (bench `error_sweep`, ten frames with h = 4 through the whole channel and the sequencer, `rank_core` extracted) stays within 0.040 uA at tt, 0.119 uA at slow_cold and 0.154 uA at fast_hot, against the 0.6 uA line.

![Ranking yield against input level](yield_vs_level.png)

The ranking yield of four inputs over 40 fixed-seed mismatch samples at slow_cold (bench `yield_op`, the `rank_op` deck with its lowest input at 2, 5, 10, 15 and 18.5 uA, `rank_core` extracted) is 1.00 at every level with the inputs 0.5 uA apart. With them 0.25 uA apart it is 1.00 at 2 and 5 uA, 0.95 at 10 uA and 0.875 at 15 and 18.5 uA. Before the matching changes the 0.5 uA curve fell to 0.875 at 15 uA and 0.75 at 18.5 uA.

![Held-output sigma against input](held_sigma_vs_input.png)

Three sigma of the held outputs, pooled over the four ranks (bench `output_copy` with its high level at 5 to 20 uA and its low level at 2 uA, 40 samples, schematic), grows from 0.111 uA at 2 uA to 0.345 uA at 20 uA at slow_cold, and from 0.075 to 0.274 uA at fast_hot.

![Flag yield](flag_yield.png)

Both flags are right at the four 0.5 uA cases in 37 of 40 samples at slow_cold and 40 of 40 at fast_hot (bench `flags_mismatch`, schematic).

## Near ties

Two columns closer than d* both pass the high threshold at the edge that raises `ckn`, and the sequencer then takes the lower-numbered one. The other wins the next rank, so the frame still ranks every column once, with the two in column order instead of size order. Above d* near ties are ranked by size. In an exact tie of three or four columns each tied column is captured once, in an order that is not defined, because which of the tied columns pass the thresholds at the `ckn` edge differs with the corner. At fast_hot, for example, four columns at 2 uA come out in the order 0, 1, 3, 2 (`bottom_tie`, extracted core, commit 8c9cb37). A decision that sits at mid-rail at the `ckn` edge can resolve either way in its register; either outcome gives one capture a rank, which the logic bench checks by forcing the tied columns' decisions both ways.

## Inputs below 2 uA

The WTA has a fifth cell fed by a floor current, so that a rank whose columns are all dark wins nothing and its `valid` bit stays low. The floor node sits near ground while a column wins, and after the last lit column is excluded it climbs on the floor current alone, so the floor wins again only 0.45 to 0.7 us later (the model's block runs at commit 17071bd) and a dark rank's output holds at most the floor's current. A column below the floor current is outside the 2 to 20 uA range. Near the floor it competes with the floor cell, so such a column can be reported as a ranked winner, and its output then carries the floor's current, not its own (the design review, C7, found a 1.0 uA column reported so at fast_hot on the first cut, with a floor twice the present one). The floor current, as the `model_sweep` bench reads it from the block runs at commit 17071bd, is 0.573 uA at tt, 0.553 uA at slow_cold and 0.612 uA at fast_hot.

## Held-current noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of the held current is an estimate. With the memory sampling (gate joined to drain, `smp` and `smpd` high) at 10 uA, `.noise` integrates the gate-voltage noise that the hold capacitor freezes when `smp` falls, and the memory's gm turns it into a held-current error (`records/noise.sp`, `signoff sim records/records.toml noise --schematic`, colmem from the schematic):

| Corner | gm (uS) | Gate noise (uV rms) | Held-current noise (nA rms) | kT/C of 0.32 pF times gm (nA rms) |
|---|---|---|---|---|
| tt | 80.2 | 72.1 | 5.8 | 9.1 |
| slow_cold | 99.7 | 61.2 | 6.1 | 10.0 |
| fast_hot | 66.7 | 77.6 | 5.2 | 8.5 |

The kT/C column is computed by hand, sqrt(kT/C) of the 0.32 pF hold capacitor at each corner's temperature times the simulated gm; it was not simulated. The output mirror samples the winner again on its own 0.31 pF, and that sample was not simulated with `.noise`. If it adds as much again, a ranked output carries about 8 nA rms at 10 uA, under 2% of the 0.5 uA ranking step.

## Supply current

Current drawn from `vdd` in the `power` frame (every column at 20 uA, h = 4), by block, from `signoff sim records/records.toml power_blocks` at commit d406d05 with `rank_core` extracted. Each block of the channel has its own ammeter in a copy of `ermine_channel`. "Held" is the current at 3.6 us, once every rank has held its copy. The frame average also contains the first samples of output copies whose gates start from their power-up level, which at fast_hot draws several hundred microamps until the ranks have sampled; the `supply_power` row (1.44 mW at tt) is that first-frame average.

| Block | tt, frame average (uA) | tt, held (uA) | slow_cold, held (uA) | fast_hot, held (uA) |
|---|---|---|---|---|
| `bias` | 29.4 | 29.4 | 28.2 | 30.2 |
| `rank_core` (four memories and the WTA) | 281.8 | 304.0 | 312.3 | 298.0 |
| `decide` | 32.9 | 24.3 | 24.6 | 26.4 |
| `outmirror` | 208.9 | 161.2 | 160.4 | 163.5 |
| `reject` | 163.9 | 159.7 | 168.4 | 153.6 |
| pixel fixtures (four lit unselected pixels' overflow, and the kit logic) | 80.6 | 80.0 | 80.0 | 80.0 |
| total | 797.5 | 758.6 | 773.9 | 751.7 |
| power (mW) | 1.44 | 1.37 | 1.25 | 1.49 |

The plan's design target is 1.2 mW at tt against the 2 mW limit. Cutting the two rejection tails from 30 to 10 bias units (150 to 50 uA each) took the first-frame figure from 1.88 to 1.44 mW with every row still met. The channel alone, without the pixel fixtures, draws 679 uA held at tt (1.22 mW). No further cut was tried: the WTA tail sets d* and the re-resolution time, and the output copies carry the signal.

## Channel model

`model/ermine_channel.sv` models the channel in real numbers for chip simulations, with the pins and phases of the transistor channel. Its equations follow the signal path:
- each memory settles toward `mem_gain_k * i_k + mem_offset_k` while `smpd` is high, with `tau_sample`, then drifts by `droop`;
- the WTA's winner current is the largest held current of the columns not excluded, or the floor current, and the tail splits among the competitors as a soft maximum whose band is `band_frac` times the winner current, which sets d*;
- `dhi` and `dlo` are the shares above `hi_share` and `lo_share`, settling with `tau_wta` after an exclusion;
- rank r's output settles toward `out_gain_r * iwout + out_offset_r` while `ck[r]` is high, with `tau_out`, and holds;
- `vt0` and `vt1` compare the held outputs with the pin currents, with a gain and an offset.

The `model` bench makes the 27 parameters from six block runs (`model/blocks/`) on the netlists that sign-off simulates, with `rank_core` extracted, then runs the model and the transistor channel on the `accuracy` frames and compares the ranked outputs. Sign-off runs it at tt, where the specification compares the two. The `model_sweep` bench makes the same parameters at every corner and prints the model's own worst error over 2 to 20 uA (row `model_output_error`). `model/params_tt.txt` holds one typical set for chip simulations and the logic bench.

## Sequencer implementation

`flow/run.sh` takes `rtl/ermine_seq.sv` through the stock OpenROAD flow scripts on sky130hd with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, a 5% derate on cells and nets, 25 ns port budgets against the 250 ns clock and a 0.1 ns hold margin, on a 90 um by 90 um die. In the run above the sequencer has 205 cells after synthesis, 2965 um2 of placed cells (48% of the core), no routing or antenna violation, a worst hold slack of 0.179 ns and a worst setup slack of 97.9 ns.

## Layout

`rank_core` is drawn by `layout/rank_core.tcl` in Magic from the kit's device generators: the WTA's input, follower and sense devices in common-centroid arrays with dummies, and the four column memories interleaved about one centre with their hold capacitors. Hold nodes run between vdd shields, and WTA inputs, the input cascodes' drains and column lines between vss shields, each drawn to the same length in every column. The core measures 230.6 um by 587.7 um and passes Magic and KLayout DRC and LVS in `signoff run signoff/rank_core.toml`. Every channel figure marked extracted above simulates the core as Magic extracts it, with ground and coupling capacitance.

![rank_core layout](rank_core_layout.png)

## What was not run

- `signoff run` labels every channel row "schematic" in its table, because only `rank_core` has a layout; the rows marked extracted above did simulate the extracted core.
- Crossed corners (`make crossings`, `doc/crossings.md`) were last run before the three-cycle reset, the rejection tail cut and the present layout, and were not repeated. Only `bottom_tie` was run on the present design at one crossing (ss, 1.62 V, -40 C with passives low, extracted core), where both its rows are met.
- The reltol comparisons of `rank_op`, `power` and `flags` (README, Simulation settings) were made on an earlier design and were not repeated.
- The held-current noise is an estimate from `.noise` at the sampling operating point; no transient noise was simulated, and the output mirror's own sample was not analysed.
- The model was compared with the transistors at tt only, on the `accuracy` frames; the `channel` frames were last compared at commit 393cbd1 (codes and `valid` bits agreed in every frame).
- The sequencer's timing comes from the flow's own extraction at both corners, not from a separate sign-off timing run.
- Mismatch is sampled in `rank_op`, `output_copy` and `flags_mismatch` (the rows on mismatch and the records); every other row, the whole channel with its sequencer included, runs on nominal devices. `outmirror` and `reject` run from their schematics, so their mismatch is that of the kit's model and not of a drawn layout.
