CI budget
=========

One whole CI run on a clean clone must take at most 200 CPU minutes and 30 minutes of wall time on
8 cores, and stay under 100 minutes on 2. The whole macro runs at transistor level, so the cost of
a run is set by the number of time points of the whole-macro benches and by the devices that every
point evaluates. Each attempt below was measured by one clean-clone CI run with an empty HOME (CPU
minutes are user and system time from ``/usr/bin/time``).

==========  ========  ===========  ============  ==========================================
attempt     commit    CPU minutes  wall, min     verdict of sign-off
==========  ========  ===========  ============  ==========================================
1           88cae66   349          86.5          SIGNOFF OPEN
2           78becf1   377          72.9          SIGNOFF FAIL (field rows at ff not listed)
3           2674ebd   368          82.5          SIGNOFF OPEN
4           ffe1170   268          48.3          SIGNOFF FAIL (decay_writes at tt not listed)
4           90d5b84   256          47.1          SIGNOFF OPEN
--          2ce3833   377          64.6          SIGNOFF OPEN, array SIGNOFF PASS
5           23f2667   358          53.2          SIGNOFF OPEN, array SIGNOFF PASS
==========  ========  ===========  ============  ==========================================

Attempt 1
---------

Every whole-macro bench but one replays the sequencer's gate netlist from an Icarus run on the
bench's own pins, through hd buffers on the vdd node, in place of its transistors or of a d_cosim
co-simulation. That halved the memory of a run (2.3 GB against 4.2 GB) and cut a 50 ns cycle from
about 21 s of CPU to 6.5 s at tt (8-cycle decks, schematic, 2026-12-25). The stress bench still
ran the sequencer as transistors at 4.2 GB, so sign-off could run only four simulations at once.

Attempt 2
---------

The stress bench replays the sequencer at every corner, and stress_sequencer keeps one run with
the sequencer as transistors at tt. The whole-macro benches integrate with gear, which their read
figures need (Design failures, Trapezoidal rule for the read benches), and the stress ramps are
paced by breakpoints every 20 ns. The wall time fell with seven runs at once, but gear and the
pacing raised the CPU time: the population took about 140 minutes, the macro bench 130 and the
stress benches 125.

Attempt 3
---------

Three and2 restarts clear the control's delay chain in four segments when the clock falls, which
took a macro cycle from 230 to 183 time points (Design failures, Macro bench over its CPU budget
with gear). The stress ramps are paced every 40 ns and only over the run's own ramps, for as long
as the slowest ramp of the temperature takes to settle. At -40 C a second transient runs the legal
10.5 s discharge under a 10 ms step limit, which added about 15 CPU minutes at ss and write_cold.
The macro bench took 24.0 to 25.7 minutes a corner under the load of the CI run, against 17.4 to
19.9 beside one other run, and stress_sequencer, at trtol=1 and 42.5 minutes, started 40 minutes
into the run, since sign-off starts its runs in the order of the rows, and set its end.

Attempt 4
---------

The stress benches took the highest storage node, the largest node difference and the highest
bitline from behavioural sources, each the maximum of 32 nodes nested 31 deep, and those sources
cost about three quarters of a stress run. The benches now save the nodes and take the maxima in
the control block after each transient (Design failures, Observer sources), and pace the ramps
every 80 ns, which moved stress_ramp by at most 1.6% against 40 ns. The stress run fell from 9.7 to
27.8 minutes a corner to 4.0 to 12.4, and stress_sequencer from 42.5 to 22.3. The population bench
steps its decision windows on breakpoint grids in place of a pacing source through the run
(Population bench) and took 2.6 to 3.1 minutes a sample against 5.4 to 9.3. The row of
stress_sequencer comes first among the project rows, and it started 25 minutes into the run
against 40.

The same runs carry the column bench at gear with a 20 ps grid over each read and the offset
bench, which the read-path rows need (6.2 and 3.4 minutes). The macro bench took 22.3 to 24.2
minutes a corner under the load of the run, against 24.0 to 25.7 in attempt 3 with the same
circuit. The macro bench (114.5 minutes over its five corners), stress_sequencer (22.3) and pytest
(19.0, nearly all of it the sequencer's transistor deck at five corners) hold the run above 200 CPU
minutes. stress_sequencer, the longest single run, still set the end of the run, about 15 minutes
after every other run had ended. The second run of attempt 4 (commit 90d5b84) has the same
circuits and benches, with the decay_writes miss listed in signoff/pending. In it the stress runs
took 3.9 to 11.4 minutes a corner, stress_sequencer 23.0, the population 2.4 to 2.8 a sample and
the macro bench 20.4 to 22.6 a corner.

Attempt 5
---------

The drawn array got its own sign-off configuration, the decay bench now writes through the
control's output gates with the inverse pattern first, and the population bench carries white
storage-node noise. The first clean-clone run with them (commit 2ce3833, the row marked -- above)
took 64.6 minutes, over the 60 that a landing may take. On this session's machine every run took
30 to 45% longer than the same run in attempt 4 (macro 28.2 to 32.0 minutes a corner against 20.4
to 22.6, the unchanged column bench 1.3 to 1.6 against 0.6 to 1.1), so the macro runs ended 30 to
32 minutes into the macro's sign-off, stress_sequencer started only then, since sign-off starts its
runs in the order of the rows, and it ran alone for its last 14 minutes.

With two changes the run took 53.2 minutes and 358 CPU minutes, 11 and 19 less. stress_sequencer runs at
trtol=3, which gives every state its length as trtol=1 does with 10026 time points against 14807
(Design failures, Transistor sequencer ended the run early), and took 20.3 minutes against 29.7.
The array's configuration runs on the core that pytest leaves, after pytest, beside the macro's
configuration, in place of ahead of it. The macro bench (148 minutes over its five corners), the
stress benches (70.6 with stress_sequencer and powerup), the population (42.1) and pytest (24.1)
hold the run above 200 CPU minutes.
