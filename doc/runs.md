# Runs and studies

These are the figures of the runs that wrote the committed files and of the
studies that shaped the method, each with the run or commit that made it. The
committed library, its LVF index, its report and the committed sample come from
the library run of commit a03e465. Older runs are kept for what they measured,
and their figures hold for that commit only.

## Library run of a03e465

The committed library, its LVF index and report were written at commit a03e465
by the library run's first command with `--cells inv_1 nor2_2 a21oi_2 mux2i_1
--jobs 8`, in 7113 s on eight workers. It simulated 6801 decks and took 1460
from the cache, which held the decks of a run of nor2_2's B->Y and a21oi_2's
B1->Y alone with the same package (`--cells nor2_2:B a21oi_2:B1`, stopped
once the library run could start). The decks it used took 62,295 ngspice
core-seconds (inv_1 2134, nor2_2 13,479, a21oi_2 22,597, mux2i_1 24,085),
56,127 of them between grid points (inv_1 2002, nor2_2 12,290, a21oi_2
20,521, mux2i_1 21,314). The sample was written from the same cache by the
second command at commit 5a929cf (417 decks from the cache, none simulated).

Its package splits a missed cell along the axis where Monte Carlo points on
the cell's edges miss, where the package of 10c9b48 split it as the
first-order scan asked (the method, section "LVF tables between grid points").
The run was priced at its start from the run of 0e9922c, whose decks took
102,240 core-seconds (the inverter class 2516, the NOR and AOI class 56,409,
the MUX class 43,315), with four more 200-sample points per missed check and
a raw reference of 16,000 to 64,000 samples for each miss left within 10%.
It took 61% of that, because the indexes came out smaller. No delay check
missed at a final index, so no raw reference ran in it.

| arc | LVF index | worst delay sigma error at the final cells | class bound | delay LVF |
|---|---|---|---|---|
| inv_1 A->Y | 17 x 14 | rise 8.1%, fall 7.2% | 8.74% | both written |
| nor2_2 A->Y | 17 x 12 | rise 4.9%, fall 6.4% | 6.58% | both written |
| nor2_2 B->Y | 18 x 13 | rise 6.4%, fall 6.5% | 6.58% | both written |
| a21oi_2 A1->Y | 13 x 10 | rise 4.4%, fall 6.5% | 6.58% | both written |
| a21oi_2 A2->Y | 9 x 9 | rise 6.4%, fall 5.8% | 6.58% | both written |
| a21oi_2 B1->Y | 20 x 14 | rise 6.6%, fall 6.3% | 6.58% | both written |
| mux2i_1 A0->Y | 18 x 14 | rise 5.4%, fall 4.8% | 5.95% | both written |
| mux2i_1 A1->Y | 16 x 14 | rise 5.9%, fall 4.8% | 5.95% | both written |

The report rounds to 0.1%, and a21oi_2 B1->Y's rise delay at 6.6% is within
its bound of 6.58% before rounding, as it counts no miss. The nominal tables
and the input pin capacitances are those of the library of 10c9b48 (and so of
4b338c1), value for value, so the timed paths below hold for this library too.
`signoff run signoff/library.toml` gave SIGNOFF OPEN, open only on the
presence rows of fa_1 and ebufn_8: logic 4 of 4, arcs 73 of 73, and the kit
median error 6.82%. `synth/run.sh` maps `synth/small.v` onto it with ABC's
Liberty mapper (a21oi_2 x3, inv_1 x4, nor2_2 x3, mux2i_1 as -dont_use).

nor2_2 B->Y's rise delay has a sigma that climbs steeply with slew between
0.0553 and 0.0596 ns (section "Library run of 10c9b48"). That rise lies in
the cell [6, 0] of the final index (slews 0.0531 and 0.0705 ns, loads 0.5 and
1.28 fF), whose check the scan put on the cell's edge at 0.0705 ns (std
-5.9% against the 200-sample direct value). The raw references below measure
the table inside that cell.

### Raw references between grid points

`prove-between` with `tests/cases/between_points.json` ran raw references at
eleven points, in sub-decks with their own seeds, each with its step check at
a quarter of the step. Three lie in inv_1's last LVF cells (40,000 samples
each). Eight lie in the cells of nor2_2 B->Y's rise delay and a21oi_2 B1->Y's
delay tables where the library of 10c9b48 missed, at those misses and at the
checks of this run's final index there, found by a listed check of those cells
on the committed index (16,000 samples each, 32,000 at nor2_2's 0.0575 ns and
0.5 fF, where 16,000 fell short of the late sigma's rule). The report was
written at commit d2f16a5 on the committed Liberty. Its references took 2319
ngspice core-seconds in 316 s on eight workers, and the rest came from the
cache of the references at bfa4d58 (3188 core-seconds on two workers). All 33
values are within 10%:

| point | std | early | late |
|---|---|---|---|
| inv_1 A->Y fall, 0.86306 ns, 124.586 fF | +4.7% | +5.4% | +2.0% |
| inv_1 A->Y fall, 0.7569 ns, 152.935 fF | +1.4% | +2.8% | +0.5% |
| inv_1 A->Y rise, 0.7569 ns, 152.935 fF | -0.4% | -0.8% | +1.9% |
| nor2_2 B->Y rise, 0.0618005 ns, 0.842 fF (miss of 10c9b48) | +8.2% | +5.3% | +6.3% |
| nor2_2 B->Y rise, 0.0574667 ns, 0.647 fF (miss of 10c9b48) | +6.5% | +5.6% | +4.4% |
| nor2_2 B->Y rise, 0.0575 ns, 0.5 fF | +1.8% | -5.9% | +6.0% |
| nor2_2 B->Y rise, 0.0704682 ns, 1.086 fF (check of cell [6, 0]) | -5.6% | -6.0% | -0.4% |
| a21oi_2 B1->Y fall, 0.017341 ns, 1.165 fF (miss of 10c9b48) | +0.9% | -0.3% | +1.6% |
| a21oi_2 B1->Y fall, 0.0181566 ns, 0.880 fF (check of cell [2, 1]) | -3.4% | +4.5% | -1.8% |
| a21oi_2 B1->Y rise, 0.113806 ns, 1.165 fF (miss of 10c9b48) | +4.0% | +3.4% | +5.5% |
| a21oi_2 B1->Y rise, 0.113806 ns, 1.260 fF (check of cell [9, 1]) | +7.3% | +6.4% | +5.5% |

Against the library of 10c9b48, the same references (commit bfa4d58) found
nor2_2 B->Y's rise delay and a21oi_2 B1->Y's fall delay absent at their
first points, with the same raw values.

## Library run of 10c9b48

The library, its LVF index and report before this one were written at commit
10c9b48 by the library run's first command with `--cells inv_1 nor2_2 a21oi_2
mux2i_1 --jobs 8`, with the class reports of 7725aa4, from the cache of the
run of commit 0e9922c: it simulated no deck and took 11,887 from the cache.
The sample was written from the same cache by the second command at commit
4d9ec9c, `--cells inv_1 nor2_2:A --offline` with the committed LVF index (433
decks from the cache, none simulated), after the sample lost nor2_2's B->Y and
mux2i_1's S->Y for CI's time (section "CI step times"). The package of 4d9ec9c
is that of 10c9b48.
Its package differs from 0e9922c's in what a delay table does that still
misses between grid points where the rounds or the point budget stop its
refinement: the run of 0e9922c left its arc out, and this one leaves out that
table's LVF tables and keeps the arc with its nominal table (design review
B-3). Its report adds each delay table's figures at the final cells.

The run of 0e9922c started from an empty cache. It simulated 10,744 decks and
took 1143 from the cache in 13,035 s on eight workers (3 h 37 min), and its
decks took 102,240 ngspice core-seconds (inv_1 2516, nor2_2 20,094, a21oi_2
36,315, mux2i_1 43,315), 96,072 of them between grid points (inv_1 2427,
nor2_2 19,000, a21oi_2 34,104, mux2i_1 40,541), where the run of 4b338c1,
checking centres only, spent 6953. It was started without a price per class.

| arc | LVF index | worst delay sigma error at the final cells | class bound | delay LVF |
|---|---|---|---|---|
| inv_1 A->Y | 19 x 17 | rise 7.6%, fall 8.4% | 8.74% | both written |
| nor2_2 A->Y | 16 x 16 | rise 4.8%, fall 6.3% | 6.58% | both written |
| nor2_2 B->Y | 18 x 19 | rise 11.1% (7 misses), fall 6.5% | 6.58% | rise left out (round 3 would take the index to 20 x 25 points, past 490) |
| a21oi_2 A1->Y | 13 x 14 | rise 4.6%, fall 6.5% | 6.58% | both written |
| a21oi_2 A2->Y | 11 x 12 | rise 5.5%, fall 5.8% | 6.58% | both written |
| a21oi_2 B1->Y | 21 x 22 | rise 7.3% (2 misses), fall 7.2% (1 miss) | 6.58% | both left out (round 4 would take the index to 23 x 23 points) |
| mux2i_1 A0->Y | 21 x 21 | rise 5.4%, fall 4.9% | 5.95% | both written |
| mux2i_1 A1->Y | 17 x 19 | rise 5.9%, fall 4.8% | 5.95% | both written |

The nominal tables and the input pin capacitances are those of the library of
4b338c1, value for value, so the timed paths below hold for this library too.
`signoff run signoff/library.toml` gave SIGNOFF OPEN, open only on the
presence rows of fa_1 and ebufn_8: logic 4 of 4, arcs 73 of 73, and the kit
median error 6.82%.

### Attempts

The issue of the check between grid points took four recorded attempts.

1. inv_1 alone (`characterise --cells inv_1 --lvf-index-out`, scratch
   output), checked at the scan's worst point with that point added: round 0
   missed at 18 of 72 delay checks (worst 18.7%), and after two rounds the
   third would have taken the index to 20 x 20, past the budget then of eight
   times the kit's points, so inv_1 was left out (1403 core-seconds between
   grid points).
2. inv_1 alone, cells split at their middles: passed after three rounds on a
   19 x 17 index, worst 8.4% against the inverter's bound of 8.74% (1375
   core-seconds between grid points).
3. The run of 0e9922c above: nor2_2 B->Y and a21oi_2 B1->Y left out at the
   budget of ten times the kit's points.
4. nor2_2 and a21oi_2 alone at twelve times the kit's points (a scratch copy
   of 0e9922c's package, from its cache, not committed): 790 decks simulated,
   6987 core-seconds, 1219 s on eight workers. nor2_2 B->Y still missed after
   three rounds (round 4 would take it to 24 x 31 points, past 588), at slew
   0.0575 ns by up to +9.3%, and a21oi_2 B1->Y after four (late +7.0% at
   slew 0.118 ns). So the budget stayed at ten times and the tables are left
   out.

The misses of nor2_2's B->Y rise delay sit where its sigma climbs steeply with
slew. Plain 200-sample standard deviations on the Liberty runs' seeds at 0.5
fF (18 runs through the package's `Characteriser` from a scratch script that is
not committed, at a tenth and a 40th of the transition):

| slew (ns) | std, a tenth (ps) | std, a 40th (ps) |
|---|---|---|
| 0.0531 | 0.430 | 0.431 |
| 0.0553 | 0.435 | 0.435 |
| 0.0575 | 0.460 | 0.470 |
| 0.0596 | 0.525 | 0.528 |
| 0.0618 | 0.545 | 0.545 |
| 0.0661 | 0.575 | 0.575 |
| 0.0705 | 0.606 | 0.606 |
| 0.0791 | 0.667 | 0.668 |
| 0.0878 | 0.730 | 0.730 |

The first-order scan does not show that rise, so it split the missed cells by
load, and the misses stayed at slew 0.0575 ns.

## Library run of 4b338c1

The committed library, its LVF index and report were written at commit 4b338c1
by the library run's first command with `--cells inv_1 nor2_2 a21oi_2 mux2i_1
--jobs 7`, from an empty cache, with the class reports of 7725aa4. It simulated
1642 decks and took 92 from the cache, which was empty when it started, in 2656
s on seven workers, and its decks took 13,430 ngspice core-seconds (inv_1 374,
nor2_2 3470, a21oi_2 4910, mux2i_1 4677), 6953 of them between grid points
(inv_1 296, nor2_2 2354, a21oi_2 2366, mux2i_1 1937). It was priced before it
started by the decks of the run of 7725aa4, which took 20,689 core-seconds when
they ran. The sample was written from the same cache by the second command,
`--cells inv_1 nor2_2 mux2i_1:S --offline` with the committed LVF index, at
commit 8d8e684, whose package is that of 4b338c1 (the commit between them
changed tests and documents only). The second command was run on its own,
outside the script, because `scripts/characterise --library` passes its further
arguments to both commands, so a `--cells` given to the library run replaces
the sample's cells too.

Every table value, every LVF index point and every left-out arc and table is
that of the run of 7725aa4. Only the input pin capacitances changed: they are
now the charge from the start of the input ramp to the input's delay threshold
over the swing to it (the method, section "Nominal runs and the index"), where
they were the charge over the whole edge and its window over the full swing.

| pin | rise, 7725aa4 (fF) | fall, 7725aa4 (fF) | rise, 4b338c1 (fF) | fall, 4b338c1 (fF) |
|---|---|---|---|---|
| inv_1 A | 2.057 | 2.055 | 1.918 | 1.631 |
| nor2_2 A | 4.050 | 4.073 | 3.820 | 3.232 |
| nor2_2 B | 4.112 | 4.112 | 3.772 | 3.235 |
| a21oi_2 A1 | 4.049 | 4.070 | 3.774 | 3.220 |
| a21oi_2 A2 | 3.980 | 3.965 | 3.877 | 3.243 |
| a21oi_2 B1 | 4.113 | 4.112 | 3.808 | 3.245 |
| mux2i_1 A0 | 2.056 | 2.054 | 1.867 | 1.603 |
| mux2i_1 A1 | 2.056 | 2.054 | 1.866 | 1.603 |
| mux2i_1 S | 4.046 | 4.035 | 3.879 | 3.246 |

`signoff run signoff/library.toml` gave SIGNOFF OPEN, open only on the presence
rows of fa_1 and ebufn_8: logic 4 of 4, arcs 73 of 73 (each pin capacitance
within signoff's factor of 1.35 of its own charge over swing, inv_1 A's 1.918
fF against 2.054 to 2.057 fF), and the kit median error 6.82% over 3236
entries, as before.

### Timed paths

The path is inv_1 (A) -> nor2_2 (A, B low) -> inv_1 (A) -> nor2_2 (B, A low),
cut after two, three or four cells, each cell driving only the next cell's
input and the last a capacitor. OpenSTA 3.1.0 times it on the Liberty
(`set_input_transition`, `set_load`, `report_checks -unconstrained`), and an
ngspice transient of the kit's netlists under `tt` at 1.8 V and 25 C, with an
ideal linear ramp whose 20-80% time is the slew and a fixed step of 0.2 ps,
gives the delay from the input's 50% crossing to the output's, as
`tests/test_timed_path.py` does. The table gives the 34 cases that were run on
the library of 7725aa4 and on that of 4b338c1; the test holds 18 of them. With
the charge over the whole edge, the worst error was +14.3% (two cells from a
1.5 ns rising input), and eight cases missed the specification's 10%. With the
charge to the delay threshold the worst is -5.2% (four cells from 0.01 ns).

| cells | input slew (ns) | load (fF) | input edge | ngspice (ps) | OpenSTA, 7725aa4 (ps) | error | OpenSTA, 4b338c1 (ps) | error |
|---|---|---|---|---|---|---|---|---|
| 2 | 1.5 | 0.5 | fall | 444.05 | 441.6 | -0.6% | 434.4 | -2.2% |
| 2 | 1.5 | 0.5 | rise | 142.68 | 163.1 | +14.3% | 138.3 | -3.1% |
| 2 | 1.5 | 2 | rise | 158.96 | 179.6 | +13.0% | 154.3 | -2.9% |
| 2 | 1.0 | 0.5 | rise | 149.22 | 166.5 | +11.6% | 146.6 | -1.8% |
| 2 | 0.65 | 0.5 | fall | 280.44 | 281.1 | +0.2% | 276.4 | -1.4% |
| 2 | 0.65 | 0.5 | rise | 144.99 | 159.9 | +10.3% | 143.6 | -1.0% |
| 2 | 0.2 | 0.5 | fall | 151.87 | 153.9 | +1.3% | 151.4 | -0.3% |
| 2 | 0.2 | 0.5 | rise | 113.72 | 122.2 | +7.5% | 113.4 | -0.3% |
| 2 | 0.05 | 0.5 | fall | 86.15 | 87.7 | +1.8% | 85.3 | -1.0% |
| 2 | 0.05 | 0.5 | rise | 80.99 | 84.2 | +4.0% | 79.7 | -1.6% |
| 2 | 0.01 | 0.5 | fall | 69.01 | 70.4 | +2.0% | 68.0 | -1.5% |
| 2 | 0.01 | 0.5 | rise | 66.55 | 68.2 | +2.5% | 64.0 | -3.8% |
| 3 | 1.5 | 0.5 | fall | 478.72 | 481.6 | +0.6% | 471.1 | -1.6% |
| 3 | 1.5 | 0.5 | rise | 176.13 | 198.5 | +12.7% | 171.6 | -2.6% |
| 3 | 1.5 | 2 | rise | 186.67 | 209.1 | +12.0% | 182.1 | -2.4% |
| 3 | 1.0 | 0.5 | rise | 180.69 | 199.8 | +10.6% | 178.0 | -1.5% |
| 3 | 0.65 | 0.5 | fall | 309.24 | 314.4 | +1.7% | 307.2 | -0.7% |
| 3 | 0.65 | 0.5 | rise | 175.07 | 191.5 | +9.4% | 173.5 | -0.9% |
| 3 | 0.2 | 0.5 | fall | 176.17 | 180.7 | +2.6% | 176.3 | +0.1% |
| 3 | 0.2 | 0.5 | rise | 142.48 | 151.4 | +6.3% | 141.3 | -0.8% |
| 3 | 0.05 | 0.5 | fall | 109.78 | 111.7 | +1.7% | 107.7 | -1.9% |
| 3 | 0.05 | 0.5 | rise | 109.59 | 113.6 | +3.7% | 107.9 | -1.5% |
| 3 | 0.01 | 0.5 | fall | 92.64 | 94.4 | +1.9% | 90.4 | -2.4% |
| 3 | 0.01 | 0.5 | rise | 95.35 | 97.7 | +2.5% | 92.3 | -3.2% |
| 4 | 1.5 | 0.5 | fall | 524.13 | 528.9 | +0.9% | 515.1 | -1.7% |
| 4 | 1.5 | 0.5 | rise | 228.93 | 253.8 | +10.9% | 221.6 | -3.2% |
| 4 | 0.65 | 0.5 | fall | 354.41 | 361.2 | +1.9% | 350.7 | -1.0% |
| 4 | 0.65 | 0.5 | rise | 226.76 | 244.3 | +7.7% | 221.4 | -2.4% |
| 4 | 0.2 | 0.5 | fall | 221.30 | 227.2 | +2.7% | 219.7 | -0.7% |
| 4 | 0.2 | 0.5 | rise | 193.92 | 203.0 | +4.7% | 188.3 | -2.9% |
| 4 | 0.05 | 0.5 | fall | 154.96 | 158.4 | +2.2% | 151.3 | -2.4% |
| 4 | 0.05 | 0.5 | rise | 161.02 | 165.2 | +2.6% | 154.8 | -3.9% |
| 4 | 0.01 | 0.5 | fall | 137.81 | 141.1 | +2.4% | 134.0 | -2.8% |
| 4 | 0.01 | 0.5 | rise | 146.81 | 149.3 | +1.7% | 139.2 | -5.2% |

## Library run of 7725aa4

The library, LVF index, report and sample that the run of 4b338c1 replaced
were written at commit 7725aa4 by the library run's two commands with `--cells inv_1 nor2_2 a21oi_2
mux2i_1`, from the cache, with the class reports of that commit (section "Class
reports of 7725aa4"). The cache was made in two passes on this machine, whose
cache had none of the earlier runs' decks. A first pass with the code of
43484e3 and the class reports before abc1d9a simulated 25,512 ngspice
core-seconds on six workers and was stopped while mux2i_1's rounds between grid
points ran. A pass with the code of abc1d9a and the new class reports then
simulated 4680 more (63 decks, 1803 s on seven workers, 1671 decks from the
cache). The decks that the library uses took 20,689 core-seconds when they ran,
9887 of them between grid points (inv_1 470, nor2_2 2795, a21oi_2 3796,
mux2i_1 2826), so about 9500 core-seconds of the two passes' decks are not used
by this library.

The step by spread took the same decisions as the run of 23a090b: the rise
delay tables of nor2_2 A->Y, a21oi_2 B1->Y and mux2i_1 A1->Y ran at a 40th of
the transition, and every other delay table at a tenth. No transition table was
checked, since every class's transition references miss and leave its
transition LVF tables out before the check. The MUX class's transition
references now miss too (the mean shift of S->Y's rise transition at [2, 2]),
so mux2i_1's transition tables no longer refine its LVF index, which is 8 x 8
where the run of 23a090b had 12 x 13 (round 0 and final, with one slew and one
load added for a delay miss at the first check).

| arc | delay centres (misses), round 0, then final | delay sigma worst / median, final | transition centres that miss, final | LVF index (added slews, loads) |
|---|---|---|---|---|
| inv_1 A->Y | 72 (2), then 180 (0) | 9.8% / 0.4% | 54 of 180 | 11 x 10 (4, 3) |
| nor2_2 A->Y | 72 (1), then 128 (0) | 8.4% / 0.6% | 33 of 125 | 9 x 9 (2, 2) |
| nor2_2 B->Y | 72 (3), then 220 (0) | 8.8% / 0.4% | 42 of 218 | 11 x 12 (4, 5) |
| a21oi_2 A1->Y | 72 (1), then 98 (0) | 9.0% / 0.7% | 23 of 98 | 8 x 8 (1, 1) |
| a21oi_2 A2->Y | 72 (0), then 72 (0) | 7.3% / 1.2% | 18 of 72 | 7 x 7 (0, 0) |
| a21oi_2 B1->Y | 72 (3), then 144 (0) | 8.0% / 0.4% | 23 of 144 | 10 x 9 (3, 2) |
| mux2i_1 A0->Y | 72 (1), then 98 (0) | 9.7% / 0.6% | 18 of 98 | 8 x 8 (1, 1) |
| mux2i_1 A1->Y | 72 (1), then 98 (0) | 9.6% / 0.4% | 18 of 98 | 8 x 8 (1, 1) |
| mux2i_1 S->Y | not checked, left out on its MUX references | | | 7 x 7 (0, 0) |

`signoff run signoff/library.toml` gave SIGNOFF OPEN, open only on the presence
rows of fa_1 and ebufn_8: logic 4 of 4, arcs 73 of 73, and the kit median error
6.82% over 3236 entries (25% allowed). Per cell, the medians of the same
entries of its reference check are inv_1 11.3%, nor2_2 4.9%, a21oi_2 6.8% and
mux2i_1 6.9%. The writer proof of the library's sample (`prove-writer` with
`tests/cases/writer_points.json`) compared 182 values and found the 136
left-out arcs and tables absent.

What the run left out:

| cell | left out | why |
|---|---|---|
| inv_1, nor2_2, a21oi_2, mux2i_1 | the transition LVF tables of every written arc | they miss between grid points, and every class's transition references miss |
| mux2i_1 | S->Y | the mean shift of its rise delay at [2, 2] misses (0.157 ps against 0.013 ps of 15,000 raw samples at a 40th, bound 0.063 ps) |
| fa_1, ebufn_8 | the cell | not run (their presence rows in `signoff/pending`) |

## Library run of 23a090b

The library, LVF index, report and sample that the run of 7725aa4 replaced were
written at commit 23a090b by the library run's two commands with `--cells inv_1 nor2_2 a21oi_2
mux2i_1` and `--jobs 7`. fa_1 and ebufn_8 were left out of the run, and
`signoff/pending` says why. The run simulated 1137 decks and took 993 from the
cache, in 8007 s wall-clock, and the decks it used took 34,130 ngspice
core-seconds (inv_1 949, nor2_2 6647, a21oi_2 9787 and mux2i_1 16747, by its
report).

The step by spread refined four tables to a 40th of the transition (the rise
delay of nor2_2 A->Y, a21oi_2 B1->Y and mux2i_1 A1->Y, and the fall transition
of mux2i_1 A1->Y). It passed 13 and did not check 19 (spread of 3% or more, or
left out already). The run wrote the same four cells as the run of d0fec7f
before it, with delay LVF tables only, and their delay tables hold between grid
points at every centre (worst 9.8%).

Between grid points, from the report's section on LVF tables between grid
points (sigma error is the largest of the standard deviation's, early and late
sigma's relative errors at a centre, round 0 is the first check on the kit's
index and "final" the final LVF index):

| arc | delay centres (misses), round 0, then final | delay sigma worst / median, final | transition centres that miss, final | LVF index (added slews, loads) |
|---|---|---|---|---|
| inv_1 A->Y | 72 (2), then 180 (0) | 9.8% / 0.4% | 60 of 180 | 11 x 10 (4, 3) |
| nor2_2 A->Y | 72 (1), then 128 (0) | 8.4% / 0.6% | 33 of 125 | 9 x 9 (2, 2) |
| nor2_2 B->Y | 72 (3), then 220 (0) | 8.8% / 0.4% | 40 of 217 | 11 x 12 (4, 5) |
| a21oi_2 A1->Y | 72 (1), then 98 (0) | 9.0% / 0.7% | 23 of 98 | 8 x 8 (1, 1) |
| a21oi_2 A2->Y | 72 (0), then 72 (0) | 7.3% / 1.2% | 18 of 72 | 7 x 7 (0, 0) |
| a21oi_2 B1->Y | 72 (3), then 144 (0) | 8.0% / 0.4% | 23 of 144 | 10 x 9 (3, 2) |
| mux2i_1 A0->Y | 72 (1), then 264 (0) | 8.5% / 0.3% | 19 of 264 | 12 x 13 (5, 6) |
| mux2i_1 A1->Y | 72 (1), then 264 (0) | 7.7% / 0.2% | 16 of 264 | 12 x 13 (5, 6) |
| mux2i_1 S->Y | not checked, left out on its MUX reference | | | 7 x 7 (0, 0) |

What the run left out, from `liberty/tt_025C_1v80.omitted` and
`signoff/pending`:

| cell | left out | why |
|---|---|---|
| inv_1, nor2_2, a21oi_2, mux2i_1 | the transition LVF tables of every written arc | they miss between grid points, and the transition references of the inverter and NOR/AOI classes miss as well |
| mux2i_1 | S->Y | its MUX reference is undecided (late sigma of the rise delay at [2, 2] moved +5.37% at a quarter of its step) |
| fa_1, ebufn_8 | the cell | not run by this library run (their presence rows in `signoff/pending`) |

No signoff verdict or kit median error of this library is in a committed file.
Its nor2_2 A->Y and mux2i_1 A1->Y rise delay tables ran at a 40th while their
class references had run at a tenth, which the project's own rule calls stale
(design review F-1), and it wrote both arcs' delay LVF tables nonetheless.

## Library run of d0fec7f

The library run of commit d0fec7f (`scripts/characterise --library --jobs 6`,
committed at 8ebe96b) wrote the library, LVF index, report and sample that the
run of 23a090b replaced. Its header and report name it. It had the terms chosen
per table, transition misses kept to transition tables, and the class reports
of section "Class reports of the sigma proof", the adder's with its step check.
It simulated 28 decks and took 1283 from a cache that stopped runs of commits
f51e63c, b224e00, 4dcd064 and d78ba17 had filled. The last two were stopped
while fa_1's rounds of added index points ran, once to let the adder's report
change which fa_1 arcs run.

By its report, the decks it used took 151,694 ngspice core-seconds (42.1
core-hours), of which fa_1 took 115,536 (82,170 between grid points), ebufn_8
17,119, mux2i_1 7054, a21oi_2 6305, nor2_2 4702 and inv_1 979. These are
wall-clock seconds per deck while up to fourteen decks and statistics runs
shared eight cores, so they overstate what a deck costs alone. Even so, from an empty
cache the run would take about 5 h 16 min on eight cores, past the four hours
of one corner (`spec:release1:library_run_four_hours`). The price per class
from the report of b135274 was 152, 4893, 6764, 37,176 and 33,018 core-seconds
(inverter, NOR/AOI, MUX, adder, three-state). The adder's came out three times
its price, because fa_1's arcs came back and each ran two rounds of added
points.

`signoff run signoff/library.toml` gave SIGNOFF OPEN on that library, with only
the presence rows of fa_1 and ebufn_8 open (logic 4 of 4, arcs 73 of 73,
reference passed), and a kit median error of 6.82% over 3236 entries (signoff's
figure). Per cell, recomputed from signoff's reference table
(`build/signoff/library/models/reference.tt_025C_1v80.csv`) as the median of
|own - kit| / |kit|, the errors were inv_1 11.3%, nor2_2 4.9%, a21oi_2 6.8%
(A1->Y 9.3%, A2->Y 7.4%, B1->Y 4.9%) and mux2i_1 6.9% (A0->Y 6.2%, A1->Y 8.2%).
The library's whole single-output cells made three classes with an inverter
and a two-input gate, so Yosys mapped `synth/small.v` onto it with ABC's
Liberty mapper (a21oi_2 x3, inv_1 x4, nor2_2 x3, mux2i_1 as `-dont_use`), and
`synth/equiv.tcl` proved the netlist.

### Its LVF index

The LVF index of that run (committed at 8ebe96b and replaced since) carried
each arc's outcome from that run's check. 9 arcs passed (inv_1's A->Y,
nor2_2's two arcs, a21oi_2's three, mux2i_1's A0->Y and A1->Y, and fa_1's
CIN->COUT), 4 failed (fa_1's A->COUT, B->COUT, A->SUM and CIN->SUM) and 5 were
not checked, being left out already (mux2i_1's S->Y, fa_1's B->SUM and
ebufn_8's three arcs).

### Between grid points

From the report of that run, section "LVF tables between grid points". Sigma
error is the largest of the standard deviation's, early and late sigma's
relative errors at a centre whose cell's corners share a way. Round 0 is the
first check on the kit's index, and "final" the final LVF index.

| arc | delay sigma, worst / median, round 0 | delay, final | points added (slews, loads) | transition sigma, round 0, then final | outcome |
|---|---|---|---|---|---|
| inv_1 A->Y | 17.0% / 1.1% (2 of 72 miss) | 9.8% / 0.4% (0 of 180) | 4, 3 in three rounds | 540.2% / 9.4%, then 309.9% / 4.5% (44 of 176 miss) | written with delay LVF, transition LVF left out |
| nor2_2 A->Y | 11.4% / 0.9% (1 of 72) | 8.4% / 0.7% (0 of 128) | 2, 2 in two rounds | 241.5% / 4.8%, then 127.9% / 2.5% (33 of 125) | written, transition LVF left out |
| nor2_2 B->Y | 15.2% / 0.9% (3 of 72) | 8.8% / 0.4% (0 of 220) | 4, 5 in two rounds | 124.1% / 6.4%, then 256.9% / 2.7% (41 of 217) | written, transition LVF left out |
| a21oi_2 A1->Y | 14.9% / 1.0% (1 of 72) | 9.0% / 0.7% (0 of 98) | 1, 1 | 68.1% / 4.4%, then 68.1% / 3.9% (23 of 98) | written, transition LVF left out |
| a21oi_2 A2->Y | 7.3% / 1.2% (0 of 72) | the same | 0, 0 | 63.9% / 1.8% (18 of 72) | written, transition LVF left out |
| a21oi_2 B1->Y | 14.6% / 0.9% (3 of 72) | 8.2% / 0.8% (0 of 144) | 3, 2 | 95.1% / 3.7%, then 137.3% / 2.4% (23 of 144) | written, transition LVF left out |
| mux2i_1 A0->Y | 10.1% / 0.9% (1 of 72) | 9.7% / 0.6% (0 of 98) | 1, 1 | 46.7% / 3.8%, then 46.7% / 3.5% (18 of 98) | written, transition LVF left out |
| mux2i_1 A1->Y | 10.1% / 0.9% (1 of 72) | 9.6% / 0.6% (0 of 98) | 1, 1 | 47.7% / 4.1%, then 47.7% / 3.4% (18 of 98) | written, transition LVF left out |
| fa_1 A->COUT | 21.4% / 1.2% (1 of 72) | 30.1% / 0.4% (8 of 198) | 5, 3 in two rounds | 24.8% / 1.5%, then 13.4% / 0.2% | left out, since a third round would take its index to 17 x 14 points, past 196 |
| fa_1 B->COUT | 21.1% / 1.3% (3 of 64) | 21.2% / 0.4% (15 of 226) | 5, 5 in two rounds | 15.1% / 2.7%, then 11.3% / 0.2% | left out (17 x 18 points) |
| fa_1 CIN->COUT | 8.3% / 1.1% (0 of 59) | the same | 0, 0 | 27.7% / 4.4% (6 of 52) | passed, out with its cell |
| fa_1 A->SUM | 30.5% / 1.6% (5 of 72) | 25.6% / 0.7% (13 of 154) | 5, 1 | 18.3% / 2.0%, then 11.1% / 1.5% | left out (22 x 11 points) |
| fa_1 CIN->SUM | 22.0% / 1.6% (3 of 72) | 38.9% / 0.9% (45 of 306) | 11, 3 in two rounds | 27.8% / 1.7%, then 37.4% / 0.2% | left out (34 x 14 points) |

mux2i_1's S->Y (its undecided MUX reference), fa_1's B->SUM (its +11.5% delay
reference miss) and ebufn_8's arcs (their undecided three-state references)
were left out before their centres ran. fa_1's arcs also hold 17 to 101
straddling centres each, reported beside the bilinear value. Where fa_1's
rounds added points, its delay misses grew (CIN->SUM from 3 to 45, at centres
the rounds themselves added). Its delay spread is not bilinear at the loads
where its output stage changes, and the rounds do not converge there.

### What it left out

The library of d0fec7f held four of the six cells: inv_1, nor2_2 and a21oi_2
whole, and mux2i_1 with A0->Y and A1->Y, all without their transition LVF
tables. What was left out stood in `signoff/pending` by name with its figures:

| cell | left out | why |
|---|---|---|
| every written cell | the transition LVF tables of every arc | each class's transition references miss or are undecided (inverter, NOR/AOI, adder, three-state), and every table misses between grid points anyway (design review B-1) |
| mux2i_1 | S->Y | its rise delay reference at [2, 2] is undecided, because late sigma moved +5.4% at a quarter of the step |
| fa_1 | the cell | B->SUM's early fall delay sigma at [4, 2] is 11.5% above 11,200 raw samples, so SUM keeps no arc after A->SUM and CIN->SUM miss between grid points within the point budget. A->COUT and B->COUT miss there too, and only CIN->COUT passes |
| ebufn_8 | the cell | every value of the three-state class's report is undecided (no step check), and A->Z's fall delay reference is smaller than its rule now asks |

## Terms per point and per table

The same centres, first check, with terms chosen per point (the code of commit
f51e63c) and per table (the code of commit d78ba17) are set side by side in
`reports/tt_025C_1v80_terms.md`. It was written by `python -m oxsigma.compare`
from two runs of `scripts/terms_round0 ... --cells a21oi_2 mux2i_1 ebufn_8` at
commit d78ba17 and the report of the library run of d0fec7f. The per-point
class reports there are those committed at b7fdd41, read with `git show`.

Terms per table changed the worst round-0 sigma error of the delay tables
little. ebufn_8's disable arc went from 55.0% to 45.6% (7 of 72 miss both
ways), A->Z from 32.8% to 32.6% and mux2i_1's S->Y from 10.9% to 12.2%, and
every other arc stayed within 0.1 point. It cut the transition misses of
ebufn_8's enable arc from 17 to 8 (worst 151.3% to 49.9%) and of A->Z from 10
to 7. At ebufn_8's disable arc the plain 200-sample standard deviation at the
centre misses its corners' bilinear value by as much as the fit does (+34.0%
against +33.9% at round 0's cell [2, 5]), so those misses are in the table's
shape, not in the estimator.

Centres decided (misses), and the worst and median sigma error, both ways (from
`reports/tt_025C_1v80_terms.md`, where "not checked" is an arc that commit
f51e63c's class reports left out before its centres ran):

| arc | table | round 0, terms per point | round 0, terms per table |
|---|---|---|---|
| a21oi_2 A1->Y | delay | not checked | 72 (1 miss), 14.9% / 1.0% |
| a21oi_2 A1->Y | transition | not checked | 72 (20 miss), 68.1% / 4.4% |
| a21oi_2 A2->Y | delay | not checked | 72 (0 miss), 7.3% / 1.2% |
| a21oi_2 A2->Y | transition | not checked | 72 (18 miss), 63.9% / 1.8% |
| a21oi_2 B1->Y | delay | 72 (3 miss), 14.6% / 0.9% | 72 (3 miss), 14.6% / 0.9% |
| a21oi_2 B1->Y | transition | 72 (17 miss), 94.4% / 3.9% | 72 (17 miss), 95.1% / 3.7% |
| ebufn_8 A->Z | delay | 72 (3 miss), 32.8% / 0.9% | 72 (3 miss), 32.6% / 0.7% |
| ebufn_8 A->Z | transition | 72 (10 miss), 37.5% / 1.1% | 69 (7 miss), 37.5% / 0.8% |
| ebufn_8 TE_B->Z:disable | delay | 72 (7 miss), 55.0% / 1.2% | 72 (7 miss), 45.6% / 1.4% |
| ebufn_8 TE_B->Z:enable | delay | 72 (0 miss), 8.1% / 0.7% | 72 (0 miss), 8.1% / 0.7% |
| ebufn_8 TE_B->Z:enable | transition | 72 (17 miss), 151.3% / 1.2% | 63 (8 miss), 49.9% / 1.1% |
| mux2i_1 A0->Y | delay | 72 (1 miss), 10.1% / 0.8% | 72 (1 miss), 10.1% / 0.9% |
| mux2i_1 A0->Y | transition | 72 (16 miss), 46.3% / 3.7% | 72 (16 miss), 46.7% / 3.8% |
| mux2i_1 A1->Y | delay | 72 (1 miss), 10.1% / 0.9% | 72 (1 miss), 10.1% / 0.9% |
| mux2i_1 A1->Y | transition | 72 (16 miss), 47.2% / 4.0% | 72 (16 miss), 47.7% / 4.1% |
| mux2i_1 S->Y | delay | 65 (1 miss), 10.9% / 1.4% | 65 (1 miss), 12.2% / 1.4% |
| mux2i_1 S->Y | transition | 47 (20 miss), 65.0% / 5.5% | 47 (19 miss), 66.1% / 4.8% |

## Class reports of 7725aa4

The committed class reports of the inverter, NOR/AOI, MUX and MUX sub-threshold
classes were first simulated at commit aad36be, each by `prove-sigma
--raw-from` of the report before it (those of 43484e3) with `--rerun delay`,
given the six class reports. They were written again the same way from the
cache at commit 5ca971d, with the moment check's delta-method errors, and
committed at 7725aa4. They carry the moment check at every reference point,
and the step check of every raw figure that they kept ran at the share that
figure ran at. `--plan` priced them first (the upper bounds below). The
inverter's raw figures came through two `--raw-from` runs, so no report names
the run that simulated them and its plan gave no price.

| report | decks simulated | ngspice core-seconds simulated | upper bound from `--plan` | wall-clock (s) |
|---|---|---|---|---|
| inverter | 22 | 618 | none | 711 |
| NOR/AOI | 224 | 5201 | 31,803 | 3164 |
| MUX | 280 | 4969 | 47,747 | 2895 |
| MUX sub-threshold | 40 | 1039 | 2391 | 1126 |

The figures are those of the runs at aad36be. The four ran side by side with
the library run's first pass, two workers each, so their wall-clock figures
are of a shared machine. In all they simulated 11,826 core-seconds (3.3
core-hours). The runs at 5ca971d took every deck from the cache.

Three delay references ran again whole. nor2_2's A->Y at [2, 2] and mux2i_1's
A1->Y at [2, 0] were stale, since their rise delay tables run at a 40th of the
transition, and their rise tables' side state ran again at a 40th (25,000 and
15,000 samples). mux2i_1's S->Y at [2, 2] was undecided at a tenth, its table's
step, so its rise tables ran at a 40th (`"share": 40` in
`tests/cases/sigma_points_library_mux.json`).

| reference | table | estimate against raw | move at a quarter step | moments |
|---|---|---|---|---|
| nor2_2 A->Y [2, 2], 25,000 samples at a 40th | rise delay | early -0.7%, late -0.8% | -0.02%, -0.00% | within |
| mux2i_1 A1->Y [2, 0], 15,000 samples at a 40th | rise delay | early -2.8%, late +2.4% | -0.05%, -0.04% | within |
| mux2i_1 S->Y [2, 2], 15,000 samples at a 40th | rise delay | early -5.2%, late -8.2% | +0.05%, -0.08% | mean shift 0.157 ps against 0.013 ps raw, past its bound of 0.067 ps |

The first two return their arcs to the library. S->Y's rise delay sigma is now
decided and within 10%, but its written mean shift misses (bound 0.063 ps),
because its table's samples at a tenth of the transition put the mean 0.14 ps
later than the raw samples at a 40th. So S->Y stays out, now on a decided
miss.

Every other moment was within its bound but one, nor2_2's B->Y fall transition
mean shift at [1, 1], whose class's transition LVF tables are out already. At
1.8 V the mean shift of a delay is at most about a picosecond (mostly a few
hundredths), below what the raw samples resolve, and no delay's mean shift
resolved a factor of 2 there. The transitions' mean shifts at 1.8 V and the
moments at 0.6 V resolved it (inverter 8 mean shifts and 4 skewnesses of 13
tables, NOR/AOI 7 and 3 of 18, MUX 3 and 0 of 12, MUX sub-threshold 4 and 2 of
4).

The first runs at aad36be took the raw skewness's standard error from a
bootstrap of the raw samples. The CI sample's sigma proof then missed at inv_1's
rise delay at 0.6 V: skewness 0.886 against 0.802 of 23,000 raw samples, past a
bound of 0.073. A run of 60,000 samples at the same point, whose first 23,000
are those samples, gave 0.860 (within 0.049), and sets of 23,000 drawn from a
log-normal of that skewness spread by 0.029, where the bootstrap had given
0.022. The raw values' errors are now those of as many samples of the written
distribution, by the delta method on its central moments up to the sixth
(`reference.null_errors`, `tests/test_moments.py`), and the CI point passes at
0.084 against a bound of 0.093. The same change brought S->Y's fall delay
skewness at 0.6 V (1.064 against 0.820 of 2000 raw samples, a miss at a bound
of 0.231) within its bound.

The inverter's step checks, run again at the share of its raw figures (a tenth
and a 40th), found the moves of commit 4dcd064 again: at [2, 0] the rise
transition's early sigma moved -10.61% and its late sigma +17.55%, and at
[2, 2] the fall transition's early sigma +4.58%. The committed report of
2358047 had run them at a 160th and a 640th and read -5.31%, +0.98% and
+0.13%. The fall transition's late sigma at [2, 0] moved +10.28% there and
+1.02% at its own share, and stays undecided, since the larger move counts.

## Class reports of the sigma proof

The class reports read by the library run of d0fec7f were these. Those of the
inverter, NOR/AOI and MUX classes were written by `prove-sigma --raw-from` at
commits b224e00 (inverter, MUX) and 86a59a2 (NOR/AOI, MUX at 0.6 V), which
their first lines name. They hold the estimates with the terms chosen per
table, from the library run's cache, and the step check's first sub-decks
simulated at both steps, against the raw figures of the reports written at
dc3da71 (terms per point), whose raw samples are no longer on this machine.
Those runs simulated 534, 3198, 2657 and 1075 ngspice core-seconds (7464 in
all, 2.1 core-hours), against the upper bounds of 1406, about 9900, about 6700
and about 2400 that `--plan`'s formula gives. The adder's report was written
the same way at commit d78ba17. It simulated 15,679 core-seconds (184 decks,
2874 s on six workers while other runs shared the machine), against the bound
of 73,308.

The three-state report is still that of dc3da71, with no step check, so every
one of its values reads as undecided. By the same formula, `prove-sigma --plan`
at commit d78ba17 priced its step check at no more than 37,465 core-seconds.
That check would not bring A->Z back, because with the terms per table A->Z's
fall delay reference (10,400 samples) is smaller than the 10,469 its rule now
asks (`spec:release1:reference_step_three_state`).

The inverter's report was written again at commit 2358047 (committed at
8f67e4b) from b224e00's, with the hinge terms and the step by spread. That is
the committed inverter report and the one that the library run of 23a090b
read. Its figures stand in the report and are not those of the inverter row
below.

Against the same raw figures, the terms per table changed nine compared values
by more than a point. They were computed with `oxsigma.compare.sigma_rows` from
the reports of dc3da71 and those above, and for the MUX class at 0.6 V from
b7fdd41's, with no change past a point there.

- nor2_2's A->Y fall transition late sigma at [2, 2], from +10.9% to +12.5%
- a21oi_2's A1->Y rise transition early sigma at [5, 2], from +4.1% to -6.5%
- mux2i_1's S->Y rise delay at [2, 2], from +2.4% to -0.8% (early) and from
  -0.6% to -5.6% (late)
- fa_1's CIN->COUT fall transition at [5, 0], from -6.2% to -0.6% (early) and
  from -7.2% to +3.3% (late)
- fa_1's B->SUM at [4, 2], its fall delay early sigma from +2.4% to +11.5% (a
  miss), and its fall transition from -10.2% to -5.1% (early) and from +3.2% to
  -3.8% (late)

B->SUM's fall delay table takes the full rule's 91 terms, where its point alone
kept 49 (design review DR28). The worst delay error of the MUX class went from
3.9% to 5.6%, and the adder's from 3.7% to 11.5%. The inverter's and NOR/AOI
class's are unchanged.

Outcome of each class in the reports read by the library run of d0fec7f:

| class | worst error of a delay value | transition values | largest move at a quarter step | outcome |
|---|---|---|---|---|
| inverter (report of b224e00) | -1.3% (early sigma of the rise delay at [2, 0], 40,000 samples), every delay value decided | +15.2% (late sigma of the fall transition at [2, 2], 38,000), and the rise transition at [2, 0] undecided (late sigma moved +17.6%, early -10.6%) | +17.6% (late sigma of the rise transition at [2, 0]) | inv_1 keeps its delay LVF tables, and the class's transition LVF tables are left out (limit a tenth) |
| NOR/AOI (86a59a2) | +3.4% (early sigma of a21oi_2 A1->Y's fall delay at [5, 2]), every delay value decided | +32.2% and +12.5% (late sigma of nor2_2's fall transitions at B->Y [1, 1] and A->Y [2, 2]), +11.2% at B->Y [6, 0] whose early sigma moved +5.8%, and a21oi_2's A1->Y [5, 2] and nor2_2's B->Y [1, 1] references smaller than their rule now asks (21,774 and 27,409 samples, against 19,000 and 26,500) | +5.8% | nor2_2 and a21oi_2 keep their delay LVF tables, and the class's transition LVF tables are left out (limit a tenth) |
| MUX (b224e00) | -5.6% (late sigma of S->Y's rise delay at [2, 2]), undecided because it moved +5.4% at a quarter step | within 5.1% | +5.4% | S->Y is left out, and A0->Y and A1->Y are kept (limit a tenth) |
| MUX at 0.6 V (86a59a2) | +2.1% (S->Y at [0, 1], 72,300 samples) | within 4.0% | -0.3% | every value decided and within 10% |
| adder (d78ba17) | +11.5% (early sigma of B->SUM's fall delay at [4, 2], 11,200 samples, and +2.4% with terms per point) | within 5.1%, and CIN->COUT's [5, 0] reference smaller than its rule now asks (10,900 samples, against 18,856) | -1.09% | B->SUM is left out on its delay miss and CIN->COUT is kept, while the class's transition LVF tables are left out (limit a tenth) |
| three-state (dc3da71) | no step check | no step check | none | every value undecided, so ebufn_8's A->Z and enable arc are left out, and with A->Z the cell |

### Cost of the references

Each class report gives the ngspice core-seconds of every deck it used, as each
deck took when it ran. In the class reports written at commit dc3da71
(committed at b7fdd41), these were wall-clock seconds per deck while other runs
shared the eight cores:

| class report | decks used | ngspice core-seconds of every deck used |
|---|---|---|
| inverter (`reports/tt_025C_1v80_sigma_library_inverter.md`) | 234 | 5,731 |
| NOR/AOI (`reports/tt_025C_1v80_sigma_library_nor_aoi.md`) | 787 | 25,718 |
| MUX (`reports/tt_025C_1v80_sigma_library_mux.md`) | 516 | 10,040 |
| MUX at 0.6 V (`reports/tt_025C_1v80_sigma_library_mux_subthreshold.md`) | 738 | 17,292 |
| adder (`reports/tt_025C_1v80_sigma_library_adder.md`) | 694 | 78,684 |
| three-state (`reports/tt_025C_1v80_sigma_library_three_state.md`) | 548 | 46,185 |

The committed reports written since with `--raw-from` give the decks of their
own runs, which differ from these, except the three-state report, which is
still that of dc3da71.

The reference decks behind those reports of dc3da71 were each priced with
`prove-sigma --plan` first and run with `--jobs` so that at most eleven decks
shared the machine:

| run | decks simulated | ngspice core-seconds |
|---|---|---|
| mux2i_1 S->Y at 0.6 V, 30,000 samples, then 72,300 | 128 and 424 | 3,753 and 10,250 |
| ebufn_8 enable rise transition at [6, 3], 14,600 samples | 283 | 11,029 |
| the study's three points (nor2_2 B->Y [1, 1] and [6, 0], inv_1 [2, 2]) | 232 | 5,493 |
| fa_1 B->SUM at [4, 2], 11,200 samples | 160 | 8,308 |
| fa_1 CIN->COUT at [5, 0], 10,900 samples (both side states) | 302, in three runs (two were stopped to change their worker count) | 41,949 |

## Grid reference of inv_1

`reports/tt_025C_1v80_grid_inv_1.md` (commit 8f67e4b, grids at a 160th of the
transition and at a 640th, 6740 ngspice core-seconds) gives the directed grid
at the inverter's four reference points and four more, [0, 0], [6, 6], [0, 6]
and [6, 0], both edges. It compares the grid with the estimator of the release
before (terms per table, no hinge, every table at a tenth of the transition)
and with the new one. The delay sigmas are within 1.5% either way. The
transition sigmas where the two differ most:

| point | table | release before: std / early / late | new | new table's step |
|---|---|---|---|---|
| [2, 0] | rise transition | +9.4% / +69.0% / -13.9% | +0.6% / +4.4% / -1.0% | a 160th |
| [2, 2] | fall transition | -3.5% / -10.7% / +13.7% | +0.3% / +5.9% / +1.5% | a 40th |
| [0, 0] | fall transition | +0.1% / -12.9% / +10.2% | -0.1% / -9.2% / +1.9% | a 40th |
| [6, 0] | fall transition | -2.1% / -1.7% / +0.6% | -1.5% / +9.9% / +1.3% | a 40th |

Three grid tables moved by more than 1% between a 160th and a 640th of the
transition ([2, 0] both edges, by up to 1.69%, and [6, 0] fall, by up to
2.56%), so those three decide nothing at that step. They ran again at a 640th
and a 2560th (`reports/tt_025C_1v80_grid_inv_1_fine.md`, commit 23a090b, 6445
ngspice core-seconds). There [2, 0]'s rise transition and [6, 0]'s fall
transition are decided, and [2, 0]'s fall transition still moved by up to
1.82%:

| point | table | release before: std / early / late | new | new table's step |
|---|---|---|---|---|
| [2, 0] | rise transition | +10.3% / +71.9% / -14.5% | +1.4% / +6.2% / -1.7% | a 160th |
| [6, 0] | fall transition | +0.2% / +0.9% / +1.6% | +0.8% / +12.8% / +2.2% | a 40th |

So the new estimator misses [6, 0]'s early fall transition sigma by 12.8%,
where the release before was within 1%. That table's transitions are left out
of the library for other reasons, and the miss stands in `signoff/pending`
(`spec:release1:transition_estimator_grid`). "New" in both tables is the
estimator of commits 8f67e4b and 23a090b, whose tables took every hinge that a
point kept. Commit 5c133d9 keeps six a table and takes a knot only with 20
samples on either side (inv_1's knots at -1.5 and 1.5 drop out). Neither grid
comparison was run again with it.

## Cost of a deck

The same decks of inv_1 were rendered by commit 514ab9a (before this work) and
by commit 108eb78. Each ran alone on one core with `taskset` while other cores
ran the library run, and each was timed as the CPU seconds of ngspice plus, for
the later decks, of measuring the crossings from their raw files:

| deck | before | after |
|---|---|---|
| Monte Carlo, 200 instances, per grid point and input edge | 1.55 s (load 9.5 fF, 7 slews, 21.7 s) | 0.46 s (every point, 98 runs, 29.8 s of ngspice and 15.1 s of measuring) |
| nominal, per grid point (25 points from [0, 0]) | 0.50 s (12.4 s) | 0.038 s (0.9 s) |
| nominal, per grid point (24 points from [3, 4]) | 0.40 s (9.7 s) | 0.106 s (2.5 s) |

Most of the cut is the model subset (every deck read the kit's whole section in
about 7 s) and the measurement from raw files instead of 5600 `meas` commands.
The transient step is unchanged.

Per 200-sample grid point and input edge, the Monte Carlo decks of the library
written at commit 4e87d86, from the cache of the runs of commits 108eb78 and
74daaa0 (seven at a time on eight cores), took 0.6 s for inv_1, 2.0 s for
nor2_2, 2.7 to 3.2 s for a21oi_2 and mux2i_1, 17 s for fa_1 with one output
measured and 22 s with both, and 12 to 24 s for ebufn_8.

## Memory of a deck

Every Monte Carlo deck holds up to 2000 devices, and each run sizes its worker
pool by the memory free when it starts. At about 0.68 MB a device (the
architecture, section "Monte Carlo engine"), a full deck holds more than a
gigabyte. Runs that share the machine must therefore be given `--jobs` so that
their decks fit together (at most 13 on this machine's 24 GB), or the kernel
ends one of them (design review W-2).

## CI step times

Each run below is a clean clone with an empty HOME, confined to two cores with
`taskset` unless it says otherwise, so the ngspice pool ran two workers as on a
two-core machine.

The run of commit eb087b2 on cores 0 and 1, whose sample still held every arc
of inv_1 and nor2_2 and mux2i_1's S->Y on the LVF index of the library run of
10c9b48, ended with exit 0 and both signoff runs SIGNOFF OPEN, open only on
pending rows, but took 4240 s (70 min 40 s), past the 60 minutes:

| step | seconds |
|---|---|
| install | 21 |
| characterise (655 decks simulated, 32 from the cache, 6658 ngspice core-seconds: inv_1 499, nor2_2 5226, mux2i_1 933) | 3490 |
| tests (579 passed and 6 listed misses, beside characterise) | 783 |
| synth and sta, on the sample and on the committed library | 3 |
| writer proof | 50 |
| sigma proof | 498 |
| pending checks (sample and library) | 4 |
| `signoff run signoff/sample.toml` whole, with the planted fault | 169 |
| `signoff run signoff/library.toml` whole | 5 |

nor2_2's two arcs ran 598 points of their LVF index (16 x 16 and 18 x 19),
where the index of 4b338c1 held 213 (9 x 9 and 11 x 12). So the sample lost nor2_2's B->Y
(342 points) and mux2i_1's S->Y, whose arc its raw reference leaves out of the
Liberty anyway (`spec:ci:nor2_2_b_and_mux_select_in_sample`).

The run of commit 7e1b168 on cores 2 and 3, with the sample of inv_1's and
nor2_2's A->Y, took 3250 s (54 min 10 s), the sample's signoff SIGNOFF PASS and
the library's SIGNOFF OPEN on pending rows only: install 26 s, characterise
1962 s (417 decks simulated, 32 from the cache), tests 915 s beside it, synth
and sta 2 s, writer proof 24 s, sigma proof 1137 s, pending checks 3 s, and
signoff 92 s and 4 s. Its sigma proof still held nor2_2's B->Y and mux2i_1's
S->Y, whose Liberty decks the sample no longer cached, so their points were
replaced by nor2_2's A->Y at commit a3f53ba. `prove-sigma` on those points
took 214 s on four cores from the library run's cache, with 12 values within
10% and 20 mean shifts and skewnesses within their bounds.

The run of commit 558d6f5 on cores 0 and 1, with those points, passed in 2614 s
(43 min 34 s), the sample's signoff SIGNOFF PASS and the library's SIGNOFF OPEN
on pending rows only: install 19 s, characterise 2060 s (417 decks simulated,
32 from the cache; its listed cells decided 4 written tables), tests 858 s
beside it (579 passed and 6 listed misses), synth and sta 3 s, writer proof 30 s
(168 values), sigma proof 389 s, pending checks 4 s, and signoff 106 s and 3 s.

The run of commit 8c24c32 on cores 0 and 1, with the sample on the LVF index
of the library run of a03e465 (inv_1 17 x 14, nor2_2 A->Y 17 x 12 points),
passed in 2160 s (36 min), the sample's signoff SIGNOFF PASS and the library's
SIGNOFF OPEN on the presence rows of fa_1 and ebufn_8 only: install 21 s,
characterise 1644 s (its listed cells decided 4 written tables), tests 810 s
beside it (635 passed and 6 listed misses), synth and sta 2 s, writer proof
25 s (168 values), sigma proof 352 s, pending checks 4 s, and signoff 107 s
and 5 s.

The run of commit a158ac2 on cores 0 and 1, while the other six cores were
nearly idle, passed in 3542 s (59 min 2 s), 58 s inside the 60 minutes of the
specification, section 8:

| step | seconds |
|---|---|
| install | 37 |
| characterise (the sample on the committed LVF index with its listed centres, 559 decks simulated, 4148 ngspice core-seconds by its progress lines) | 2505 |
| tests (467 passed and 6 listed misses, beside characterise) | 1154 |
| synth and sta, on the sample and on the committed library | 3 |
| writer proof (182 values compared, 136 left-out arcs and tables absent) | 72 |
| sigma proof (16 values, 28 mean shifts and skewnesses, 4 tables resolving each moment) | 679 |
| pending checks (sample and library) | 5 |
| `signoff run signoff/sample.toml` whole, with the planted fault | 236 |
| `signoff run signoff/library.toml` whole | 5 |

Both signoff runs ended SIGNOFF OPEN, open only on pending rows. The margin is
thin: the characterisation alone took 42 minutes, and the sample signoff four
times as long as at 35880f6.

The sample without ebufn_8, at commit 35880f6, on cores 2 and 3 while the other
cores stood idle:

| step | seconds |
|---|---|
| install (apt packages, virtual environment, PyPI packages) | 40 |
| characterise (`scripts/characterise` on the sample, with nominal runs of every side state, index refinement, Monte Carlo and finer-step decks, the LVF index's added points, the fixed centres, the capacitance decks and the statistics, in 140 decks and 2382 ngspice core-seconds) | 1569 |
| tests (`scripts/test`, 293 tests and 4 listed misses, beside characterise, 1251 s by pytest's count) | 1253 |
| synth and sta, on the sample and on the committed library (mapping and its SAT proof) | 3 |
| writer proof (151 values, and the 4 nominal values of S->Y's added point [2, 2] not compared) | 9 |
| sigma proof (`prove-sigma` on `tests/cases/sigma_points_ci.json`, 16 values, in 65 decks and 648 ngspice core-seconds) | 390 |
| pending checks (sample and library) | 5 |
| `signoff run signoff/sample.toml` whole, with the planted fault | 50 |
| `signoff run signoff/library.toml` whole | 5 |

That run took 34 min 32 s (2072 s) and ended with SIGNOFF OPEN for both
configurations, open only on pending rows. A run of commit 99811c6 the same way
took 39 min 52 s (2392 s, with characterise 1851 s, tests 1517 s beside it and
sigma proof 434 s), with the same verdicts and the same decks. The
between-points check passed on 3 decided tables (1 straddling and 4 left-out
transition tables reported). The run of e3594ab on the same two cores took 40
min 38 s (characterise 1865 s, tests 1568 s beside it, sigma proof 461 s),
while other runs shared the machine for part of it.

At commit 831d119 the sample still held ebufn_8's TE_B->Z disable arc, and the
sample's fixed centres between grid points and mux2i_1's refined LVF index had
joined it. The whole run took 57 min 43 s (3463 s), 2 min 17 s inside the 60
minutes. Its steps took:

- install 31 s,
- characterise 2864 s (5494 ngspice core-seconds), with the tests beside it,
  which took 1769 s by pytest's count,
- synth and sta 4 s, writer proof 14 s, sigma proof 470 s, pending checks 6 s,
- `signoff run signoff/sample.toml` 67 s and `signoff run signoff/library.toml`
  7 s.

Both ended SIGNOFF OPEN, open only on pending rows. The disable arc took 2853
ngspice core-seconds of the library run's sample. It was out of the sample's
Liberty (its cell has no combinational arc there) and so was not checked
between grid points. It was moved out of the sample to leave more than two
minutes of margin, and `spec:ci:three_state_in_sample` says so.

This release's sample (inv_1 and nor2_2 whole on their final LVF index, and
mux2i_1's S->Y) was run at commit 518a090 the same way, on cores 2 and 3.
Characterise took 2688 s (182 decks, 4327 ngspice core-seconds by its own count
at the last deck) with the tests beside it (333 tests, 1744 s), and the run
stopped at the writer proof after 2762 s, on a crash that commit fb22a78 mends.
The sigma proof, which now reruns its references' first sub-decks at a quarter
of the step, and the two signoff runs did not run on two cores, so that release
had no whole two-core figure. The run of a158ac2 above is the first since.

The same run of fb22a78 on all eight cores (while a two-core run of the last
steps shared two of them for part of it) passed in 1983 s. Its steps took
install 52, characterise 1385 (tests 1207 beside it), synth and sta 4, writer
proof 21 (286 values), sigma proof 432, pending checks 6, signoff sample 78 and
library 5. Both signoff runs gave SIGNOFF OPEN on pending rows only.

A run of commit 0d9b8e4, whose sigma proof had no class report, refined
nor2_2's and mux2i_1's tables that the Liberty had left out and ran its
references at their refined steps. The sigma proof alone took more than 10,000
ngspice core-seconds, and the whole CI 6704 s.

A sample that also held fa_1's CIN->COUT took 7000 core-seconds in a run at
commit 108eb78, 3761 of them for fa_1, which is why the sample holds no fa_1 arc
(design review T-4).

The test suite (`scripts/test` in the work tree at commit dc3da71, while five
reference decks ran on the other cores) gave 221 passed and 4 listed misses in
981 s.
