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
       ramp. The cold decay was measured (about 1 s at ss to bring the two nodes within 5 mV), far too
       long for a tester, so the discharge now ends with a clear: every word line is raised onto
       grounded bitlines while the rail is at 0, which empties both nodes in about 1 us.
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
     - Held, and still open. The project row node_difference holds the difference between the two
       nodes of every cell at the start of each ramp to 5 mV. The clear at the end of each discharge
       is meant to empty both nodes (the decay bench prints it on one column as
       clear_node_difference_mv), but the whole-macro stress run at tt still leaves 74.6 mV (schematic, ``signoff sim signoff/halbit.toml stress --corner tt``),
       whose cause in the macro's clear path is not found yet. The row stands in signoff/pending.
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

Back-drive bound
----------------

With vstress up and vdd still at 0, current into the vdd pin must stay below 1 uA. The vdd rail of a
small cache has a few nanofarads of decoupling and the processor's own leakage, well over 1 uA at
room temperature, holds it at 0, so 1 uA cannot lift it by a measurable amount or forward-bias a
periphery junction. The header's remaining current in this state is displacement current through
junction capacitance while vstress ramps (about 0.3 uA at 0.5 V/us), and a few nanoamperes once
vstress is steady.
