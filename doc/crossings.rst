Crossings
=========

Each corner of the sign-off configuration ties a process to one supply, one temperature and one
setting of the passives. The specification's ranges also allow the pairings below, and the shortest
bench of each block was run once at every one of them, outside CI. Every run is on the schematic,
dated 2026-12-26, and ``make crossings`` repeats them into build/crossings/. The minutes of each run
are taken from the file times of its run folder, with two simulations at a time.

Crossings
---------

The benches of every crossing are column, header, decay, powerup, field and model (written BENCHES
in the commands below).

.. list-table::
   :header-rows: 1
   :widths: 22 8 8 10 10 8 34

   * - Crossing
     - Process
     - vdd
     - Temperature
     - Passives
     - vstress
     - Command
   * - Slow and cold
     - ss
     - 1.62 V
     - -40 C
     - high
     - 2.375 V
     - ``signoff sim signoff/halbit.toml BENCHES --corner ss --at vdd=1.62 --at temp=-40``
   * - Fast and hot at low supply
     - ff
     - 1.62 V
     - 100 C
     - low
     - 2.625 V
     - ``signoff sim signoff/halbit.toml BENCHES --corner ff --at vdd=1.62 --at temp=100``
   * - Fast transistors, slow passives
     - ff
     - 1.98 V
     - 100 C
     - high
     - 2.625 V
     - ``signoff sim scripts/crossings.toml BENCHES --corner ff_rc_high``
   * - Slow transistors, fast passives
     - ss
     - 1.62 V
     - -40 C
     - low
     - 2.375 V
     - ``signoff sim scripts/crossings.toml BENCHES --corner ss_rc_low``

Slow and cold is the ss corner itself, so that run repeats a CI corner. The passives are set only
through a corner, so scripts/crossings.toml includes the sign-off configuration and adds the two
corners ff_rc_high and ss_rc_low. It lies outside signoff/, where CI would run it. A row that
carries its own conditions keeps them: read_access runs at 1.62 V at -40 and 100 C in the passive
crossings, and at the crossing's temperature where the command sets one.

No block stopped working and no row was missed at any crossing, except the model's hold_snm_rise,
which is missed at every corner (signoff/pending, and Hold SNM rise attempts), and the stretch row
vmin_drop. No row was added.

Column
------

.. list-table::
   :header-rows: 1

   * - Crossing
     - read_access (at most 5 ns)
     - column_split_at_sae (at least 100 mV)
     - Rows
     - Minutes
   * - Slow and cold
     - 1.630 ns
     - 671.5 mV
     - met
     - 0.36
   * - Fast and hot at low supply
     - 0.999 ns
     - 908.3 mV
     - met
     - 0.29
   * - Fast transistors, slow passives
     - 1.025 ns at -40 C, 0.948 ns at 100 C
     - 1163.5 mV (787.0 and 918.7 mV at 1.62 V)
     - met
     - 0.33 a run, 0.53 at -40 C
   * - Slow transistors, fast passives
     - 1.728 ns at -40 C, 1.477 ns at 100 C
     - 679.4 mV (845.4 mV at 100 C)
     - met
     - 0.31 to 0.42 a run

Header
------

.. list-table::
   :header-rows: 1

   * - Crossing
     - header_ramp (at most 1 V/us)
     - header_vdda_lowest (at least -100 mV)
     - Rows
     - Minutes
   * - Slow and cold
     - 0.293 V/us
     - -8.7 mV
     - met
     - 0.18
   * - Fast and hot at low supply
     - 0.644 V/us
     - -10.6 mV
     - met
     - 0.17
   * - Fast transistors, slow passives
     - 0.457 V/us
     - -6.0 mV
     - met
     - 0.19
   * - Slow transistors, fast passives
     - 0.489 V/us
     - -11.0 mV
     - met
     - 0.18

The header bench was also run with vstress at both ends of its range against both ends of vdd, at
each of the five corners' process and temperature (20 runs of 0.17 to 0.22 minutes)::

   signoff sim signoff/halbit.toml header --corner tt,ss,ff,write_cold,read_hot \
       --at vdd=1.62,1.98 --at vstress=2.375,2.625

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd 1.62 V, vstress 2.375 V
     - vdd 1.62 V, vstress 2.625 V
     - vdd 1.98 V, vstress 2.375 V
     - vdd 1.98 V, vstress 2.625 V
   * - tt
     - 0.396 V/us, -8.8 mV
     - 0.467 V/us, -10.5 mV
     - 0.540 V/us, -6.3 mV
     - 0.523 V/us, -8.1 mV
   * - ss
     - 0.293 V/us, -8.7 mV
     - 0.507 V/us, -10.2 mV
     - 0.382 V/us, -6.6 mV
     - 0.366 V/us, -8.1 mV
   * - ff
     - 0.560 V/us, -8.6 mV
     - 0.644 V/us, -10.6 mV
     - 0.761 V/us, -5.7 mV
     - 0.743 V/us, -7.8 mV
   * - write_cold
     - 0.316 V/us, -8.3 mV
     - 0.371 V/us, -9.8 mV
     - 0.439 V/us, -6.1 mV
     - 0.426 V/us, -7.7 mV
   * - read_hot
     - 0.514 V/us, -9.3 mV
     - 0.605 V/us, -11.2 mV
     - 0.689 V/us, -6.5 mV
     - 0.668 V/us, -8.5 mV

