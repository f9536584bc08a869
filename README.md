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

Every figure below comes from `signoff run signoff/ermine.toml` on the schematic, with junction areas and estimated wire loads; no layout is drawn yet. Corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C) and fast_hot (ff, 1.98 V, 105 C). Rows not met yet are listed in `signoff/pending`, which CI prints.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| function_tt, function | reset plus four ranks correct at 4 MHz | met | met | met | `channel` |
| rank_mismatch | 38 of 40 samples | | 40 of 40 | | `rank_op` |
| output_accuracy | 0.6 uA | 0.066 uA | 0.085 uA | 0.161 uA | `accuracy` |
| flags | both flags correct | met | met | met | `flags` |
| supply_power | 2 mW | 1.89 mW | | | `power` |
| wta_stability | 45 deg | 50.7 deg | 55.0 deg | 48.3 deg | `wta_loop` |
| function_1v5 (stretch) | correct at 1.5 V | met | met | met | `channel` |
| rank_mismatch_fine (stretch) | 38 of 40 at 0.25 uA | | 26 of 40 | | `rank_op` |

The model, the logic bench, its reset test and the sequencer's flow are not built yet, so `model_agreement`, `logic_bench`, `logic_reset`, `logic_slack` and `logic_route` stand in the pending list.

## Phases

The sequencer runs on both edges of a 4 MHz clock, so each phase is one 125 ns half-cycle. A frame is a reset of two cycles (r0 and r1 sample, r2 holds the gate with the input on, r3 turns the input off and the output on) followed by two cycles a rank. In rank k, `ck[k]` tracks the winner through h0 and h1 and holds as `ckn` rises in h2. The decisions are registered at that edge, one column is chosen (the lowest-numbered above the high threshold, else the lowest above the low one), and its `ex` rises at the fall of `ckn`. `vt0` is taken at the end of rank 0. `r1en` rises at the end of rank 1 if rank 1 captured a winner, and `vt1` is taken two cycles later, so a frame with h = 2 takes eight cycles.

## Use

The project needs `signoff`, the sign-off command installed on the design machine, with ngspice, Icarus Verilog and the sky130A kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make test` | builds the sequencer, runs its directed test, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make channel` | runs the `channel` bench at typical and prints the ranked codes, currents and flags |

CI runs `.ci/run`, which installs what it needs and calls `make test`.
