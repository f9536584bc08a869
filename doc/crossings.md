# Crossed corners

CI judges every row at tt, slow_cold and fast_hot. The specification's ranges also allow corners where process, supply, temperature and passives do not move together, so we ran each block's shortest bench, `flags` and `accuracy` once at five crossed corners, outside CI. No cell or bench was changed for these runs. Every figure is from the schematics of the cells, with no extracted parasitics, except the two `accuracy` figures listed under "Extracted core". All of them were run before the three-cycle reset, the cut of the rejection tails to 10 bias units and the present layout, and have not been repeated on the present design.

## Corners

The corners are added in `crossings/crossings.toml`, which includes `signoff/ermine.toml` and lives outside `signoff/`, so `make test` never runs them.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| `ss_1v62_hot` | ss | 1.62 V | 105 C | high |
| `ff_1v62_hot` | ff | 1.62 V | 105 C | low |
| `ff_1v98_cold` | ff | 1.98 V | -40 C | low |
| `ss_passives_low` | ss | 1.62 V | -40 C | low |
| `ff_passives_high` | ff | 1.98 V | 105 C | high |

## Running them

```
make build
make crossings
```

`crossings/run.sh` runs two simulations at a time, each on one core, and prints one line per run. It runs

```
signoff sim crossings/crossings.toml BENCH --corner CORNER --schematic -j 1 --out build/crossings/BENCH/CORNER
```

for every bench and corner, with `--samples 0` added after the corner for `rank_op`. That bench then runs nominal devices only, so its mismatch rows (`rank_mismatch`, `rank_mismatch_fine`) were not run here. The `--out` folder keeps a crossing from emptying `build/signoff/ermine.sim.BENCH` while the same bench runs from `signoff/ermine.toml`. Each run's printed lines are kept in `build/crossings/BENCH.CORNER.log`, and its deck and ngspice log under `build/crossings/BENCH/CORNER/spec/`.

Most figures in the tables were made before `rank_core` had a `layout` key, when every cell was simulated from its schematic, by the same command without `--schematic` (for example `signoff sim crossings/crossings.toml column --corner ff_passives_high -j 1 --out build/crossings/column/ff_passives_high`, and `signoff sim crossings/crossings.toml rank_op --corner ss_1v62_hot --samples 0 -j 1 --out build/crossings/rank_op/ss_1v62_hot`). The runs of `rank_op` and `flags` were on the schematic of `rank_core`. The two `accuracy` runs at `ss_passives_low` and `ff_passives_high` started after the layout key was added, so they ran the core extracted by Magic. Those two figures were made again on the schematic with `--schematic`, as in the command above, and the extracted figures are kept under "Extracted core" below.

A missed row is a result. The script exits non-zero only when a run gives no figures (an error, a void run, or a row without a value).

## Results

The first pass missed two rows. The rejection pair's loop was mended and is met at every crossing now; the column memory error stays missed at `ff_passives_high`. Both are listed under "Misses". The `outmirror_stage` rows of the table are from the runs after the mends below. The `wta_loop` and `decide_table` rows are from a last pass made after the sense copies were cascoded, the winner-node capacitors cut to 9 um and the loop benches given the extracted wiring loads (see `doc/failures.md`), by `sh crossings/run.sh --one BENCH CORNER` at each crossing. Every other row is from the first pass, before those changes to `wta`.

