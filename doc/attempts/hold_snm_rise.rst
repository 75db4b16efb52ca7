Hold SNM rise attempts
======================

The stress mode corrects a cell by moving its two pull-ups in opposite directions. After each
power-up the threshold magnitude of the on pull-up rises by one step and that of the off pull-up
falls by one step, and the re-power-up between steps lets a cell that has crossed balance settle
the other way. The locked row hold_snm_rise asks that the hold SNM at 0.6 V, mean minus 3 sigma,
rise by at least 10% after 40 mV of stress with re-power-up. Its figure comes from the stress
model, ``python3 -m halbit.stress --shift 40mV --step 20mV`` (model bench), which draws 200 000
cells from the kit's mismatch and moves each of them by two 20 mV steps. With the bitcell as drawn
(pull-ups 0.42/0.15, pull-downs 1.4/0.35, access 0.5/0.3) the figure is 2.36 to 3.09% over the
five corners, and the row stands in signoff/pending.

The bitcell is kept. The analysis below shows that no legal schedule of the 40 mV shift can reach
10% with this cell, and three attempts were measured.

Records
-------

Every figure in this document is from ``python3 scripts/hold_snm_rise.py --corner C`` (model,
2026-12-26), with ``--pulldown W/L`` where the pull-downs differ from the drawn cell. The script
builds the model exactly as the model bench does, from butterflies of the cell at the corner with
mismatch off, and draws the same 200 000 cells with the same seed. For the drawn cell and 20 mV
steps its figure equals the model bench's at every corner. A run takes 0.75 to 1.3 CPU minutes, and
``make rise`` repeats all 25 of them.

Analysis
--------

A cell's hold SNM is its smaller lobe, ``min(L0, L1) = (L0 + L1)/2 - abs(L1 - L0)/2``. The
pull-up moves of the stress shift the two lobes in opposite directions, so they can at most remove
the difference term. The lobe sum takes the mismatch of every device and is left nearly unchanged by
the moves, so it keeps its spread. The best that stress can do is therefore to balance every cell
exactly, and the model gives that ceiling directly: each cell's pull-ups are moved to equal lobes at
0.6 V, with no bound and again within the 40 mV shift.

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold SNM before, mean-3sigma
     - Mean
     - Sigma
     - Sigma of L1 - L0
     - Sigma of L1 + L0
     - Rise, 20 mV steps
     - Rise, every cell balanced
     - Rise, balanced within 40 mV
   * - tt
     - 223.20 mV
     - 240.05 mV
     - 5.62 mV
     - 13.12 mV
     - 7.93 mV
     - 2.36 %
     - 4.56 %
     - 4.47 %
   * - ss
     - 229.52 mV
     - 248.69 mV
     - 6.39 mV
     - 17.38 mV
     - 7.33 mV
     - 3.09 %
     - 6.58 %
     - 6.50 %
   * - ff
     - 185.84 mV
     - 204.90 mV
     - 6.35 mV
     - 12.40 mV
     - 10.23 mV
     - 2.39 %
     - 4.65 %
     - 4.56 %
   * - write_cold
     - 164.94 mV
     - 186.12 mV
     - 7.06 mV
     - 12.76 mV
     - 11.80 mV
     - 2.62 %
     - 5.19 %
     - 5.09 %
   * - read_hot
     - 221.89 mV
     - 236.85 mV
     - 4.98 mV
     - 13.66 mV
     - 5.62 mV
     - 2.76 %
     - 5.39 %
     - 5.28 %

Balanced cells keep a sigma of half that of the lobe sum at every corner. Against the margin that
a 10% rise needs:

.. list-table::
   :header-rows: 1

   * - Corner
     - Needed for 10 %
     - Balanced cells, mean
     - Sigma
     - Mean-3sigma
   * - tt
     - 245.52 mV
     - 245.27 mV
     - 3.96 mV
     - 233.38 mV
   * - ss
     - 252.47 mV
     - 255.62 mV
     - 3.67 mV
     - 244.62 mV
   * - ff
     - 204.42 mV
     - 209.84 mV
     - 5.12 mV
     - 194.49 mV
   * - write_cold
     - 181.43 mV
     - 191.20 mV
     - 5.90 mV
     - 173.50 mV
   * - read_hot
     - 244.08 mV
     - 242.29 mV
     - 2.81 mV
     - 233.86 mV

At tt and read_hot the margin needed lies above the mean of the balanced cells, so even a cell
population with no spread left would miss the row. At ss, ff and write_cold the remaining sigma would
have to fall to 1.05, 1.81 and 3.26 mV, and stress does not move it.

The correction adds a nearly fixed number of millivolts whatever the supply, so the rise as a share
grows only where the margin itself is small. Hold SNM mean-3sigma before and after two 20 mV steps,
with the gain in mV and, where the margin before is positive, as a share:

