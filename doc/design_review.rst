Design review
=============

Before design work the plan was read against the specification, with concrete cases worked by hand from the
kit's model files. A second round followed the first simulations of ``wta`` and ``outmirror``, and a third
covered the first cells. The table keeps each finding, the fix taken and the test or run that covers it. A test named here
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
     - A fifth WTA cell fed by a 1 uA floor, with no decision output.
     - ``channel`` frame with one lit and three dark columns
   * - R11
     - The sample window is 250 ns, and a 2 uA column starting above its level needs longer.
     - medium
     - The column line is parked at or below its sampling level while holding.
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

A second reading of the plan raised five cases that the table already holds: a near tie setting two exclusions in
one ``ckn`` (R14), a lit unselected pixel feeding the column line (R15), wrong codes at 0.5 uA spacing passing every
row (R16), the floor current raising the relative flag for a lone peak (R17) and the rejection loops without a
stability check (R18). Each is covered by the test named in its row.

Simulation of the first whole channel found two more faults, kept in ``doc/failures.md``: the floor cell's loop had
no node capacitor and rang, and it was not opened by the loop bench (``wta_loop`` now opens it with every column
dark); and the output and relative-flag windows were shorter than the WTA's settling at slow_cold (the sequencer now
tracks through h0 and h1 and takes ``vt1`` two cycles after ``r1en``).