| Row | Figure | Limit | ss_1v62_hot | ff_1v62_hot | ff_1v98_cold | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|---|
| column_memory_error | `column.out_error_ua` (uA) | at most 0.12 | 0.032 | 0.102 | 0.033 | 0.089 | **0.196 missed** |
| hold_droop | `column.droop_ua` (uA) | at most 0.05 | 0.0036 | 0.019 | 0.0008 | 0.0007 | 0.022 |
| column_line | `column.col_line_v_20ua` (V) | at least 0.55 | 0.789 | 0.930 | 1.147 | 0.646 | 1.306 |
| unselected_pixel_node | `column.pd_unselected_v` (V) | at least 0 | 0.262 | 0.225 | 0.185 | 0.158 | 0.295 |
| overflow_leak | `column.overflow_na` (nA) | at most 20 | 2.65 | 5.76 | 0.076 | 0.085 | 2.01 |
| switch_overdrive | `switch_sweep.overdrive_min_v` (V) | at least 0.1 | 0.346 | 0.507 | 0.461 | 0.126 | 0.678 |
| winner_decisions | `decide_table.decisions_correct` | at least 1 | 1 | 1 | 1 | 1 | 1 |
| decision_margin | `decide_table.decision_margin_pct` (%) | at least 5 | 39.9 | 37.1 | 40.0 | 40.0 | 36.2 |
| tie_low_threshold | `decide_table.ties_pass_low` | at least 1 | 1 | 1 | 1 | 1 | 1 |
| winner_node | `decide_table.winner_node_v_20` (V) | at most 1.05 | 0.650 | 0.492 | 0.719 | 0.899 | 0.461 |
| output_mirror_error | `outmirror_stage.error_ua` (uA) | at most 0.12 | 0.030 | 0.065 | 0.019 | 0.0067 | 0.080 |
| wta_stability | `wta_loop.phase_margin_deg` (deg) | at least 45 | 57.8 | 53.1 | 51.2 | 53.3 | 59.0 |
| loop_bench_flags | `wta_loop.flags_correct` | at least 1 | 1 | 1 | 1 | 1 | 1 |
| sequencer_cosim | `seq_cosim.ok` | at least 1 | 1 | 1 | 1 | 1 | 1 |
| (nominal ranking) | `rank_op.ranked` | 1 | 1 | 1 | 1 | 1 | 1 |
| (nominal ranking) | `rank_op.margin_ua` (uA) | | 5.57 | 4.93 | 5.79 | 5.92 | 4.67 |
| reresolution | `rank_op.resolve_ns` (ns) | at most 150 | 8 | 6 | 8 | 8 | 6 |
| flags | `flags.correct` | at least 1 | 1 | 1 | 1 | 1 | 1 |
| output_accuracy | `accuracy.error_ua` (uA) | at most 0.6 | 0.060 | 0.157 | 0.103 | 0.101 | 0.250 |

The only rows on `rank_op.ranked` are the mismatch rows, so no row judges the nominal `ranked` here. We read it from the printed lines, where it is 1 at every crossing with all 32 reads good. `flags` read 21 flags with none wrong at every crossing, and `accuracy` read 20 outputs.

## Misses

- `column_memory_error` misses at `ff_passives_high` with 0.196 uA against at most 0.12 uA.
  The 2 uA held output reads 2.196 uA after a 20 uA sample and 2.151 uA after dark, while both 20 uA cases read within 0.076 uA.
  In the droop window the 2 uA output starts 0.128 uA high and climbs only 0.022 uA, so most of the error is already there when the hold begins.
  The same process with passives low (`ff_1v62_hot`) reads 0.102 uA.
  At the CI corner fast_hot the row is already missed (0.132 uA, on the pending list), and the 2 uA output after 20 uA reads 0.123 uA high there, so high passives add about 0.07 uA to it.
  The same 2 uA error reaches the channel, where `accuracy` reads its 2 uA outputs 0.24 to 0.25 uA high at this corner.
  The figure was made by `signoff sim crossings/crossings.toml column --corner ff_passives_high -j 1 --out build/crossings/column/ff_passives_high`, with every cell on its schematic.
- `wta_stability` missed at `ff_1v98_cold` with 42.8 deg against at least 45 deg (mended, see below).
  The lowest loop is the absolute rejection pair with 22 uA at its input (`phase_margin_a_20` = 42.79 deg).
  The relative pair with 22 and 18.5 uA at its inputs is also below 45 deg (`phase_margin_r_10` and `phase_margin_r_0`, both 43.50 deg), and with 20 and 20 uA it reads 46.2 deg.
  The WTA winner loop itself keeps at least 54.7 deg there.
  At fast_hot the same absolute pair loop reads 48.3 deg, so the cold fast corner takes about 5.5 deg from it.
  The figure was made by `signoff sim crossings/crossings.toml wta_loop --corner ff_1v98_cold -j 1 --out build/crossings/wta_loop/ff_1v98_cold`, with every cell on its schematic.

