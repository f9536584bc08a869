# Ermine-Rank

Ermine-Rank is a current-mode peak-ranking channel for the pixel columns of a laser-triangulation profile sensor, on SKY130 (sky130A). For each group of four columns it ranks the photocurrents, up to h = 1 to 4 ranks, and gives a winner code for each rank with an absolute and a relative rejection flag. It runs from one 1.62 to 1.98 V supply over -40 to 105 C.

A lateral-inhibition winner-take-all (WTA) finds the largest held column current. Its follower current marks the winner, the sequencer switches that column's switched-current copy out, and the next rank finds the runner-up. Two two-input WTAs compare the largest current with an absolute threshold and the difference of the top two with a relative threshold, both set from pins.

```
 photodiode   pixel      column line     rank_core                        outmirror          readout
 model    --> select --> 0.5 pF MIM  --> colmem x4 (PMOS SI memory) --> iwout --> SI memories --> iout0..3
              cascode                      | ex0..3 ^                    per rank
                                           v        |                        |
                                          wta (lateral inhibition,          reject: two wta2 --> vt0, vt1
                                           floor cell, follower sense)       it0, it1 threshold pins
                                           | win0..3
                                          decide (two thresholds) --> dhi0..3, dlo0..3 --> ermine_seq
 bias: ibias pin --> tails, cascode gates, overflow level
 ermine_seq (SystemVerilog): phases, rank count h, winner codes, exclusions, flags
```

## Blocks

| Block | File | Function |
|---|---|---|
| `pixel` | `cells/pixel.spice` | select switch, cascode and overflow device of one pixel |
| `colmem` | `cells/colmem.spice` | cascoded second-generation switched-current memory with exclusion switch |
| `wta` | `cells/wta.spice` | four-input lateral-inhibition WTA with floor cell and follower sense |
| `rank_core` | `cells/rank_core.spice` | four `colmem` and one `wta` |
| `decide` | `cells/decide.spice` | two current thresholds per column on the sensed follower currents |
| `outmirror` | `cells/outmirror.spice` | seven cascoded switched-current memories that hold the winner current: one per rank for the pins and three for the flags |
| `wta2`, `reject` | `cells/wta2.spice`, `cells/reject.spice` | rejection pair with its threshold mirrors |
| `bias` | `cells/bias.spice` | bias voltages from the `ibias` pin |
| `ermine_seq` | `rtl/ermine_seq.sv` | sequencer on sky130_fd_sc_hd, routed by `flow/run.sh` |
| channel model | `model/ermine_channel.sv` | real-number model of the channel |

## Results

Every row of the specification and the project's own rows, at every corner, are tabulated in `doc/datasheet.md` with the run that made each figure and whether it comes from the schematic, the extracted core or the model. The rows not met yet stand in `signoff/pending`, which `make test` prints.

## Model and logic

`model/ermine_channel.sv` is a real-number SystemVerilog model of the channel with the same pins as the transistor channel. It reads its parameters from a text file: per-column memory gain and offset, sampling time constant and droop, the floor current, the WTA's tail split (a soft maximum whose band sets the near-tie spacing), the two decision thresholds, per-rank output gain and offset, the output time constant and the two flag thresholds. The `model` bench (`model/model_bench.py`) makes those parameters at the signoff corner from six block runs (`model/blocks/`) on the netlists that signoff gives it, with `rank_core` extracted. It then runs the `accuracy` frames on the model and on the transistor channel and prints the largest difference of the ranked outputs (`agreement_ua`). The `model_sweep` bench runs the same block runs and prints the model's own worst output error over 2 to 20 uA in 0.5 uA steps (`model_error_ua`). `model/params_tt.txt` is a copy of one typical parameter set, for chip simulations and the logic bench.

`benches/seq_bench.sv` is a self-checking bench around `ermine_seq` and the model in Icarus. It checks codes, `valid` bits, flags, `done` and the phases for h = 1 to 4 with every order of four currents, the choice rules, exact and near ties decided either way by forcing the tied columns' decisions, dark ranks and a reset in mid-frame, and counts unknown outputs after reset. `flow/run.sh` takes `ermine_seq` through the stock OpenROAD flow of `$FLOW_HOME` on sky130hd at the slow and fast corners with a 5% derate, and prints the worst slack and the routing and antenna violations.

## Layout

`rank_core` is drawn by `layout/rank_core.tcl` from the kit's device generators in Magic: the WTA's input devices and three winner copies, followers and sense devices in common-centroid arrays with dummies, the input devices' triode degeneration in a row of its own, and the four column memories interleaved about one centre with their hold capacitors. The hold nodes run between vdd shields, and the WTA inputs, the input cascodes' drains and the column lines between vss shields, each drawn to the same length in every column. It is 230.6 um by 587.7 um. `signoff run signoff/rank_core.toml` passes Magic and KLayout DRC, LVS and extraction, and ranks 9.0, 9.5, 10.0 and 10.5 uA at three corners on the extracted netlist (`core_op`). `make layout-plot` draws `doc/rank_core_layout.png` from the GDS.

![rank_core layout](doc/rank_core_layout.png)

