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