## Mends after the first pass

- The winner-node capacitors of the rejection pair (`wta2`) grew from 6.5 to 7.5 um a side. `wta_loop` then reads 51.2 deg at `ff_1v98_cold` (42.8 before), and 57.1, 61.1 and 53.3 deg at tt, slow_cold and fast_hot. The case stays in CI as the row `wta_stability_fast_cold` (`wta_loop` at fast_hot with the temperature at -40 C).
- The output mirror's diode and copy devices went from W 10, L 1 to W 20, L 2 (see `doc/failures.md`), which mends `output_mirror_error` at fast_hot (0.125 to 0.085 uA) and lowers it at `ff_passives_high` (0.119 to 0.080 uA).

Both were rerun at every crossing, on the schematic, by

```
sh crossings/run.sh --one wta_loop CORNER
sh crossings/run.sh --one outmirror_stage CORNER
```

which prints the rows of the run and keeps its log in `build/crossings/BENCH.CORNER.log`. The figures are in the table above.

## Close to their limits

These rows are met with little left:

- `switch_overdrive` at `ss_passives_low` reads 0.126 V against 0.1 V, set by the output switch, with the gate and inner switches at 0.127 V.
- `column_memory_error` at `ff_1v62_hot` reads 0.102 uA, on the 2 uA output after 20 uA.

## Comparison runs at the CI corners

The CI-corner figures quoted above come from the same configuration and the same schematics, run with `signoff sim crossings/crossings.toml BENCH --corner CORNER -j 1 --out build/crossings/reference/BENCH/CORNER`.

| Bench | Figure | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| `column` | `out_error_ua` (uA) | 0.024 | 0.068 | 0.132 |
| `wta_loop` | `phase_margin_deg` (deg) | 50.7 | 55.0 | 48.3 |
| `outmirror_stage` | `error_ua` (uA) | | | 0.125 |

## Extracted core

The first `accuracy` runs at `ss_passives_low` and `ff_passives_high` took `rank_core` extracted by Magic from `build/gds/rank_core.gds`, with every other cell on its schematic. Their logs and run folders were moved to `build/crossings/extracted_core/` afterwards. They were made by

```
signoff sim crossings/crossings.toml accuracy --corner ss_passives_low -j 1 --out build/crossings/accuracy/ss_passives_low
signoff sim crossings/crossings.toml accuracy --corner ff_passives_high -j 1 --out build/crossings/accuracy/ff_passives_high
```

| Corner | `accuracy.error_ua`, extracted core (uA) | on the schematic (uA) |
|---|---|---|
| `ss_passives_low` | 0.164 | 0.101 |
| `ff_passives_high` | 0.537 | 0.250 |

At `ff_passives_high` the extracted core reads every 2 uA output 0.51 to 0.54 uA high and the 3 uA output 0.46 uA high, while the 20 uA outputs stay within 0.16 uA. The row still holds there, with 0.063 uA left. No other crossing was run on the extracted core. Both runs predate the shielded hold nodes and the cascoded sense copies of the present layout.

## Ties at the bottom of the range

`bottom_tie` (four-way and near ties at 2 uA after a full-scale frame and after a lone top) was run once at `ss_passives_low` with `rank_core` extracted, on the design with the halved floor current (commit 8c9cb37), by

```
signoff sim crossings/crossings.toml bottom_tie --corner ss_passives_low --out build/crossings/bottom_tie/ss_passives_low
```

Both rows are met there: `bottom_tie_function` reads 1 and `bottom_tie_accuracy` 0.127 uA (rank 0 of a 2 uA four-way tie holds 2.037 uA). In a copy of the deck that also wrote the decisions, every tied column's `dlo` rose 141 to 145 ns before the rank-0 hold.