## Simulation settings

Every deck runs with gear integration at reltol 1e-4, with the KLU matrix solver, which gave the same `rank_op` margin and re-resolution to the last printed digit and ran it 29% faster (28.6 s against 20.2 s at tt, ngspice on copies of the deck that `signoff sim` wrote at commit 5d6d6f0, `rank_core` extracted). Eight decks set 1e-3 for speed, six of them judged on digital outcomes, after their outcomes were compared at both settings. `bottom_tie` gave the same codes and `valid` bits in every frame at both settings, its ranked outputs within 5.3 nA and its error 0.1168 against 0.1177 uA (slow_cold, `rank_core` extracted, the circuits of commit 8c9cb37). `tie` and `channel` gave the same codes, `valid` bits and verdicts in every frame at tt, slow_cold and fast_hot, and for `channel` also at 1.5 V (commit 393cbd1, `rank_core` extracted). `rank_op` (margin 5.8441 and 5.8438 uA, re-resolution 12 and 12 ns, slow_cold, nominal devices), `power` (1.88343 and 1.88349 mW at tt) and `flags` (the same seven flag pairs at slow_cold on the extracted core) were compared on an earlier design, with the two-cycle reset, the 150 uA rejection tails and an earlier layout, and were not compared again. `rank_op` also caps its steps at 5 ns in place of 2 ns, on a 1 ns output grid: against the CI run of commit 514e4da, the CI run of commit cc317b4 (with KLU) gave the same verdict in all 103 `rank_op` runs (40, 40 and 20 samples at slow_cold and the three nominal corners), with margins within 12.7 nA and re-resolution within 1 ns. `tie` and `channel` also cap their steps at 10 ns in place of 5 ns: at commit 1ef8d70 every frame's codes and `valid` bits were the same as in the CI run of commit cc317b4, for `tie` at the three corners and for `channel` at the three corners and at 1.5 V, with `channel`'s ranked outputs within 2 nA. `flags_mismatch` (commit 0ab0999, 20 samples at slow_cold and at fast_hot) gave the same verdict in all 40 samples, and its smallest margin of the flag nodes moved by at most 8 mV (19.0 mV at 1e-4 and 19.4 mV at 1e-3 in the closest sample). `accuracy` (commit 0ab0999, all three corners, and the `model` bench at tt, which reruns its frames) gave every one of its 20 ranked outputs within 1.1 nA of the 1e-4 run at each corner, its error 0.0373, 0.1125 and 0.1536 uA against 0.0382, 0.1135 and 0.1537 uA, and `model_agreement` 0.0275 against 0.0277 uA. The other decks that read small current errors stay at 1e-4, because at 1e-3 the `column` error at fast_hot read 0.111 uA against 0.132 uA at 1e-4 and 0.134 uA at 1e-5, and `tie_spacing` moved by a step of its search.

## Phases

The sequencer runs on both edges of a 4 MHz clock, so each phase is one 125 ns half-cycle. A frame is a reset of three cycles (r0 to r3 sample, r4 holds the gate with the input on, r5 turns the input off and the output on) followed by two cycles a rank, so rank k takes cycles 3 + 2k and 4 + 2k and a frame with h = 4 lasts 2.75 us. The sample is 500 ns long because a 2 uA column sampled after a 20 uA frame does not settle in 250 ns at fast_hot. In rank k, `ck[k]` tracks the winner through h0 and h1 and holds as `ckn` rises in h2. The decisions are registered at that edge, one column is chosen (the lowest-numbered above the high threshold, else the lowest above the low one), and its `ex` rises at the fall of `ckn`. `vt0` is taken one cycle after the end of rank 0, because the held flag copies reach the rejection pair only once rank 0 holds, so a frame with h = 1 takes six cycles. `r1en` rises at the end of rank 1 if rank 1 captured a winner, and `vt1` is taken two cycles later, so a frame with h = 2 takes nine cycles.

## Use

The project needs `signoff`, the sign-off command installed on the design machine, with ngspice, Icarus Verilog, Magic, OpenROAD with its flow scripts under `$FLOW_HOME`, Python 3 and the sky130A kit under `$PDK_ROOT`. The records target also needs matplotlib. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make test` | builds the sequencer and the core's GDS, runs the directed sequencer test and the tests of the measurements, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make channel` | runs the `channel` bench at typical and prints the ranked codes, currents and flags |
| `make records` | runs the records too long for CI (`records/records.toml`) and draws the datasheet's curves |
| `make crossings` | runs the crossed corners of `doc/crossings.md` |

CI runs `.ci/run`, which installs what it needs and calls `make test`. On the 8-core design machine it took 31.8 minutes and 240 core-minutes (user plus sys) from a clean clone at commit 1d50899, and 28.7 to 28.8 minutes and 217 to 219 core-minutes at commits bf8ec32 and 534a7b6, over the 30-minute and 180 core-minute budget, which stands in `signoff/pending`. The `bottom_tie` bench adds about 14 core-minutes. Earlier runs without it read 141 to 184 core-minutes with the same benches, so the figure varies by a quarter from run to run.
