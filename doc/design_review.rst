Design review
=============

The plan was reviewed before any circuit was designed, and a second set of cases came from a later
reading of the plan and the specification. Each case is listed with what was done and the run that
covers it. Rows named here are the project's own rows in the sign-off configuration unless they are
called locked. A case whose run is not built yet says so.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 36 26

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A discharge clears the rail in tens of nanoseconds, but a storage node at 1 then decays only by
       subthreshold leakage, so the next ramp replays the old data.
     - high
     - The locked discharge figure is the highest of vdda and every storage node at the start of each
       ramp. A clear at the end of each discharge first raised every word line onto grounded
       bitlines, which broke the word-line row, so the bitlines are now held at 0 with the word lines
       low, and the legal discharge count covers the decay (datasheet, Legal stress settings).
     - stress bench (locked stress_discharge, project node_difference); decay bench
   * - The kit's sf set is fast N and slow P, and fs the reverse, so the write and read corners were
       the easy ones.
     - high
     - Corners named by purpose: write_cold is fs, read_hot is sf.
     - one-device corner test in pytest (test_devices)
   * - nfet_01v8 mismatch carries the size factor inside delvto, so minimum nFETs dominate.
     - high
     - Pull-downs 1.4/0.35, access 0.5/0.3, pull-ups at minimum. The model command prints the pFET share
       of hold-lobe variance at 0.6 V.
     - model bench (project row pfet_share); population bench
   * - An alter of delvto replaces the kit's value and wipes the mismatch draw.
     - medium
     - The aging step reads each pFET's delvto back and writes it plus or minus the step. ngspice only
       applies the new value at a fresh analysis, so a dummy altermod forces the device update.
     - pytest (test_aging: sign of the step, two mismatched devices keep their difference)
   * - Model and transistors compared on separate samples cannot meet a 10 mV agreement row.
     - medium
     - The model is evaluated on the read-back draws of the same 200 cells.
     - population bench (locked model_hold_before and model_hold_after)
   * - RESTORE reused the discharge count, so normal mode resumed on a half-charged rail.
     - high
     - Operating switch slewed too, RESTORE lasts 2^interval_log2 cycles.
     - stress bench (restore_vdda, restore_errors); macro bench checks vdda at the entry to normal mode
   * - The ramp figure was broken by the discharge fall and by Miller kicks at turn-on and turn-off.
     - high
     - The ramp figure is the steepest rise anywhere. The slew capacitor sits behind a diode so it never
       couples at turn-off, the gate reaches its plateau through that diode, and a 20 pF reservoir on
       vdda absorbs overlap coupling.
     - locked stress_ramp and powerup_ramp; project rows vdda_lowest, header_ramp, header_vdda_lowest
   * - Count pins allow a discharge or an interval shorter than the header's transitions.
     - medium
     - Legal ranges stated in the datasheet at a 100 kHz tester clock. The stress bench runs at the lowest
       legal counts.
     - stress bench; datasheet
   * - A tester that holds stress_en high re-enters stress, and reset in STRESS went straight to NORMAL.
     - medium
     - Start on a rising edge, armed after stress_en was seen low; stress_done held until stress_en
       falls; reset goes through SAFE and RESTORE.
     - Icarus cases re_entry and reset_in_stress (test_sequencer). The full self-checking bench is not
       built yet.
   * - With vstress up and vdd at 0, the level shifters settle at random and can back-drive vdd.
     - medium
     - A vdd-low detector powered from vstress forces every shifter off.
     - header bench (backdrive in the vstress-first sequence); stress bench (project row backdrive)
   * - Checkerboard patterns pass with row aliasing and lane swaps.
     - medium
     - Third pass with address-unique data {~addr[2:0], addr}, in a bench of its own at tt.
     - address bench (project row address_errors)
   * - Nothing held the bitline split at sense enable.
     - medium
     - The split is printed at every read.
     - macro bench (split_at_sae), column bench (column_split_at_sae). The sense amplifier offset with
       mismatch is not measured yet.
   * - Few qualifying cells make the power-up row fail by chance.
     - medium
     - The bench prints the qualifying and miss counts. With pull-ups at the kit's minimum the lobe
       difference has a sigma of about 15 mV, so only about 1% of cells qualify. This row is open.
     - population bench; the 1000-cell make target is not built yet
   * - Bitline energy was booked as small swings.
     - low
     - Budget corrected.
     - power bench (locked supply_current)

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 36 26

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The default gmin of 1e-12 S drains a 2 fF storage node in milliseconds, far faster than the real
       pFET leakage, so the legal discharge came out too short.
     - high
     - Held. The decay bench runs with gmin at 1e-18 S and repeats the run at 1e-19 S. The cold decay is
       about 200 times slower than with the default gmin.
     - decay bench (project row decay_gmin)
   * - A node residue under 100 mV still decides the re-power-up.
     - high
     - Held. The project row node_difference holds the difference between the two nodes of every
       cell at the start of each ramp to 5 mV. The 74.6 mV first measured at tt came from the ungated
       read mux (see the review of the landed design below).
     - stress bench (project row node_difference); the population bench re-powers from the state its
       discharge leaves
   * - vstress tied to vdd in the field was never simulated.
     - high
     - Held for the plan. Reset, restore, write and read run with vstress tied to vdd.
     - field bench at ss, write_cold and ff (project rows field_restore_vdda, field_errors)
   * - Agreement rows on shared draws cannot see a wrong sigma in the model.
     - medium
     - Held. The population bench compares the sigma of the read-back draws of each device type with the
       model's sigma.
     - population bench (project row draw_sigma)
   * - A count pin lowered mid-run, or a power-up without rst_n, can hold a state until the 31-bit
       counter wraps.
     - medium
     - Datasheet rules: counts steady while stress_busy is high, rst_n asserted after power-up.
     - datasheet, Pins; not simulated