.. list-table::
   :header-rows: 1

   * - Supply
     - tt
     - ss
     - ff
     - write_cold
     - read_hot
   * - 0.25 V
     - 30.4 to 35.2 mV, +4.80 (15.8 %)
     - outside the grid
     - -15.8 to -11.4 mV, +4.44
     - -31.1 to -26.4 mV, +4.68
     - 60.3 to 67.9 mV, +7.59 (12.6 %)
   * - 0.30 V
     - 56.1 to 60.9 mV, +4.79 (8.5 %)
     - outside the grid
     - 11.5 to 15.9 mV, +4.39 (38.3 %)
     - -8.2 to -3.5 mV, +4.73
     - 84.6 to 92.1 mV, +7.56 (9.0 %)
   * - 0.35 V
     - 82.5 to 87.3 mV, +4.79 (5.8 %)
     - 9.5 to 15.0 mV, +5.51 (57.8 %)
     - 39.7 to 44.1 mV, +4.38 (11.0 %)
     - 17.7 to 22.3 mV, +4.64 (26.3 %)
     - 108.5 to 115.9 mV, +7.47 (6.9 %)
   * - 0.40 V
     - 109.5 to 114.3 mV, +4.80 (4.4 %)
     - 54.6 to 60.1 mV, +5.59 (10.3 %)
     - 68.5 to 72.9 mV, +4.40 (6.4 %)
     - 45.1 to 49.6 mV, +4.55 (10.1 %)
     - 132.1 to 139.4 mV, +7.30 (5.5 %)
   * - 0.45 V
     - 137.2 to 142.0 mV, +4.86 (3.5 %)
     - 100.7 to 106.5 mV, +5.80 (5.8 %)
     - 97.7 to 102.1 mV, +4.39 (4.5 %)
     - 73.7 to 78.1 mV, +4.48 (6.1 %)
     - 155.3 to 162.4 mV, +7.07 (4.6 %)
   * - 0.50 V
     - 165.5 to 170.5 mV, +4.98 (3.0 %)
     - 147.6 to 153.8 mV, +6.23 (4.2 %)
     - 127.1 to 131.5 mV, +4.42 (3.5 %)
     - 103.4 to 107.8 mV, +4.43 (4.3 %)
     - 178.0 to 184.8 mV, +6.80 (3.8 %)
   * - 0.55 V
     - 194.2 to 199.3 mV, +5.12 (2.6 %)
     - 191.9 to 198.6 mV, +6.78 (3.5 %)
     - 156.3 to 160.8 mV, +4.50 (2.9 %)
     - 133.8 to 138.2 mV, +4.38 (3.3 %)
     - 200.2 to 206.7 mV, +6.48 (3.2 %)
   * - 0.60 V
     - 223.2 to 228.5 mV, +5.26 (2.4 %)
     - 229.5 to 236.6 mV, +7.09 (3.1 %)
     - 185.8 to 190.3 mV, +4.45 (2.4 %)
     - 164.9 to 169.3 mV, +4.32 (2.6 %)
     - 221.9 to 228.0 mV, +6.12 (2.8 %)

At ss the model's grid starts at 0.35 V, because below it the nominal cell has a third stable point
(Design failures, Wrong lobes at low supply). The gain stays between 4.3 and 7.6 mV at every corner
and supply, and a rise of 10% is reached only where the margin before is below about 45 to 75 mV.
At 0.6 V the margin is 165 to 230 mV, so the row would need a gain of 16.5 to 23.0 mV, 3.2 to 4.2 times
what the correction gives.

The 6-sigma hold Vmin falls by 15.5 mV (tt), 9.8 mV (ss), 12.3 mV (ff), 13.6 mV (write_cold) and
25.5 mV (read_hot) with the same two steps. The stretch row vmin_drop (at least 50 mV) is printed
with these figures and gates nothing.

Attempt 1: more re-power-ups
----------------------------

repowers[3:0] allows up to 15 re-power-ups, so the 40 mV shift can be applied in 2, 4, 8 or 16 steps
of 20, 10, 5 or 2.5 mV. Smaller steps let each cell stop closer to balance.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 re-power-up, 20 mV steps
     - 3, 10 mV steps
     - 7, 5 mV steps
     - 15, 2.5 mV steps
   * - tt
     - 2.36 %
     - 3.58 %
     - 4.07 %
     - 4.28 %
   * - ss
     - 3.09 %
     - 5.08 %
     - 5.89 %
     - 6.21 %
   * - ff
     - 2.39 %
     - 3.61 %
     - 4.12 %
     - 4.35 %
   * - write_cold
     - 2.62 %
     - 4.00 %
     - 4.58 %
     - 4.84 %
   * - read_hot
     - 2.76 %
     - 4.25 %
     - 4.84 %
     - 5.08 %

Fifteen re-power-ups give 4.28 to 6.21%, close to the ceiling of balance within 40 mV and less
than two thirds of the row. This is also an upper bound, because the model decides each re-power-up
by the larger lobe however small the difference, while the transistors settle a near-balanced cell
by noise (Design failures, Re-power-up not decided by mismatch). The row's command keeps its
20 mV step.

Attempt 2: other pull-down sizes
--------------------------------