Each cell gives header_ramp and header_vdda_lowest, and all 20 meet both rows. The steepest rise,
0.761 V/us, is at ff with vdd at 1.98 V and vstress at 2.375 V. The lowest rail, -11.2 mV, is at read_hot with vdd at 1.62 V and vstress at
2.625 V.

Decay
-----

.. list-table::
   :header-rows: 1

   * - Crossing
     - decay_gmin (at most 1 %)
     - decay_writes (at most 0)
     - Decay time
     - Legal discharge_log2
     - Rows
     - Minutes
   * - Slow and cold
     - 0.062 %
     - 0
     - 3.95 s
     - 20
     - met
     - 0.46
   * - Fast and hot at low supply
     - 4e-14 %
     - 0
     - 1.77 us
     - 0
     - met
     - 0.59
   * - Fast transistors, slow passives
     - 1e-13 %
     - 0
     - 1.81 us
     - 0
     - met
     - 0.75
   * - Slow transistors, fast passives
     - 0.0098 %
     - 0
     - 3.95 s
     - 20
     - met
     - 0.50

The decay time sets the legal discharge count, and no crossing moves it past the datasheet's
setting for its temperature (Legal stress settings).

Powerup
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - backdrive (at most 1 uA)
     - override (at most 100 mV)
     - Rows
     - Minutes
   * - Slow and cold
     - 0.206 uA
     - 6.8 mV
     - met
     - 0.83
   * - Fast and hot at low supply
     - 0.219 uA
     - 7.4 mV
     - met
     - 0.92
   * - Fast transistors, slow passives
     - 0.218 uA
     - 7.7 mV
     - met
     - 1.02
   * - Slow transistors, fast passives
     - 0.498 uA
     - 6.4 mV
     - met
     - 0.93

backdrive more than doubles with fast passives on slow transistors (0.498 against 0.206 uA at the
ss corner), and stays at half the row's limit. The cause was not looked into.

The powerup bench was run at the same 20 points of vstress and vdd as the header::

   signoff sim signoff/halbit.toml powerup --corner tt,ss,ff,write_cold,read_hot \
       --at vdd=1.62,1.98 --at vstress=2.375,2.625

Both figures are taken while vdd is held at 0, so the end of vdd does not change them. Each run took
0.82 to 1.02 minutes, and all 20 meet both rows.

.. list-table::
   :header-rows: 1

   * - Corner
     - vstress 2.375 V
     - vstress 2.625 V
   * - tt
     - 0.202 uA, 7.2 mV
     - 0.220 uA, 6.9 mV
   * - ss
     - 0.206 uA, 6.8 mV
     - 0.224 uA, 6.3 mV
   * - ff
     - 0.201 uA, 7.6 mV
     - 0.219 uA, 7.4 mV
   * - write_cold
     - 0.187 uA, 5.5 mV
     - 0.204 uA, 5.3 mV
   * - read_hot
     - 0.217 uA, 8.9 mV
     - 0.235 uA, 8.6 mV

Each cell gives backdrive and override, the same at vdd 1.62 and 1.98 V.

Field
-----

.. list-table::
   :header-rows: 1

   * - Crossing
     - field_restore_vdda (at least 0.95)
     - field_errors (at most 0)
     - Rows
     - Minutes
   * - Slow and cold
     - 1.00
     - 0
     - met
     - 1.63
   * - Fast and hot at low supply
     - 0.9996
     - 0
     - met
     - 1.50
   * - Fast transistors, slow passives
     - 0.9994
     - 0
     - met
     - 1.84
   * - Slow transistors, fast passives
     - 1.00
     - 0
     - met
     - 1.76

Model
-----

The model reads only the bitcell's transistors, so a crossing of supply or passives gives the figure
of its process and temperature.

.. list-table::
   :header-rows: 1

   * - Crossing
     - hold_snm_rise (at least 10 %)
     - pfet_share (at least 0.6)
     - vmin_drop (stretch, at least 50 mV)
     - Rows
     - Minutes
   * - Slow and cold
     - 3.09 %
     - 0.935
     - 9.8 mV
     - hold_snm_rise missed, pending
     - 0.94
   * - Fast and hot at low supply
     - 2.39 %
     - 0.744
     - 12.3 mV
     - hold_snm_rise missed, pending
     - 0.57
   * - Fast transistors, slow passives
     - 2.39 %
     - 0.744
     - 12.3 mV
     - hold_snm_rise missed, pending
     - 0.63
   * - Slow transistors, fast passives
     - 3.09 %
     - 0.935
     - 9.8 mV
     - hold_snm_rise missed, pending
     - 0.96
