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
and the OFF-side pFET by -20 mV, according to the state the cell holds at the read. The run stops
halfway through each of the first three discharges, where the rail and every node are held at
ground. The first stop makes every decision window run in a resumed transient, and the next two
apply the aging steps, each with the states taken from the waveforms at the last time point at or
before its read.

Noise and decision windows
--------------------------

ngspice devices are silent in a transient, so each storage node of the measured cells gets a
seeded white noise current for 6 us from each ramp start. Independent Gaussian samples, drawn from
the run's seed, are set every 50 ns and joined linearly. The source is 0 at both ends of its window
and outside it, and the samples have their mean removed, so that no current flows through the
discharges and the source moves no net charge.

Linearly joined independent samples of standard deviation sigma every step dt have a one-sided
density of 2 sigma^2 dt well below 1/dt, so sigma = sqrt(S / (2 dt)) carries the density S.
S is the input-referred current noise at q of the nominal cell at its metastable point on a 0.45 V
supply, from .noise, averaged from 50 kHz to 10 MHz. This gives sigma of 0.20 nA at ss and
read_hot, 0.52 nA at tt, 0.78 nA at write_cold and 1.17 nA at ff. The band stays fixed when the step
changes, so a finer grid keeps the density and adds noise only above 10 MHz. Note that the cell's
density is not white. It falls roughly as flicker noise does, ten- to twentyfold in amplitude from
50 kHz to 5 MHz (1.55 to 0.15 pA/sqrt(Hz) at ff, 1.09 to 0.059 pA/sqrt(Hz) at tt), so the white
source has the band's average density, which the cell's own noise has near 0.8 MHz at ss, 1.1 MHz
at tt and 1.8 MHz at ff. Noise corners within 5 ns of a decision window are moved onto its grid,
because a resumed transient drops any breakpoint within 0.5 ns of the last time point.

A cell decides while vdda passes 0.4 to 0.65 V, where its split grows with a time constant of tens
of nanoseconds. Steps longer than that constant damp the growth, so a balanced cell stays balanced.
The bench measures the growth time constant of a nominal cell at 0.4 to 0.8 V in 0.1 V steps and
runs the header alone once to find vdda against the time from a ramp start. The array's cells only
load the rail, so the array's ramp is close to that of the header alone. A breakpoint grid then
covers each ramp from the time the rail passes 0.18 V, spaced at 0.9 of a tenth of the growth time
constant at the rail, until the rail passes 0.8 V or a nominal cell would have grown by 25 e-folds,
whichever comes first. A balanced cell needs about 12 e-folds from a microvolt split to half of a
0.5 V rail. In a transient that has stopped and resumed, ngspice no longer cuts the step after each
breakpoint, so its longest step is the whole gap of the grid, and every window runs after the first
stop so that all are stepped alike. The grid starts at 0.9 of the 0.2 V rail where the check below
starts, because the array's rail runs a few nanoseconds ahead of the header's. A 10 ns grid
covers the first 0.3 us of every discharge, where the rail falls 2.5 V, and the first 1 us after
every stop.

A resumed transient also drops every breakpoint closer than 5e-5 of its step limit to the last
time point (0.5 ns at 10 us) before it cuts the step after a breakpoint. The control edges are
therefore 1 ns long, and the step limit is at most 10 us and at most the closest breakpoint spacing
over 1e-4 (8.88 to 8.92 us at ff, 9.43 us at read_hot and 10 us at the other corners in the runs of
2026-12-26). Design failures, Steep rise at the aging stops and discharge starts, gives the case
that this prevents.

The run fails, naming the cells, when a cell is still unresolved (nodes less than half the rail
apart) with vdda at 0.8 V or resolves after the end of its grid. It also fails when any step of a
decision window, from a 0.2 V rail until every cell has resolved, exceeds a tenth of the growth
time constant at the rail by more than 5%. It fails, naming the resume, when vdda rises faster
than 0.1 V/us within 1 us of a resume, where the discharge holds the rail at ground.

Three environment variables serve the checks of the bench. HALBIT_SOLVER=sparse runs the transient
with ngspice's default sparse solver in place of KLU, HALBIT_STEP_SCALE=0.5 halves the spacing of
every grid and the step limit, and HALBIT_NOISE_SCALE=0.5 sets the noise samples every 25 ns with
sigma raised by sqrt(2), at the same density.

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
   * - larger_lobe_5mv_share, larger_lobe_10mv_share, larger_lobe_20mv_share
     - share of the kit-drawn cells with hold lobes more than 5, 10 or 20 mV apart that power up in
       the state of their larger lobe at ramp 1, printed and not held by a row
   * - powerup_flips
     - number of kit-drawn cells whose state at the residue ramp differs from that at the last
       re-power-up, on the same draws, printed and not held by a row

The log also gives each cell's node levels before every ramp, the time and part of the run of the
steepest rise, the rail at which every cell had resolved in each window, the largest step there,
and for the kit-drawn cells the count in the larger-lobe state after each ramp.

Storage-node noise models
-------------------------

Before the white noise, each storage node got one damped sine per ramp, at a frequency drawn
log-uniform from 0.5 to 10 MHz and with an amplitude that carried the power of the whole 50 kHz to
10 MHz band (1.65 nA peak at ff). That is not the noise that .noise describes. A low draw is a
near-constant current through the 0.4 us in which a cell decides, and a high one is filtered out by
the cell. The white noise has the density of the .noise run, so it replaced the sines.