Back-drive bound
----------------

With vstress up and vdd still at 0, current into the vdd pin must stay below 1 uA. The vdd rail of a
small cache has a few nanofarads of decoupling and the processor's own leakage, well over 1 uA at
room temperature, holds it at 0, so 1 uA cannot lift it by a measurable amount or forward-bias a
periphery junction. The header's remaining current in this state is displacement current through
junction capacitance while vstress ramps (about 0.3 uA at 0.5 V/us), and a few nanoamperes once
vstress is steady.

Review of the landed design
---------------------------

A later review measured the landed schematic on cut-down runs and found stress figures set by the
simulator rather than by the circuit, and a CI run of 349 CPU minutes. Each case is listed with what
was done and the row, test or run that covers it. The figures of the runs are in the README's
results and in Design failures.

.. list-table::
   :header-rows: 1
   :widths: 30 8 36 26

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The clear at the end of each discharge raised every word line onto grounded bitlines, so the
       locked stress_wordline row read 1625 to 1994 mV.
     - high
     - The clear is gone. The sequencer's registered bl_hold output holds the bitlines at 0 through
       DISCHARGE and the GAP after it (precharge off, both write-driver legs on), and the decoder no
       longer takes a clear. The access that the edge starting the run launched was cut short by
       wl_off inside the run (Design failures, Entry access cut short by wl_off), so the stress_en
       pin now closes the control's clock gate, and the bench sets stress_en low before its last
       write and read.
     - stress bench at every corner (locked stress_wordline, project wordline_rail_up)
   * - While the bitlines were held, the ungated read mux left one column of each pair on its sense
       amplifier, whose latch pFETs pulled that bitline up against the write driver.
     - high
     - Both mux columns are off while bl_hold is high.
     - stress bench (project row bitline_hold, at most 2 mV from 1 us after each hold starts)
   * - The decay was timed with nominal pull-ups, and the legal discharge count missed a factor of 2
       at ss.
     - high
     - The decay bench runs one slice with its bitlines held at 0, the decaying pull-up drawn 3 sigma
       slow and aged by the full 40 mV, at every corner. The legal discharge_log2 at a 100 kHz tester
       clock carries a factor of 2, and the datasheet gives the table with the tester time.
     - decay bench (project rows decay_gmin, decay_writes); datasheet, Legal stress settings
   * - The stress bench set no gmin, so its cold figures drained at 1e-12 S.
     - high
     - Both stress benches set 1e-18 S, and the failure note is corrected. Each discharge keeps
       discharge_log2 at 1 and stretches its two tester cycles to the legal time, with a breakpoint
       grid of 20 points a decade. At -40 C the 10.5 s legal discharge does not fit the run with
       1 ns edges, so a second transient with 2 us edges under a 10 ms step limit takes the
       discharge figures there (Design failures, Cold stress runs).
     - stress bench (locked stress_discharge, project node_difference and state_length, which also
       checks each discharge against its legal time); decay bench at ss and write_cold
   * - stress_ramp read 4.37 V/us at ff from integration error at the top of the ramp.
     - high
     - A breakpoint every 80 ns over each ramp of the run until the slowest ramp at the
       temperature has settled. The post script prints the longest step over each ramp until the
       rail is within 0.1% of its level (ramp_step_ns, about 42 ns) and the longest settling time.
       Runs with a breakpoint every 40 ns, which halve the step, give the halving check (README,
       Benches).
     - stress bench (locked stress_ramp); runs at both pacings in the README
   * - backdrive read about 20 uA at ff and read_hot from trapezoidal ringing after vdd had started
       to rise.
     - high
     - The powerup bench integrates with gear at a 10 ns step limit and takes the figure only while
       vdd is 0.
     - powerup bench at every corner (project row backdrive)
   * - The stress run at write_cold never reached stress_done, because the sequencer's transistors
       were integrated with long trapezoidal steps.
     - high
     - The stress bench replays the sequencer's gate netlist from Icarus at every corner. pytest runs
       the sequencer's own transistor deck with gear, trtol=1 and a 10 ns step limit at all five
       corners.
     - test_sequencer (test_spice_transient at five corners); stress bench at write_cold
   * - A replayed sequencer output was an ideal source at the corner's vdd, so with vstress up first
       it turned the discharge switch on while the vdd node was 0.
     - high
     - Each replayed output drives the core through an hd buffer on the vdd node.
     - powerup bench (project row override: discharge enable and both switch gates while the vdd-low
       detector holds them)
   * - The stress rows were not all measured at every corner, and the states of the run were not
       checked.
     - high
     - Every stress row runs at every corner at the shortest legal discharge count, and a post
       script checks the kind and tester-cycle count of every state of the run.
     - stress bench (project row state_length); stress_sequencer bench at tt with the sequencer as
       transistors at trtol=3 (project row state_length_transistors)
   * - One CI run cost 349 CPU minutes.
     - high
     - Replayed sequencer in the stress and power benches, sign-off's -j chosen from the cores and
       the free memory and printed by make test, and the CPU minutes of every bench and corner in
       the README. The stress bench paces only the run's ramps, a breakpoint every 40 ns for as
       long as the slowest ramp at its temperature takes, and the control's delay chain clears in
       four segments when the clock falls, which takes about a fifth of the points out of a macro
       cycle. The stress benches take their storage-node and bitline maxima from saved nodes after
       each transient, not from behavioural sources, which cut a stress run by about two thirds
       (Design failures, Observer sources). The budget is still missed (signoff/pending,
       ci_budget); the attempts are recorded in CI budget.
     - README, Benches; CI budget (attempts); the budget misses stand in signoff/pending
   * - The reltol 3e-3 misread was not explained.
     - medium
     - It is integration error through sensing. Every transistor bench keeps reltol at 1e-3 or
       tighter.
     - Design failures, Macro reads depend on the solver tolerance (runs at 1e-4, 1e-3 and 3e-3)

