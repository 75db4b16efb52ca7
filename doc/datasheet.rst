halbit datasheet
================

halbit is a 256-bit single-port 6T SRAM macro on SKY130 (sky130A), organised as 32 words of 8 bits
with a 2:1 column mux, for the cache of a small processor. It runs from one 20 MHz clock over 1.62
to 1.98 V and -40 to 100 C. A test-floor stress mode raises the retention margin of the array after
fabrication.

Every figure below is from the schematic (no layout is drawn yet) and names the sign-off run that
made it.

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
     - Asynchronous reset. The array is discharged while it is low and ramped up after release.
   * - stress_en
     - in
     - A rising edge, sampled on clk, starts a stress run.
   * - repowers[3:0]
     - in
     - Re-power-ups in a run. The run has repowers + 1 stress intervals.
   * - interval_log2[4:0]
     - in
     - Each stress interval and the final restore last 2^k cycles, ramp included.
   * - discharge_log2[4:0]
     - in
     - Each discharge lasts 2^k cycles. Its second and later cycles clear the storage nodes.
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

The counts are cycles of the tester clock. At a 100 kHz tester clock the legal settings are
discharge_log2 of 1 or more (the rail falls in about 100 ns and the clear needs about 1 us, both
within the first two cycles) and interval_log2 of 2 or more (40 us, against a slowest ramp of about
20 us at ss). Without the clear, the storage nodes of a cell would need about 1 s at ss to come within
5 mV of each other (decay bench, ss, schematic).

After reset the macro is ready when stress_busy falls. Reset always passes through RESTORE, which
lasts 2^interval_log2 cycles, so interval_log2 must also cover the operating switch's ramp at the
clock used during reset.

Stress sequence
---------------

A run steps through BREAK (2 cycles), DISCHARGE (2^discharge_log2), GAP (2) and STRESS
(2^interval_log2) once for each interval, then BREAK, DISCHARGE, GAP and RESTORE (2^interval_log2)
before normal mode resumes with the array contents lost. The word lines are held low in every state
but the clear, which raises them onto grounded bitlines while the array rail is at 0.
