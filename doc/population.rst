Population bench
================

The population bench (``python3 -m halbit.population``) puts 256 bitcells with the kit's mismatch on
the real array header and runs the power-up, two 20 mV aging steps and a residue ramp as one
continuous transient at 100 C. The first 200 cells keep their kit draws and give the SNM, model
agreement and draw_sigma figures. The other 56 slots hold cells selected for the power-up state
figure. Sign-off runs it at five corners with two samples each.

Schedule
--------

Each power-up follows the macro's stress mode: a discharge of the rail, a gap, then the stress
switch ramps vdda to vstress and the cells are read at the end of an 80 us interval. The word lines
stay low through the whole run, and the bitlines are held at 0 through every discharge and gap and
at vdd otherwise.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Ramp
     - Discharge
     - Purpose
   * - 1
     - 2 ms
     - power-up from the checkerboard data of normal mode, then the first aging step
   * - 2
     - 2 ms
     - first re-power-up, then the second aging step
   * - 3
     - 2 ms
     - last re-power-up, after both aging steps
   * - 4
     - 0.1 ms
     - re-power-up from a residue: switches set q 5 mV above qb in every cell and open at the ramp
       start, 5 mV being the largest node difference the legal discharge leaves (stress bench,
       project row node_difference)

After reads 1 and 2 the ON-side pFET of each of the first 200 cells is shifted by +20 mV in |VTH|
and the OFF-side pFET by -20 mV, from the state ngspice reads where the run stops just after the
read.

Noise and decision windows
--------------------------

ngspice devices are silent in a transient, so each storage node of the measured cells gets one
seeded damped sine per ramp, with phase 0 and started at the ramp start, so that it carries no
current before. Its rms is the input-referred current noise of the nominal cell at its metastable
point on a 0.45 V supply, averaged from 50 kHz to 10 MHz (0.20 nA at ss and read_hot, 0.52 nA at tt, 0.78 nA at
write_cold and 1.17 nA at ff).

A cell decides while vdda passes 0.4 to 0.65 V, where its split grows with a time constant of tens
of nanoseconds. Steps longer than that constant damp the growth, so a balanced cell stays balanced.
The bench measures the growth time constant of a nominal cell at 0.4 to 0.8 V in 0.1 V steps and
runs the header alone once to find vdda against the time from a ramp start. The array's cells only
load the rail, so the array's ramp is close to that of the header alone. A breakpoint grid then
covers each ramp from the time the rail passes 0.2 V, spaced at 0.9 of a tenth of the growth time
constant at the rail, until the rail passes 0.8 V or a nominal cell would have grown by 25 e-folds,
whichever comes first. A balanced cell needs about 12 e-folds from a microvolt split to half of a
0.5 V rail. In a transient that has stopped and resumed, ngspice no longer cuts the step after each
breakpoint, so its longest step is the whole gap of the grid. The aging steps resume the run before
the later ramps, so the run also stops and resumes just before the first ramp, and every window
is stepped alike. A 10 ns grid covers the first 0.3 us of every discharge, where the rail falls
2.5 V. The run is otherwise limited to 10 us steps.

The run fails, naming the cells, when a cell is still unresolved (nodes less than half the rail
apart) with vdda at 0.8 V or resolves after the end of its grid. It also fails when any step of a
decision window, from a 0.2 V rail until every cell has resolved, exceeds a tenth of the growth
time constant at the rail by more than 5%.

Two environment variables serve the checks of the bench. HALBIT_SOLVER=sparse runs the transient
with ngspice's default sparse solver in place of KLU, and HALBIT_STEP_SCALE=0.5 halves the spacing
of both grids.

Qualifying cells
----------------

Only about one kit-drawn cell in 300 to 750 has hold lobes more than 40 mV apart at 0.6 V, so the
power-up state is counted on cells selected from the kit's distribution:

#. 100,000 candidates are drawn with the kit's sigma of each device from the run's seed.
#. Candidates whose model hold lobes differ by more than 30 mV are kept (1,581 to 2,800 in the
   runs of 2026-12-26).
#. In the order they were drawn, these are confirmed by transistor hold butterflies at 201 points
   until 56 have lobes more than 40 mV apart (600 or 800 tried, in batches of 200). The order keeps
   the confirmed cells a selection from the kit's distribution, not a reweighting of it.
#. Each confirmed cell fills one of the 56 unmeasured slots. Each device's delvto is written as its
   mismatch-off value plus the candidate's draw, in place of the instance's own kit draw, and is read
   back before and after the transient. A difference of more than 1 uV fails the run.
#. Each placed cell is classified from a 401-point hold butterfly of its read-back values, and
   counted when its lobes differ by more than 40 mV.

The bench prints the seed, the number of draws, the preselection threshold, the preselected,
tried and placed counts, the spread of the counted cells' lobe differences, the cells in the
smaller-lobe state and the unresolved cells apart, and the one-sided 95% (Clopper-Pearson) lower
bound of the fraction.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Figure
     - Definition
   * - read_snm_before_mv, read_snm_after_mv
     - read SNM mean-3sigma at 1.62 V of the 200 kit-drawn cells on their read-back draws, before
       and after the aging steps
   * - powerup_fraction
     - share of the counted placed cells that power up in the state of their larger hold lobe at
       ramp 1; powerup_cells, powerup_misses and powerup_unresolved give the counts
   * - ramp_v_per_us
     - steepest rise of vdda over any 10 ns anywhere in the run
   * - hold_model_error_before_mv, hold_model_error_after_mv
     - model against transistors, hold SNM mean-3sigma at 0.6 V on the same 200 draws, before and
       after the aging steps
   * - draw_sigma_error
     - largest gap between the read-back draws' sigma of a device size and the model's, in standard
       errors

The log also gives each cell's node levels before every ramp, the time and part of the run of the
steepest rise, the rail at which every cell had resolved in each window, the largest step there,
and for the kit-drawn cells the count in the larger-lobe state after each ramp.
