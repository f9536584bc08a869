Design review
=============

Before design work the plan was read against the specification, with concrete cases worked by hand from the
kit's model files. A second round followed the first simulations of ``wta`` and ``outmirror``, a third
covered the first cells, a fourth (C1 to C11) the complete first cut, rerun from a clean clone, and a fifth (D1 to D12) the complete channel, with
mismatch sampled. The table keeps each finding, the fix taken and the test or run that covers it. A test named here
that is not built yet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A standard-threshold PMOS diode needs about 1.3 V of gate drive at 20 uA at slow_cold, which leaves the
       column line, the ``iwout`` node and the threshold pins no room.
     - high
     - Diode and held PMOS devices are ``pfet_01v8_lvt``; M1 and the winner copy see equal drain voltages.
     - ``column`` bench prints the column line; ``decide_table`` prints the winner node, at slow_cold
   * - R2
     - Switch drops were missing from the winner-node budget, so the memory cascode leaves saturation at slow_cold
       with 20 uA.
     - high
     - Winner node at most 1.05 V at slow_cold with drops included; native followers.
     - ``decide_table`` prints ``winner_node_v``; stretch row ``function_1v5``
   * - R3
     - Sampling switches at 0.6 to 0.9 V on a 1.62 V supply have no overdrive, and a wide switch injects far more
       charge than the budget allows.
     - high
     - Switches sized from a conductance sweep, 0.1 V overdrive at every node level at both extreme corners.
     - ``switch_sweep`` at slow_cold and fast_hot
   * - R4
     - Hold-node leakage at fast_hot droops a 2 uA column by about 0.3 uA before rank 3.
     - high
     - Droop budget of 0.05 uA per hold node; hold capacitance sized for droop and injection.
     - ``accuracy`` frame {2, 20, 8, 14}; ``flags`` pair (20, 17.5) at fast_hot
   * - R5
     - Matched M1 devices make a large common node, and a small tail gives about 27 deg of phase margin.
     - high
     - Tail current and node capacitances sized together for 45 deg; re-resolution time computed.
     - ``wta_loop`` at every corner; ``rank_op`` at 0.25 uA spacing
   * - R6
     - Capacitance falls at fast_hot, so a loop designed at slow_cold loses margin there.
     - medium
     - Phase margin held at every corner, worst case fast_hot with a 20 uA winner.
     - ``wta_loop`` at fast_hot
   * - R7
     - The loop could not be opened: the common node was internal and no DC state holds a sampled current.
     - medium
     - ``wta`` has split ``vcg`` and ``vcs`` ports; the loop bench feeds it from kit PMOS sources.
     - ``wta_loop``; ringing check on the extracted core once drawn
   * - R8
     - An exclusion latch gated by ``ckn`` releases earlier winners in every later ``ckn``.
     - medium
     - Exclusion state is held in ``ermine_seq`` and set at the fall of ``ckn`` (see R23).
     - ``channel`` checks that excluded winner nodes stay low
   * - R9
     - Exact and near ties set two exclusions in one ``ckn``, so the partner is never ranked.
     - medium
     - The sequencer takes one column from the frozen decisions, lowest number first.
     - ``power`` (four-way tie); ``tie``; the directed sequencer test
   * - R10
     - Dark columns still produce a winner, so a dark rank gets a code with ``valid`` set.
     - medium
     - A fifth WTA cell fed by a floor current, with no decision output.
     - ``channel`` frame with one lit and three dark columns
   * - R11
     - The sample window is 250 ns, and a 2 uA column starting above its level needs longer.
     - medium
     - The column line is parked at or below its sampling level while holding. Once the column fixture carried
       the real WTA follower, a 2 uA sample after a 20 uA frame still had not settled in 250 ns at fast_hot, so
       the reset grew to three cycles and the sample to 500 ns, as the plan allowed.
     - ``column`` bench; ``accuracy`` steps from 20 uA and from dark to 2 uA
   * - R12
     - The mismatch budget gave about 8% odds of failing 38 of 40 and named no devices.
     - medium
     - Sigma of the adjacent difference at most 0.17 uA; WTA M1 pair and switch charge named.
     - ``rank_mismatch`` (40 samples at slow_cold)
   * - R13
     - A winner node near 0.63 V at fast_hot sits below a balanced latch threshold.
     - medium
     - The decision no longer uses the node voltage (see R19).
     - ``channel`` and ``accuracy`` at fast_hot
   * - R14
     - Near-equal columns 1 and 3 both set masters in one ``ckn``, one column is lost.
     - high
     - Decisions registered at the rise of ``ckn``, one column chosen from the registered values.
     - ``tie`` (10 uA plus 0, 10 and 50 nA, both orders; four-way tie at 20 uA)
   * - R15
     - A lit unselected pixel pulls its node below ground and its off select device feeds the column line.
     - high
     - Overflow device from the photodiode node to ``vdd`` in every pixel.
     - column fixture with a 20 uA unselected pixel; ``column`` prints its node
   * - R16
     - A slow WTA ranks {10.5, 9.0, 10.0, 9.5} uA in the wrong order while every output stays within 0.6 uA.
     - high
     - ``channel`` frames at 0.5 uA spacing in both column orders, every code and ``valid`` bit checked.
     - ``channel`` (function_tt, function)
   * - R17
     - A lone 2.5 uA peak with h = 2: the floor cell's 1 uA held as ``ir1`` raises the relative flag wrongly.
     - high
     - ``r1en`` steers ``ir1`` to a dump until rank 1 captures; ``vt1`` registered one cycle later.
     - ``flags`` frame with a lone 2.5 uA peak
   * - R18
     - The two rejection WTA loops had no stability check and no way to open them.
     - medium
     - ``wta2`` with split ``vcg`` and ``vcs``; both loops opened in the loop bench.
     - ``wta_loop`` (lowest margin of all loops)
   * - R19
     - The winner-node voltage overlaps between winner and runner-up across corners.
     - high
     - ``decide`` compares each follower current with fractions of a replica tail.
     - ``decide_table``; decision table in ``rank_op``; ``tie``
   * - R20
     - One shared overflow level feeds 0.3 to 0.6 uA into a selected pixel at fast_hot.
     - high
     - The overflow gate is a row line, at the bias level when unselected and at ``vss`` when selected.
     - ``column`` prints the overflow current at fast_hot
   * - R21
     - With one threshold, two close columns both pass and priority picks by number, not size.
     - high
     - Two thresholds per column (40% and 15% of the replica tail); d* at most 0.05 uA at 10 uA.
     - ``tie`` prints ``dstar_ua``; ``rank_mismatch``
   * - R22
     - A ``winK`` comparator node swinging rail to rail would couple into the matched core.
     - medium
     - ``decide`` takes each ``winK`` into a diode near 0.7 V and mirrors it.
     - ``rank_op`` prints ``margin_ua`` from the diode currents
   * - R23
     - Freeze, priority and exclusion built from latches in SPICE would be logic with no bench or flow.
     - medium
     - They are logic in ``ermine_seq``.
     - directed sequencer test; ``seq_bench``, ``seq_flow``; ``channel``
   * - L1
     - The first-cut ``wta`` copy is within 0.05 uA; the voltage decision fails across corners.
     - info
     - None for the copy; decision as in R19.
     - ``accuracy``
   * - L2
     - The ``outmirror`` input cascode sits in triode, so the diode and the copies see unequal drain voltages and
       the outputs read up to 0.46 uA high at fast_hot.
     - high
     - See ``outmirror`` and its stage bench.
     - ``outmirror_stage`` at 2 and 20 uA at every corner; ``accuracy``
   * - C1
     - The 1:8 sense copies in ``wta`` deliver 1.19 (tt) to 1.37 (fast_hot) times their ratio, because they see
       about 1.2 V of source-drain voltage against the diodes' 0.4 to 0.5 V, so the high threshold sits near 30%
       of the winner's sense at fast_hot.
     - medium
     - d* on the extracted core passed 0.05 uA at slow_cold and fast_hot, so each copy now has a cascode whose
       gate sits one sense-diode and one cascode Vsg below vdd, from a replica stack on one bias unit. The copy
       ratio at full winner current reads 0.93, 0.90 and 0.87 (tt, slow_cold, fast_hot) and the high threshold
       42%, 41% and 47% of the tail, against 34% to 22% before. d* is 0.013, 0.019 and 0.009 uA on the
       schematic, and 0.031, 0.031 and 0.025 uA on the extracted core once its WTA inputs were balanced
       (``doc/failures.md``).
     - ``decide_table`` prints ``copy_ratio`` and the threshold shares at every corner; ``tie_spacing`` prints
       ``dstar_ua`` (row ``near_tie_spacing``)
   * - C2
     - The block benches were read by no row, so they did not run in CI, and three printed checks were judged by
       nothing. The ``column`` stand-in held the WTA input at 0.62 V at fast_hot against 0.46 V in ``wta``.
     - medium
     - Project rows on the block benches with the budget lines as limits; the stand-in uses the real follower.
       With the real level the column memory misses its line at fast_hot (``doc/failures.md``).
     - rows ``column_memory_error``, ``hold_droop``, ``column_line``, ``unselected_pixel_node``,
       ``overflow_leak``, ``switch_overdrive``, ``winner_decisions``, ``decision_margin``,
       ``tie_low_threshold``, ``winner_node``, ``output_mirror_error``, ``sequencer_cosim``,
       ``four_way_tie_capture``, ``loop_bench_flags``, ``reresolution``
   * - C3
     - Verdicts in ``rank_op``, ``flags`` and ``wta_loop`` started at a pass, so a stopped run or a failed
       ``meas`` could print one.
     - medium
     - Every verdict starts failed, each value is cleared before its ``meas``, the reads that succeed are counted
       and printed, and all are required.
     - ``reads_ok`` and ``loops_read`` printed by each bench; the measurements live in ``benches/measure`` and
       ``model/measure.py``, each with known-answer decks or tests (``tests/measure/run.sh``,
       ``tests/model``), among them a stopped transient and an open loop that must print failing figures
   * - C4
     - ``rank_op`` read its decisions 450 ns after each exclusion against the sequencer's 375 ns; ``accuracy``
       frames 0 and 1 expected the same outputs; ``channel`` never ran h = 1 or h = 3.
     - medium
     - Reads at the rise of ``ckn``; every rank's output differs by at least 1 uA from the frame before; h = 1
       and h = 3 frames added.
     - ``rank_op``, ``accuracy``, ``channel``
   * - C5
     - The only planted fault was in the logic.
     - medium
     - A circuit fault: the floor cell's bias device drawn at L 1 in place of L 10. A second, through the
       model: the output-mirror copy device drawn 21 um wide against the 20 um diode.
     - ``[[fault]]`` on rows ``winner_decisions`` and ``model_output_error``
   * - C6
     - Supply power is 1.89 mW at tt against a 1.2 mW design target; the rejection tails dominate the excess.
     - medium
     - Rejection tails cut from 30 to 10 bias units each (150 to 50 uA): 1.44 mW at tt on the extracted core,
       with every rejection loop at 46.6 deg or more. The rest stands above the 1.2 mW target; the datasheet
       tabulates the current by block.
     - ``power``, ``power_blocks``, ``wta_loop``, ``flags``
   * - C7
     - Below the floor current (about 1.3 uA) a column can be reported as ranked with the floor's current.
     - low
     - None in the circuit; the datasheet states it.
     - datasheet
   * - C8
     - At fast_hot the winner node is 0.29 V at 2 uA, so the input cascode runs in triode there.
     - low
     - None; the sense-copy cascodes of C1 leave the winner node as it was. ``output_accuracy`` is met at fast_hot.
     - ``decide_table`` prints ``winner_node_v_2``; ``accuracy`` at fast_hot
   * - C9
     - ``dhi`` and ``dlo`` enter registers with no synchroniser.
     - low
     - None in the circuit; the logic bench takes near ties decided either way.
     - ``seq_bench``
   * - C10
     - ``rank_op`` read its margin against a bench copy of the decision threshold.
     - low
     - The threshold is read from ``decide``'s own replica tail.
     - ``rank_op``
   * - C11
     - The column line sits at 0.865 V with 2 uA at slow_cold against a 0.55 to 0.75 V line.
     - low
     - The line was wrong, not the circuit: the upper level is set by the memory's own diode drop and costs
       nothing, so only the lower bound of 0.55 V, which keeps the photodiode biased behind the pixel cascode,
       is kept. It binds at 20 uA at slow_cold (0.648 V).
     - row ``column_line``
   * - D1
     - Held outputs under mismatch: at 20 uA the held copy had sigma 0.41 to 0.50 uA, mostly the ``pfet_01v8_lvt``
       W 20 L 2 diode-copy pairs of the output mirror (about 2.7% at slow_cold) and the WTA's input device against
       its winner copy (1.3%). ``output_accuracy`` ran on nominal devices only.
     - high
     - Every held output is a cascoded second-generation switched-current memory, so its own threshold cancels.
       The WTA's input devices and winner copies sit on triode degeneration (``nfet_01v8`` W 4 L 4, gate at vdd),
       which divides their pair error by 1 + gm R; each flag copy has a winner copy of its own.
     - row ``output_copy_mismatch`` (``output_copy``, 20 samples at slow_cold and fast_hot); ``records/matching.sp``
   * - D2
     - Flags under mismatch: 4 of 20 samples got every flag right at slow_cold. The rejection copies shared D1's
       devices, and the threshold mirrors and ``wta2`` pairs were never sampled.
     - high
     - Flag copies from the switched-current memories; threshold mirrors lvt W 16 L 4 on lvt triode degeneration;
       ``wta2`` inputs W/L 6/2.5 on L 8 triode degeneration with 4 um winner-node capacitors, so that the relative
       compare settles before ``vt1``. The held flag copies reach the pair only once rank 0 holds, so the
       sequencer takes ``vt0`` one cycle after the end of rank 0.
     - row ``flags_mismatch`` (20 samples at slow_cold and fast_hot); ``flags`` at every corner;
       ``records/reject_matching.sp``; ``make records`` (40 samples: 37 of 40 at slow_cold, the three misses
       late relative decisions, in ``doc/failures.md``)
   * - D3
     - Ranking at the top of the range: 32 of 40 at 18.5 uA with 0.5 uA spacing. A run with mismatch on one group
       of devices at a time showed the WTA input devices alone giving the whole loss (0.80 yield); the sense
       copies, ``decide``, the column memories and the followers gave 1.00.
     - high
     - The same degeneration of the input devices: the pair error at 18.5 uA falls from 1.3% to 0.66% at
       slow_cold.
     - row ``rank_mismatch_top`` (``rank_op`` at base 18.5, 20 samples at slow_cold); ``make records``
   * - D4
     - Each ``dhi``/``dlo`` bit reaches several flops of ``ermine_seq`` through the choice logic, so a near tie at mid-rail can resolve differently in each.
     - high
     - Not built yet: one eight-flop decision register at the rise of ``ckn``, and a flow figure for it.
     - ``signoff/pending`` (decision_register)
   * - D5
     - The model bench's code comparison cannot fail, because ``accuracy`` prints no codes.
     - medium
     - Not built yet.
     - ``signoff/pending`` (model_code_check)
   * - D6
     - The model's near-tie band comes from one point and separates columns from 16 nA against d* of 37.5 nA.
     - medium
     - Not built yet.
     - ``signoff/pending`` (model_near_ties)
   * - D7
     - The model's flags settle at once, and ``seq_bench`` runs typical parameters only.
     - medium
     - Not built yet; the sequencer now also takes ``vt0`` a cycle later.
     - ``signoff/pending`` (model_flag_timing)
   * - D8
     - The crossings predate the present design.
     - medium
     - Not rerun yet.
     - ``signoff/pending`` (crossings_rerun)
   * - D9
     - ``switch_overdrive`` leaves out the output-mirror switches and the ``r1en`` switch; the new output memories' gate switch reads 0.037 V at slow_cold between sampling levels.
     - medium
     - Not built yet.
     - ``signoff/pending`` (output_switch_sweep)
   * - D10
     - ``decide_table`` prints its margin at its start value when reads fail; ``core_op``'s settling has no row; ``power`` averages the first frame.
     - medium
     - Not built yet.
     - ``signoff/pending`` (bench_repairs)
   * - D11
     - Follower dummies stand in their own diffusion; the memory drain nodes carry 62.5 to 95.0 fF.
     - low
     - Not built yet.
     - ``signoff/pending`` (core_layout_repairs)
   * - D12
     - The model's block runs fed ``decide`` and ``reject`` from ideal sources.
     - low
     - Partly: the output-mirror block run now takes the WTA's winner copies; ``decide`` and ``reject`` are not changed yet.
     - ``signoff/pending`` (model_block_sources)
   * - E1
     - Four 2 uA columns tied after a full-scale frame lose rank 0 at slow_cold: their nodes pass the floor only
       after the hold.
     - high
     - Floor current halved to about 0.55 uA.
     - rows ``bottom_tie_function`` and ``bottom_tie_accuracy``

A second reading of the plan raised five cases that the table already holds: a near tie setting two exclusions in
one ``ckn`` (R14), a lit unselected pixel feeding the column line (R15), wrong codes at 0.5 uA spacing passing every
row (R16), the floor current raising the relative flag for a lone peak (R17) and the rejection loops without a
stability check (R18). Each is covered by the test named in its row.

Simulation of the first whole channel found two more faults, kept in ``doc/failures.md``: the floor cell's loop had
no node capacitor and rang, and it was not opened by the loop bench (``wta_loop`` now opens it with every column
dark); and the output and relative-flag windows were shorter than the WTA's settling at slow_cold (the sequencer now
tracks through h0 and h1 and takes ``vt1`` two cycles after ``r1en``).