Review of the mismatch rows and the read path
---------------------------------------------

A review of the schematic after the stress rows were closed found the power-up of the population
bench decided by its own noise sources, the power-up row without a cell to count, hold_snm_rise
below its limit for a reason that no sizing removes, and read-path timing that the benches did not
resolve. Each case is listed below with the row, record or run that covers it.

Power-up decided by mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The review found, on a cut-down copy of the population bench at tt, the power-up set by the
bench rather than by each cell's mismatch. The bench is described in Population bench. Figures
below are from `signoff sim signoff/halbit.toml population --corner C --samples 2` at the five
corners (schematic, 2026-12-26) unless named otherwise.

Noise with a DC part. The damped-sine noise sources held amplitude times sin(phase) before their
start, so every storage node carried up to 0.46 nA from t = 0 and about 155 of 200 cells powered up
in the sign of the residue it left. Every noise source now has phase 0 and starts at its ramp, and
its rms comes from .noise of the nominal cell at 0.45 V (0.20 nA at ss and read_hot, 1.17 nA at
ff). The bench prints every cell's node levels before each ramp. Before the first three ramps the
two nodes of every cell are within 0.12 mV of each other at every corner. Covered by
test_noise_starts_from_zero and the population runs' logs.

Steps longer than the growth time constant. Each decision window has a breakpoint grid that holds
every step under a tenth of the growth time constant of a nominal cell at the rail (17.1 ns at
0.6 V at tt, 39.3 ns at ss, 7.6 ns at ff), from a 0.2 V rail until a 0.8 V rail or 25 e-folds of
growth. A cell unresolved at a 0.8 V rail or resolved after its grid fails the run with its index,
and every step of the window is checked against its limit at the rail (at most 0.94 of it). Every
cell resolved by a 0.44 to 0.71 V rail. Covered by
test_decision_grid_follows_the_growth_time_constant, test_decision_grid_stops_after_the_growth_exponent
and the population runs. The halving run is in Benches of the README.

