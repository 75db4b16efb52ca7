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
