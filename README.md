# Ermine-Rank

Ermine-Rank is a current-mode peak-ranking channel for the pixel columns of a laser-triangulation profile sensor, on SKY130 (sky130A). For each group of four columns it ranks the photocurrents, up to h = 1 to 4 ranks, and gives a winner code for each rank with an absolute and a relative rejection flag. It runs from one 1.62 to 1.98 V supply over -40 to 105 C.

A lateral-inhibition winner-take-all (WTA) finds the largest held column current. Its follower current marks the winner, the sequencer switches that column's switched-current copy out, and the next rank finds the runner-up. Two two-input WTAs compare the largest current with an absolute threshold and the difference of the top two with a relative threshold, both set from pins.

```
 photodiode   pixel      column line     rank_core                        outmirror          readout
 model    --> select --> 0.5 pF MIM  --> colmem x4 (PMOS SI memory) --> iwout --> held copies --> iout0..3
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
| `outmirror` | `cells/outmirror.spice` | sampled PMOS copies of the winner current, one per rank |
| `wta2`, `reject` | `cells/wta2.spice`, `cells/reject.spice` | rejection pair with its threshold mirrors |
| `bias` | `cells/bias.spice` | bias voltages from the `ibias` pin |
| `ermine_seq` | `rtl/ermine_seq.sv` | sequencer on sky130_fd_sc_hd |

## Results

The channel rows below were run twice at commit `2c0e365`. The extracted figures come from `signoff run signoff/ermine.toml`, which simulates `rank_core` as Magic extracts it from `build/gds/rank_core.gds` (capacitance to ground and coupling) and every other cell from its schematic. The schematic figures come from `signoff sim signoff/ermine.toml BENCH --schematic`, one bench at a time, where `rank_core` carries no wiring. Corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, passives high) and fast_hot (ff, 1.98 V, 105 C, passives low). Each cell reads schematic / extracted.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| function_tt, function | reset plus four ranks correct at 4 MHz | met / met | met / met | met / met | `channel` |
| rank_mismatch | 38 of 40 samples | | 40 of 40 / 39 of 40 | | `rank_op` |
| output_accuracy | 0.6 uA | 0.054 / 0.062 uA | 0.079 / 0.130 uA | 0.261 / 0.239 uA | `accuracy` |
| flags | both flags correct | met / met | met / met | met / met | `flags` |
| supply_power | 2 mW | 1.87 / 1.88 mW | | | `power` |
| function_1v5 (stretch) | correct at 1.5 V | met / met | met / met | met / met | `channel` |
| rank_mismatch_fine (stretch) | 38 of 40 at 0.25 uA | | 27 of 40 / 25 of 40 | | `rank_op` |
| single_capture | one capture a lit rank | met / met | met / met | met / met | `tie` |
| near_tie_spacing | 0.05 uA | 0.013 / 0.031 uA | 0.019 / 0.031 uA | 0.009 / 0.025 uA | `tie_spacing` |
| four_way_tie_capture | one capture a rank | met / met | | | `power` |
| reresolution | 150 ns | 10 / 14 ns | 10 / 14 ns | 8 / 12 ns | `rank_op` |

The block benches below run their cells alone from the schematic, with the wiring of the drawn core as estimated loads (`wta_loop`, `decide_table`), so they have one figure a corner, from `signoff run signoff/ermine.toml`.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| wta_stability | 45 deg | 56.1 deg | 60.9 deg | 53.6 deg | `wta_loop` |
| wta_stability_fast_cold | 45 deg at ff, 1.98 V, -40 C | | | 51.2 deg | `wta_loop` |
| loop_bench_flags | flags correct | met | met | met | `wta_loop` |
| column_memory_error | 0.12 uA | 0.024 uA | 0.068 uA | **0.132 uA, missed** | `column` |
| hold_droop | 0.05 uA | 0.0012 uA | 0.0010 uA | 0.022 uA | `column` |
| column_line | at least 0.55 V | 0.96 V | 0.65 V | 1.30 V | `column` |
| unselected_pixel_node | at least 0 V | 0.22 V | 0.20 V | 0.24 V | `column` |
| overflow_leak | 20 nA | 0.55 nA | 0.03 nA | 4.99 nA | `column` |
| switch_overdrive | at least 0.1 V | 0.39 V | 0.13 V | 0.68 V | `switch_sweep` |
| winner_decisions, tie_low_threshold | correct | met | met | met | `decide_table` |
| decision_margin | at least 5% | 40% | 40% | 36.5% | `decide_table` |
| winner_node | 1.05 V | 0.69 V | 0.90 V | 0.46 V | `decide_table` |
| output_mirror_error | 0.12 uA | 0.014 uA | 0.011 uA | 0.085 uA | `outmirror_stage` |
| sequencer_cosim | phases and codes | met | met | met | `seq_cosim` |

The column memory error misses its 0.12 uA line at fast_hot through the cascode's finite gain at 105 C; three attempts are in `doc/failures.md`, and the row stands in `signoff/pending`. The model, the logic bench, its reset test and the sequencer's flow are not built yet, so `model_agreement`, `logic_bench`, `logic_reset`, `logic_slack` and `logic_route` stand in the pending list too. Crossed corners, outside CI, are in `doc/crossings.md`.

## Layout

`rank_core` is drawn by `layout/rank_core.tcl` from the kit's device generators in Magic: the WTA's input, follower and sense devices in common-centroid arrays with dummies, and the four column memories interleaved about one centre with their hold capacitors. The hold nodes run between vdd shields, and the WTA inputs and column lines between vss shields, each drawn to the same length in every column. It is 230.6 um by 516.7 um. `signoff run signoff/rank_core.toml` passes Magic and KLayout DRC, LVS and extraction, and ranks 9.0, 9.5, 10.0 and 10.5 uA at three corners on the extracted netlist (`core_op`). `make layout-plot` draws `doc/rank_core_layout.png` from the GDS.

![rank_core layout](doc/rank_core_layout.png)

## Simulation settings

Every deck runs with gear integration at reltol 1e-4. Three decks set 1e-3 for speed, after their figures were compared at both settings: `rank_op` (margin 5.8441 and 5.8438 uA, re-resolution 12 and 12 ns, slow_cold, nominal devices), `power` (1.88343 and 1.88349 mW at tt) and `flags` (the same seven flag pairs at slow_cold on the extracted core). These comparisons were made before the last layout changes and were not repeated. The decks that read small current errors stay at 1e-4, because at 1e-3 the `column` error at fast_hot read 0.111 uA against 0.132 uA at 1e-4 and 0.134 uA at 1e-5, and `tie_spacing` moved by a step of its search.

## Phases

The sequencer runs on both edges of a 4 MHz clock, so each phase is one 125 ns half-cycle. A frame is a reset of two cycles (r0 and r1 sample, r2 holds the gate with the input on, r3 turns the input off and the output on) followed by two cycles a rank. In rank k, `ck[k]` tracks the winner through h0 and h1 and holds as `ckn` rises in h2. The decisions are registered at that edge, one column is chosen (the lowest-numbered above the high threshold, else the lowest above the low one), and its `ex` rises at the fall of `ckn`. `vt0` is taken at the end of rank 0. `r1en` rises at the end of rank 1 if rank 1 captured a winner, and `vt1` is taken two cycles later, so a frame with h = 2 takes eight cycles.

## Use

The project needs `signoff`, the sign-off command installed on the design machine, with ngspice, Icarus Verilog and the sky130A kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make test` | builds the sequencer, runs its directed test, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make channel` | runs the `channel` bench at typical and prints the ranked codes, currents and flags |

CI runs `.ci/run`, which installs what it needs and calls `make test`.