Bitlines and word lines. The bitlines are held at 0 through every discharge and gap and the word
lines stay low, as in the macro's stress mode. Covered by
test_bitlines_held_through_every_discharge_and_gap.

powerup_ramp. The steep window was just after the second read in five of the six steep samples,
where the stress switch turns off and the run stops for its aging step, and at a discharge start
in the sixth. A 10 ns grid over the first 0.3 us of every discharge removes the second. In the
bench prints its time and part of the run. Both came from the 100 ps control edges, whose end a
resumed transient dropped (Design failures, Steep rise at the aging stops and discharge starts).
The edges are now 1 ns, the run stops only in the discharges and fails on a rise over 0.1 V/us
within 1 us of a resume. In the recorded runs the steepest rise falls on a ramp at every corner
(0.333 to 0.675 V/us). Covered by the locked row powerup_ramp and the resume check.

ss samples stopping after two ramps. Both ss samples complete all four ramps, and every row of the
bench has a value at ss. Covered by the population runs at ss.

Re-power-up from the worst legal residue. A fourth ramp starts with q 5 mV above qb in every cell
(4.97 to 5.02 mV at the ramp start), set by switches that open at the ramp start. Of the placed
cells whose larger lobe the residue opposes, 296 of 297 over the ten samples still settle in their
larger-lobe state. Among the kit-drawn cells the count in the larger-lobe state after the residue
ramp is within 12 of that after the last re-power-up, on the same draws. Covered by the population
runs' logs (residue ramp lines).

Sparse solver against KLU. The tt samples with the default sparse solver are recorded against KLU in
Benches of the README.

model_hold_before and model_hold_after. Met at every corner, 0.00 to 0.48 mV and 0.87 to 3.31 mV.
The noise still decides the cells within a few millivolts of balance: between the last re-power-up
and the residue ramp, on the same draws, 15 to 38 kit-drawn cells of 200 change state against the
residue, and 70 to 121 change state at the last re-power-up against 40 to 47 in the model. Covered
by the locked rows.

powerup_state. About one kit-drawn cell in 300 to 750 qualifies, so a 200-cell sample held none.
The row is now counted on 55 or 56 cells a sample selected from the kit's distribution and placed
in the array's unmeasured slots (Population bench, Qualifying cells). Covered by the locked row
powerup_state (0.927 to 1.000).

Hold SNM rise and crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The locked hold_snm_rise row reads 2.36 to 3.09% over the five corners against 10%, with the
bitcell kept as drawn. The model shows that the pull-up moves of the stress can at most balance each
cell, which gives 4.47 to 6.50% within the 40 mV shift, because the spread of the lobe sum is not
moved. Three attempts were measured through the model: up to 15 re-power-ups (4.28 to 6.21%), other
pull-down sizes (no size from 1.0/0.35 to 3.0/0.5 comes near 10%, and 1.0/0.35 brings pfet_share
to 0.634), and minimum pull-downs, which pass 10% only on a margin that has fallen to between 2 and
166 mV, outside the model's linear range. The analysis and the attempts are recorded in Hold SNM rise
attempts (``scripts/hold_snm_rise.py`` at the five corners, model, 2026-12-26). The row stays in
signoff/pending with its figure, and the stretch row vmin_drop is printed (9.8 to 25.5 mV).

The shortest bench of each block (column, header, decay, powerup, field and model) was run once
outside CI at slow and cold, at fast and hot with vdd at 1.62 V, and with the passives opposite to
the transistors at ff and ss. The header and powerup benches were also run with vstress at 2.375
and 2.625 V against vdd at 1.62 and 1.98 V at every corner's process and temperature. No block
stopped working and every row was met except hold_snm_rise and the stretch row vmin_drop, so no
mend and no new row were needed. The runs, their commands and figures are recorded in Crossings
(``make crossings``, schematic, 2026-12-26).

