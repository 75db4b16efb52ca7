halbit datasheet
================

halbit is a 256-bit single-port 6T SRAM macro on SKY130 (sky130A), organised as 32 words of 8 bits
with a 2:1 column mux, for the cache of a small processor. It runs from one 20 MHz clock over 1.62
to 1.98 V and -40 to 100 C. A test-floor stress mode raises the retention margin of the array after
fabrication.

Every simulated figure below is from the schematic and names the sign-off run that made it, and
every tester time is a cycle count times the tester period. The bitcell and the array are drawn and
signed off in their own configuration, but the benches of the macro still simulate the schematic
bitcell.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - Clock. Inputs are sampled on the rising edge.
   * - addr[4:0]
     - in
     - addr[0] selects the column of each pair, addr[4:1] the row.
   * - din[7:0], we
     - in
     - Write data and write enable (high writes).
   * - dout[7:0]
     - out
     - Read data, held until the next read.
   * - rst_n
     - in
     - Asynchronous reset, active low. Must be asserted after every power-up, once vdd is within
       its range (Stress sequence). The array is discharged while it is low and ramped up after
       release.
   * - stress_en
     - in
     - A rising edge, sampled on clk, starts a stress run. While stress_en is high the array
       takes no access, so the edge that starts a run reads and writes nothing; set it low again
       after stress_done rises and before the next access. It meets setup and hold to clk like
       the other inputs.
   * - repowers[3:0]
     - in
     - Re-power-ups in a run. The run has repowers + 1 stress intervals. Sampled at the clock edge
       that starts the run. Must not change while stress_busy is high.
   * - interval_log2[4:0]
     - in
     - Each stress interval and the final restore last 2^k cycles, ramp included. Must not change
       while stress_busy is high (Stress sequence).
   * - discharge_log2[4:0]
     - in
     - Each discharge lasts 2^k cycles, with the bitlines held at 0. Must not change while
       stress_busy is high (Stress sequence).
   * - stress_busy, stress_done
     - out
     - Status for the tester.
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V.
   * - vstress
     - supply
     - 2.375 to 2.625 V from the tester, or tied to vdd in the field. Never more than 0.3 V below vdd.
   * - vdda
     - observe
     - The switched array rail.

Legal stress settings
---------------------

The counts are cycles of the tester clock. While the rail is discharged the bitlines are held at 0
and the word lines stay low, so each storage node empties through the cell's own leakage. A
discharge must last at least twice the decay time, the time from the discharge edge until every
storage node is below 100 mV and the two nodes of every cell are within 5 mV of each other. The
decay is timed with the pull-up of each cell's node at 1 drawn 3 sigma slow and aged by the full
40 mV. One discharge costs 10 us x 2^discharge_log2 at a 100 kHz tester clock.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Decay time
     - Legal discharge_log2 at 100 kHz
     - Tester time of one discharge
     - Run
   * - tt
     - 27 C
     - 1.01 ms
     - 8 or more
     - 2.56 ms
     - decay bench, tt, 2026-12-25, schematic
   * - ss
     - -40 C
     - 3.95 s
     - 20 or more
     - 10.5 s
     - decay bench, ss, 2026-12-25, schematic
   * - ff
     - 100 C
     - 1.76 us
     - 0 or more
     - 10 us
     - decay bench, ff, 2026-12-25, schematic
   * - write_cold
     - -40 C
     - 12.0 ms
     - 12 or more
     - 41.0 ms
     - decay bench, write_cold, 2026-12-25, schematic
   * - read_hot
     - 100 C
     - 22.5 us
     - 3 or more
     - 80 us
     - decay bench, read_hot, 2026-12-25, schematic

A part of unknown corner needs the ss setting, discharge_log2 of 20, which costs 10.5 s a discharge
at 100 kHz. A run with repowers set to r holds r + 2 discharges, so its tester time is about
(r + 2) x 10.5 s at -40 C, (r + 2) x 2.56 ms at 27 C and (r + 2) x 80 us at 100 C, plus 10 us x
(r + 1) x 2^interval_log2 of stress and the RESTORE. interval_log2 must be 2 or more (40 us, against a slowest ramp of about 20 us at ss).

After reset the macro is ready when stress_busy falls. Reset always passes through RESTORE, which
lasts 2^interval_log2 cycles, so interval_log2 must also cover the operating switch's ramp at the
clock used during reset.

Stress sequence
---------------

A run steps through BREAK (2 cycles), DISCHARGE (2^discharge_log2), GAP (2) and STRESS
(2^interval_log2) once for each interval, then BREAK, DISCHARGE, GAP and RESTORE (2^interval_log2)
before normal mode resumes with the array contents lost. The word lines are held low in every state,
and the bitlines are held at 0 through DISCHARGE and GAP.

Each state ends when its cycle count reaches the last count that the pins give, so the sequencer
reads interval_log2 and discharge_log2 throughout a run and through the RESTORE after reset. A
count lowered during a state that has already passed the new length, or state and count flops
left at any value by a power-up without rst_n, which nothing else clears, can hold a state until
the 31-bit counter wraps: up to 2^31 cycles, about 6 hours at 100 kHz, with the macro closed to
access.