The table compares both on the same draws at tt and ff (``signoff sim signoff/halbit.toml
population --corner C --samples 2``, schematic, 2026-12-26). The sines come from a copy of the
bench with its earlier noise block and are otherwise as committed. Each cell gives both samples.
The placed cells count those in the smaller-lobe state at ramp 1.

.. list-table::
   :header-rows: 1
   :widths: 26 8 14 13 13 13 13

   * - Noise
     - Corner
     - powerup_flips
     - larger_lobe_5mv_share
     - larger_lobe_10mv_share
     - larger_lobe_20mv_share
     - Placed cells
   * - damped sines
     - tt
     - 46, 59
     - 0.868, 0.838
     - 0.860, 0.941
     - 0.952, 1.000
     - 0 of 111
   * - damped sines
     - ff
     - 66, 66
     - 0.809, 0.816
     - 0.833, 0.878
     - 0.900, 0.958
     - 4 of 110
   * - white, 50 ns
     - tt
     - 50, 58
     - 0.868, 0.846
     - 0.893, 0.906
     - 1.000, 1.000
     - 0 of 111
   * - white, 50 ns
     - ff
     - 56, 55
     - 0.816, 0.824
     - 0.833, 0.866
     - 1.000, 0.958
     - 0 of 110
   * - white, 25 ns (HALBIT_NOISE_SCALE=0.5)
     - tt
     - 60, 66
     - 0.875, 0.831
     - 0.957, 0.882
     - 1.000, 0.960
     - 0 of 111
   * - white, 25 ns (HALBIT_NOISE_SCALE=0.5)
     - ff
     - 58, 55
     - 0.872, 0.750
     - 0.911, 0.805
     - 0.950, 0.958
     - 1 of 110
   * - white, 50 ns, step limit halved (HALBIT_STEP_SCALE=0.5)
     - tt
     - 51, 58
     - 0.868, 0.846
     - 0.893, 0.906
     - 1.000, 1.000
     - 0 of 111
   * - white, 50 ns, step limit halved (HALBIT_STEP_SCALE=0.5)
     - ff
     - 62, 60
     - 0.809, 0.816
     - 0.833, 0.854
     - 1.000, 0.958
     - 0 of 110

The two models give nearly the same figures. The storage-node noise at the decision, not the shape
of the sources, changes the state of a quarter to a third of the kit-drawn cells between two
power-ups at 100 C, and 13 to 19% of the cells more than 5 mV from balance take the smaller lobe.
With white noise no placed cell took its smaller lobe, against four in one ff sample with the sines
(powerup_fraction 0.927).

Halving the noise step to 25 ns at the same density left powerup_state at 1 in every tt sample and
moved one ff sample to 0.982 (one of 55 placed cells), within the sampling error of a fraction near
1 from 55 cells. It did not leave the flip count within its sampling error at tt. At ff the count
moved by one on average. At tt two more samples (``--seed 2``) and a quarter step (12.5 ns,
HALBIT_NOISE_SCALE=0.25) give the table below, on the same draws in each column.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Noise step
     - powerup_flips
     - larger_lobe_5mv_share
     - hold_model_error_after_mv
     - Placed cells
   * - 50 ns
     - 50, 58, 56, 59
     - 0.868, 0.846, 0.849, 0.822
     - 2.08, 3.02, 3.10, 2.62
     - 0 of 222
   * - 25 ns
     - 60, 66, 68, 62
     - 0.875, 0.831, 0.897, 0.778
     - 2.02, 3.01, 4.28, 4.42
     - 0 of 222
   * - 12.5 ns
     - 58, 70, 62, 80
     - 0.771, 0.787, 0.870, 0.778
     - 4.67, 5.31, 3.88, 5.13
     - 1 of 222

The flip count rises by 3 to 12 in each pair from 50 to 25 ns, 8.3 on average against a binomial
sampling error of about 4.5 for that mean, and by 3.5 more on average at 12.5 ns, so it does not
settle as the step shrinks. hold_model_error_after_mv, a locked figure, rises by up to 2.6 mV, as
more cells are aged from states that the noise set. The white source carries the band's average
density up to the Nyquist frequency of its step, but the cell's own density at tt has fallen to a
third of that average in amplitude by 10 MHz (0.051 against 0.165 pA/sqrt(Hz)), and a tt cell,
with a growth time constant of 17 to 36 ns, still responds there. A finer grid therefore adds noise
that the cell does not have. The 50 ns step, whose linear interpolation also attenuates the
5 to 10 MHz noise, is kept. The flip count and the larger-lobe shares depend on the noise model by
this much at tt, and a noise source shaped to the .noise spectrum is not built yet.

Halving the step limit and every grid (HALBIT_STEP_SCALE=0.5, a 5 us limit at tt and 4.4 us at ff,
two samples each, against the same samples of the five-corner run) moved the locked figures by less
than 0.1%, except hold_model_error_after_mv, which moved by 0.12 mV at tt and 0.25 mV at ff in one
sample each (the transistors' hold SNM mean-3sigma after the aging steps moved from 206.39 to 206.51
mV and from 188.23 to 187.99 mV). The larger-lobe shares moved by less than 1%. The flip count moved
by 1 and 0 at tt but by 6 and 5 at ff, about 10%. powerup_flips is therefore an estimate, and with
the larger-lobe shares it is printed and gates nothing.