Read path against mismatch and timing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The split at sense enable had no offset to be held against, since the sense amplifier is
untrimmed. The offset bench places 32 slices' precharge, mux and sense amplifier with their
output loads on one pair of bitlines, each with its own mismatch draw, and steps the split by 1 mV
a read from -40 to +40 mV. The input offset sigma is 5.76 and 5.88 mV at ss and 5.66 and 5.69 mV
at read_hot (two samples each, ``signoff sim signoff/halbit.toml offset``, schematic,
2026-12-26), and halving the step limit to 25 ps moved it by 2.4% at ss. The smallest split at
sense enable, 666.7 mV in the whole-macro bench at ss, is about 113 sigma, and the 100 mV limit of
the split rows is 17 sigma. The project row senseamp_offset holds the sigma at 16.6 mV or less,
which keeps any split that meets those rows at 6 sigma or more. The mean offset, 1.3 to 2.8 mV, is not
held by a row. It contains about 1.5 mV of bias from the rising staircase (Design failures, Sense
amplifier offset from the winning node's sag), and halving the step limit moved it from 2.8 to
4.1 mV at ss.

The order of the word line falling and precharge turning on was not resolved, because the column
bench took 1 ns trapezoidal steps and the whole-macro bench crosses both edges in one step. The
column bench now integrates with gear and is fine enough (Design failures, Column read access
from long steps). The project row wordline_to_precharge takes the time from the word line's 50%
fall to precharge's 50% turn-on over all nine reads and writes of the column bench at every
corner, at least 0.1 ns. It reads 0.42 ns at ff and 1.0 ns at ss (``signoff sim
signoff/halbit.toml column``, five corners, schematic, 2026-12-26), so no timing change was needed.

A read lowered the high bitline before the word line rose, by charge sharing with a write-driver
stack node left below ground by the previous write (Design failures, Bitline droop from the write
driver). The enable device is now next to the bitline. The column bench raises the column select
and a data gate at the start of every read, and the project row bitline_droop holds the largest
droop of the selected bitlines before the word line rises to 20 mV at every corner. The same runs
read 0.21 mV at ff to 8.2 mV at ss, against 69.7 mV at tt with the old driver.

Review of the layout plan and the population noise
--------------------------------------------------

Before the array was drawn, a review read the plan's layout section against the landed schematic,
benches and sign-off configuration, and a later reading of the population bench found its noise
unlike the white noise that .noise describes. The bitcell and the array are now drawn and signed
off in their own analog configuration, and the macro's benches keep the schematic bitcell until
they move onto its extraction (signoff/pending, layout_benches).

.. list-table::
   :header-rows: 1
   :widths: 30 8 36 26

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 20: the extracted bitcell renumbers its devices and carries C lines, so benches that read or
       alter pull-ups by schematic name would be void, and taking the schematic instead would hide
       it.
     - high
     - q and qb are labelled on li, and the extraction keeps them: the array bench sets and reads the
       far cell through ``xdut.xcell_r15_c15.q`` on the extracted array. The macro's benches stay on
       the schematic bitcell, and say so, until they find devices by connection.
     - array configuration (array_split, extracted); signoff/pending layout_benches for the rest
   * - 21: listing the array with its layout in the macro's configuration flattens it and breaks the
       probes of the cells inside it.
     - high
     - The macro's configuration does not list the array. The array's wiring and LVS are judged in
       the array configuration, where LVS matches 1536 devices and 50 ports.
     - array configuration (drc, lvs, pex), ``signoff run signoff/array.toml``, 2026-12-26
   * - 22: a bitcell without taps of its own fails DRC and LVS as a listed block, and ports labelled
       as buses give no extraction.
     - high
     - A butted p-tap at each pull-down source and a butted n-tap at each pull-up source, an n-well
       strip 1.5 um wide, and ports labelled bl, blb, wl, vdda and vss on metal, as the schematic
       names them. The cell passes Magic's full DRC, KLayout's deck and LVS alone.
     - array configuration (drc, lvs of bitcell)
   * - 23: the and3_4 word-line driver gives 278 to 309 ps into a drawn line against 200 ps, and a
       folded pull-down would lower pfet_share.
     - medium
     - The pull-down is drawn as one 1.4/0.35 finger (the extraction reads w=1.4 l=0.35). The drawn
       word line is 88.5 um with 23.3 fF of wire, above the 12 to 21 fF that the case assumed, so the
       drive-8 stage must be sized against the extraction. The stage and the far-end rise row come
       with the benches on the extracted cell.
     - signoff/pending layout_benches
   * - 24: dummy cells at the edge add devices and fail LVS, and estimated wire capacitors left
       beside an extraction count the wire twice.
     - medium
     - Dummy poly only: the edge columns face a mirrored cell's poly without diffusion, the edge rows
       a poly stripe, and LVS finds exactly 256 x 6 devices. The array netlist has no wire
       estimates; the schematic benches keep the same estimates at the top level
       (array_wires), so no schematic figure moved (power at tt: 44.934 uA, schematic,
       2026-12-26, as before). The array configuration takes about 3 CPU minutes.
     - array configuration; README CPU table
   * - The decay bench wrote its words with the precharge off throughout, so the leg that pulled one
       bitline low held it low at the next write, and at its 1 s step limit ngspice dropped the far
       corner of 100 ps source edges and stepped over whole edges. One cell at tt held the wrong
       data before the discharge, and three at ff in a copy that precharged between writes.
     - medium
     - The bench writes as the control does: one 20 MHz cycle a word, precharge restored between
       writes, through the control's output gates and the decoder at the control's tt timing, with
       a 50 ms step limit and piecewise-linear sources. It writes the inverse pattern first, so every
       write of the pattern flips its cell at every corner.
     - decay bench (project row decay_writes, 0 at five corners; unflipped_writes 0), halving copies
       at tt, ss, ff and write_cold (Design failures, Decay-bench writes lost to dropped breakpoints)
   * - 25: the storage-node noise was one damped sine per node and ramp at a frequency drawn
       log-uniform from 0.5 to 10 MHz, carrying the power of the 50 kHz to 10 MHz band (1.65 nA peak
       at ff), which is not the white noise that .noise describes: a low draw is a near-constant
       current through the decision.
     - medium
     - Seeded white noise of the same density: Gaussian samples every 50 ns for 6 us from each ramp
       start, 0 outside the window and with no DC part, sigma = sqrt(S / (2 dt)) from the .noise
       density averaged over 50 kHz to 10 MHz. At tt and ff the sines and the white noise give 46 to
       66 and 50 to 58 flips of 200 between two power-ups, and 4 and 0 of 221 placed cells in the
       smaller-lobe state. Halving the noise step keeps powerup_state within its sampling error but
       raises the tt flip count by 8 on average, because a finer white grid adds noise above 10 MHz
       that the cell does not have, so the shares and the flip count are printed estimates that gate
       nothing, and the grid dependence stands in signoff/pending (population_noise_grid).
     - population bench at every corner (larger_lobe_5mv_share, larger_lobe_10mv_share,
       larger_lobe_20mv_share, powerup_flips); Population bench, Storage-node noise models; pytest
       test_noise_starts_from_zero, test_white_noise_carries_the_density_of_its_sigma,
       test_larger_lobe_share_known_answer, test_flips_between_two_power_ups
   * - A transient resumed at an aging stop could kick or collapse vdda: with the step limit at 8.5 us
       one ff sample fell from 2.62 to 0.70 V after each read, rose at 79.3 V/us at the third read,
       and read model_hold_after 17.66 mV. A resumed ngspice transient drops breakpoints within 5e-5
       of its step limit, so the 100 ps control edges lost their end and the stress switch's
       turn-off was crossed in one step of 27 to 115 ns.
     - high
     - Control edges of 1 ns. The run stops only halfway through the first three discharges, and
       each aging step takes the states at its read from the waveforms. The step limit keeps the
       merge distance at most half the closest breakpoint spacing. A 10 ns grid follows each stop,
       and the run fails when vdda rises faster than 0.1 V/us within 1 us of a resume.
     - population bench at every corner (resume check, locked powerup_ramp and model_hold_after);
       pytest test_resumed_transient_cuts_the_step_at_an_edge, test_resume_rises_known_answer,
       test_step_takes_the_state_at_the_given_time; Design failures, Steep rise at the aging stops
       and discharge starts
   * - The CI run, with the array's configuration, the decay bench's new writes and the white noise
       added, took 64.6 minutes on this session's machine, over the 60 that a landing may take.
     - medium
     - stress_sequencer at trtol=3 (every state keeps its length, a third fewer time points), and
       the array's configuration on the core that pytest leaves. The run took 53.2 minutes and 358
       CPU minutes. The aim of 200 CPU minutes and 30 minutes stays open.
     - README CPU table and CI figures; signoff/pending ci_budget; CI budget, Attempt 5