The pull-downs set the nFET share of the lobe variance and the size of the lobes. Larger pull-downs
reduce the nFET mismatch and raise the pFET share, and a smaller pair does the reverse. The nFET
sigma is 7.1 mV at the drawn 1.4/0.35, 4.3 mV at 2.0/0.5, 3.3 mV at 3.0/0.5 and 9.3 mV at
1.0/0.35.

.. list-table::
   :header-rows: 1

   * - Pull-downs
     - Corner
     - Hold SNM before, mean-3sigma
     - Rise, 20 mV steps
     - Rise, 15 re-power-ups
     - Rise, every cell balanced
     - pfet_share
   * - 2.0/0.5
     - tt
     - 232.83 mV
     - 2.07 %
     - 4.10 %
     - 4.34 %
     - 0.903
   * - 2.0/0.5
     - ss
     - 228.72 mV
     - 2.60 %
     - 5.45 %
     - 5.79 %
     - 0.975
   * - 2.0/0.5
     - ff
     - 196.21 mV
     - 1.92 %
     - 3.88 %
     - 4.14 %
     - 0.892
   * - 2.0/0.5
     - write_cold
     - 179.18 mV
     - 1.99 %
     - 4.08 %
     - 4.37 %
     - 0.885
   * - 2.0/0.5
     - read_hot
     - 219.93 mV
     - 2.26 %
     - 4.55 %
     - 4.82 %
     - 0.917
   * - 3.0/0.5
     - tt
     - 238.62 mV
     - 2.16 %
     - 4.40 %
     - 4.65 %
     - 0.937
   * - 3.0/0.5
     - ss
     - 226.66 mV
     - 2.38 %
     - 5.09 %
     - 5.42 %
     - 0.983
   * - 3.0/0.5
     - ff
     - 207.32 mV
     - 1.79 %
     - 3.69 %
     - 3.92 %
     - 0.930
   * - 3.0/0.5
     - write_cold
     - 187.63 mV
     - 1.78 %
     - 3.76 %
     - 4.02 %
     - 0.925
   * - 3.0/0.5
     - read_hot
     - 213.05 mV
     - 2.00 %
     - 4.17 %
     - 4.43 %
     - 0.945
   * - 1.0/0.35
     - tt
     - 214.92 mV
     - 2.69 %
     - 4.57 %
     - 4.90 %
     - 0.674
   * - 1.0/0.35
     - ss
     - 228.76 mV
     - 3.52 %
     - 6.85 %
     - 7.25 %
     - 0.885
   * - 1.0/0.35
     - ff
     - 175.54 mV
     - 3.01 %
     - 5.05 %
     - 5.44 %
     - 0.637
   * - 1.0/0.35
     - write_cold
     - 154.46 mV
     - 3.31 %
     - 5.64 %
     - 6.08 %
     - 0.634
   * - 1.0/0.35
     - read_hot
     - 224.14 mV
     - 3.38 %
     - 5.81 %
     - 6.21 %
     - 0.705

Larger pull-downs lower the rise at every corner. 1.0/0.35 raises it to 2.69 to 3.52% and the
ceiling to 4.90 to 7.25%, but it lowers the margin at tt, ff and write_cold and brings pfet_share to
0.634 to 0.674 at tt, ff and write_cold, next to that row's limit of 0.6. No size in this range
comes near 10%.

Attempt 3: minimum pull-downs
-----------------------------

With pull-downs at the kit's minimum, 0.42/0.15, the nFET sigma is 55.4 mV and nFETs carry most
of the lobe variance.

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold SNM before, mean-3sigma
     - Sigma
     - Rise, 20 mV steps
     - Rise, 15 re-power-ups
     - pfet_share
   * - tt
     - 98.71 mV
     - 25.57 mV
     - 16.25 %
     - 16.46 %
     - 0.061
   * - ss
     - 47.28 mV
     - 33.07 mV
     - 25.72 %
     - 25.54 %
     - 0.016
   * - ff
     - 78.86 mV
     - 25.22 mV
     - 18.91 %
     - 18.80 %
     - 0.045
   * - write_cold
     - 2.44 mV
     - 25.80 mV
     - 680 %
     - 708 %
     - 0.074
   * - read_hot
     - 166.31 mV
     - 16.74 mV
     - 11.89 %
     - 11.47 %
     - 0.056

The share passes 10% at every corner only because the margin before has fallen to between 2 and
166 mV. The margin after stress (114.8 mV at tt) stays below the drawn cell's margin before stress
(223.2 mV), pfet_share falls to 0.016 to 0.074 against 0.6, and the model no longer holds. Its
slopes are fitted over 10 mV of each threshold, while the nFET draws now reach 3 sigma at 166 mV,
so the lobes of most cells are extrapolated far outside the fit. The read SNM of this cell was not
measured. The attempt is not a design.

Outcome
-------

With the bitcell kept, the rise is bounded by the balance of each cell, 4.47 to 6.50% within the
40 mV shift, and the best legal schedule gives 4.28 to 6.21% (15 re-power-ups). The row's own
command gives 2.36 to 3.09%. hold_snm_rise stays in signoff/pending as unmet with that figure, and
the stretch row vmin_drop is printed with 9.8 to 25.5 mV.
