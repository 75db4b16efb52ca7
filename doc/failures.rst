Design failures
===============

Each entry gives what failed, its cause and the fix.

Normal mode
-----------

Macro transient ran for hours
   A 250 ns smoke run of the whole macro took over ten minutes. ngspice caps the step at the print
   step when no maximum is given, so every bench ran at 20 ps steps. Fix: an explicit maximum step
   (20 ns), and KLU, which halved the solve time.

Differential measure on inner nodes
   ``find v(x.rbl, x.rblb)`` gave "no such vector" for hierarchical nodes. Fix: two measures and a
   difference in the parameter expression.

Comparisons in the control script
   ``let n = n + (level > half)`` failed to parse, because ``>`` is a redirection in the control
   language, and the counter silently kept its old value. Fix: ``gt`` and ``lt``.

Whole-macro runs killed for memory
   A whole-macro run with the sequencer as transistors takes 4.2 GB in ngspice, because every kit
   device instance carries its own copy of its model, and the 289 sequencer cells are more than half
   the devices. Five runs at once were killed by the kernel, and a macro run took about 40 minutes.
   Fix: the macro and field benches run the sequencer's gate netlist as logic through d_cosim (2.3 GB),
   the stress bench, which needs its transistors, keeps them, device bypass is on in the
   whole-macro benches, and sign-off runs at most four simulations at once.

Macro bench over its time budget
   With the sequencer's gate netlist co-simulated through d_cosim, each 50 ns cycle of the macro
   bench cost about 21 s of CPU at tt, against about 6.5 s with the same sequencer outputs from
   sources (8-cycle decks, schematic, 2026-12-25), so the 192 cycles took over an hour at each
   corner. The event-driven instance, not the sequencer's logic, was the cost. Fix: the sequencer
   reads only pins, so the build runs its gate netlist ahead in Icarus on the bench's own pin
   waveforms and the macro benches replay its outputs as sources; the address-unique pass moved to
   a bench of its own at tt.

Sense-enable search counted the restore cycles
   The split at sense enable was taken at the n-th rise of sae, but sae also pulses on the restore
   and idle cycles, so each read's split was taken two cycles early. Fix: each search starts at its
   read's clock edge.

Macro reads depend on the solver tolerance
   At reltol 3e-3 the macro reads most bits wrong although every bitline split is large and of the
   right sign. The cause is integration error in the control and the sense latch, not a race in the
   circuit. The runs below are an 8-cycle deck (four writes, then four reads of checkerboard words 0
   to 3) at tt, schematic, 2026-12-25, reset from a 1 us tester clock, with KLU, bypass and every
   other tolerance at its default. The last column is the longest of the six steps around the sae
   crossing.

   ======  ==========  ==========  ============  ============  ============  ============
   reltol  bits right  smallest    sae after     delay chain   sense window  longest step
                       split, mV   clk, ns       stage, ns     c5 to c14,    near sae,
                                                 (c2 to c12)   ns            ns
   ======  ==========  ==========  ============  ============  ============  ============
   1e-4    32 of 32    965.5       2.42          0.38          3.4           0.02
   1e-3    32 of 32    943.2       2.33 to 2.48  0.35 to 0.38  3.2 to 3.3    0.15 to 0.16
   3e-3    8 of 32     908.6       2.20          0.23          1.1           0.63
   ======  ==========  ==========  ============  ============  ============  ============

   At 3e-3 the steps through sensing grow to about 0.5 ns and each stage of the delay chain is about
   37% short, so the sense window shrinks to a third. The latch nodes then move most of their swing in the one
   step in which sae rises, the latch can settle on the side that the bitlines do not favour, and
   the output latch stores it.

   Looser absolute tolerances fail the same way at the slow corner. With vntol 1e-4 and abstol
   1e-10 at the default reltol, the whole macro bench at ss read checkerboard word 9 as 0x00 against
   0xFF although its split at sae was +692.5 mV, so bits_correct fell to 504, and the longest clock
   to output delay rose from 4.84 to 5.12 ns against the same bench at the default tolerances (both
   reset from a 1 us tester clock, ``signoff sim signoff/halbit.toml macro --corner ss``, schematic,
   2026-12-25). At tt the same settings read every bit and moved the smallest split and the clock to
   output delay by less than 1%. A looser truncation tolerance alone (trtol=10) kept every read of
   the 8-cycle deck at ss, but the smallest split fell from 689.7 to 647.9 mV and the clock to
   output delay from 4.68 to 4.23 ns.

   Fix: every transistor bench keeps reltol at 1e-3 or tighter and the default vntol, abstol and
   trtol. At 1e-3 the smallest split is within 2.3% of the 1e-4 run and sae within 4%. The
   trapezoidal rule still failed at read_hot with these settings, in the output latch (Output latch
   flipped as it closed).

Output latch flipped as it closed
   The whole macro bench at read_hot read inverse word 24 as 0x00 against 0xFF, so bits_correct
   was 504, although its split at sae was +860.2 mV (``signoff sim signoff/halbit.toml macro
   --corner read_hot``, schematic, 2026-12-25, trapezoidal rule at the default tolerances). A copy
   of the run deck that stops after that read and saves the control and slice nodes shows no race.
   The mux select of column 0 settled 2.2 ns before sae, the sense amplifier resolved the right
   way, and out_q stayed high from 0.3 ns after sae until 2.1 ns after lat_g fell. Every dout fell
   0.26 ns after lat_g, in the 0.31 ns step that took lat_g from 1.62 to 0.36 V. The same copy
   with the step limit halved to 50 ns read the word right with the same step sizes across the
   edge, so the outcome was set by where a step fell against the closing edge, which is
   integration error. The copy at reltol 1e-4 read the word right as well (split +815.2 mV), at 3.1
   times the CPU of the copy at 1e-3.

   At steps of 0.2 to 0.3 ns the trapezoidal rule rings on the latch nodes. The runs below are a
   12-cycle deck (writes, then reads, of inverse words 20 to 25) at read_hot, schematic,
   2026-12-25, with KLU, bypass and every tolerance at its default unless given. The steps are
   counted over the first 10 ns of each read, and the ringing is the peak-to-peak swing of out_q
   between sae and the closing of the latch.

   ====================  ==========  ============  ==========  ==========  ===========  ======
   integration           steps in    sae after     smallest    latest      out_q        CPU, s
                         a read      clk, ns       split, mV   dout, ns    ringing, mV
   ====================  ==========  ============  ==========  ==========  ===========  ======
   trapezoidal           52 to 54    3.03 to 3.19  801.3       3.53        126 to 159   175
   trapezoidal, trtol=1  226 to 233  3.24          760.9       3.64        1            384
   gear                  108 to 117  3.21 to 3.25  766.2       3.61        0            232
   ====================  ==========  ============  ==========  ==========  ===========  ======

   Gear is within 1% of the trtol=1 run in sae, split and output delay, where the default
   trapezoidal run is up to 7% early in sae and 9% in the output delay. The same 12-cycle deck
   with gear read every word at tt (smallest split 883.9 mV, latest dout 2.78 ns) and ss (598.7 mV,
   4.74 ns).

   Fix: the macro and address benches integrate with gear, at the default tolerances. The whole
   macro bench at read_hot then reads 512 bits, with a smallest split of 784.3 mV and a clock to
   output delay of 3.65 ns, in 23.0 CPU minutes against about 18 with the trapezoidal rule
   (schematic, 2026-12-25). The CI run of the same day repeated the whole bench with gear at every
   corner: 512 bits each, with the smallest split 596.6 mV at ss. The power bench, which counts no bits, keeps the
   trapezoidal rule.

Shorter reset moved the smallest split
   Reset from a 1 us tester clock in place of 2 us holds RESTORE for 16 us, and at ss the array rail
   came within 1% of vdd 3.3 us before RESTORE ended. The whole macro bench at ss still read every
   bit, but its smallest split at sae rose from 612.6 to 647.6 mV (5.7%), and the clock to output
   delay from 4.79 to 4.84 ns (schematic, 2026-12-25). The splits of single reads moved by up to
   5% in both directions between the two runs, which points to scatter of the sae crossing against
   the time steps at reltol 1e-3 rather than to the rail, so the figure cannot show a shorter reset
   to be harmless within 2%. Fix: the macro, address and power benches keep the 2 us tester
   clock, and the macro bench prints the time from the rail reaching 99% of vdd to the end of
   RESTORE (restore_margin_us).

Macro bench over its CPU budget with gear
   With gear the whole macro bench took 24.0 to 26.7 CPU minutes a corner in the CI run of
   2026-12-25, against 19. In a cut-down run the time step stays near 55 ps for as long as the
   delay chain switches, and the falling clock edge ran through all 14 stages in 4.6 ns, so 96 of
   the 230 points of a cycle came after it, although no access needs that edge (12-cycle deck of
   inverse words 20 to 25, tt, schematic, 2026-12-25). Fix: three and2 restarts clear the chain in
   four segments when the clock falls, which ends the falling edge in 1.6 ns and takes a cycle to
   183 points. At tt c5 moves by -0.04 ns and c12 and c14 by +0.06 and +0.10 ns, so the word-line
   pulse stays at 3.84 ns and sae falls 0.1 ns later. The sense window's gate takes the restart
   clock as a third input, because c14 now clears before c5. The column deck at ss and -40 C with
   gear at a 20 ps step limit reads 1.90 ns of read access and 675.4 mV of split, against 1.88 ns
   and 681.0 mV before. The whole bench reads every bit at every corner (``signoff sim
   signoff/halbit.toml macro``, schematic, 2026-12-25, two of these runs at a time beside other
   runs on the 8 cores).

   ==========  ===========  ============  ==========  ==========  ==========
   corner      CPU minutes  bits_correct  smallest    latest      restore
                                          split, mV   dout, ns    margin, us
   ==========  ===========  ============  ==========  ==========  ==========
   tt          19.9         512           879.6       2.81        25.4
   ss          18.9         512           621.6       4.80        19.3
   ff          18.4         512           1145.8      2.11        -2.0
   write_cold  18.7         512           745.2       3.46        20.8
   read_hot    17.4         512           770.3       3.62        26.2
   ==========  ===========  ============  ==========  ==========  ==========

   The same bench before the restarts took 25.6 minutes at tt on the same machine, with a smallest
   split of 888.8 mV and a latest dout of 2.79 ns. Copies of the runs at ss and read_hot with the
   step limit halved to 50 ns read 512 bits each and move the smallest split by -2.1% and -0.8%,
   the latest dout by +0.4% and +0.3% and restore_margin_us by less than 0.1%. At ff the bench's
   identical cells stay at their metastable point through RESTORE, with the old control as with the
   new, as they do in the field bench (Field run at ff lost every write). Their crowbar
   current holds vdda at 1.743 V until the first access at 45 us, so restore_margin_us is negative
   there, although vdda is at vdd when normal mode starts. The CPU time of a run grows with the
   load of the machine. The same run at tt, repeated beside a whole sign-off run on the 8 cores,
   took 21.6 minutes for the same figures, against 26.6 in the CI run before the restarts, so the
   other corners are likely over 19 under that load as well. Open, in signoff/pending
   (ci_budget).

Trapezoidal rule for the read benches
   The trapezoidal rule takes about 40% fewer points a cycle than gear. With a set-reset output
   latch of four nand2 gates, which has no undriven node as lat_g falls, it read every bit of the
   12-cycle deck at read_hot, but against the same deck at reltol 1e-4 with gear it was not fine
   enough: the smallest split was 7.0% high, the latest dout 5.4% early and sae up to 0.2 ns early,
   where gear at the default tolerances was within 1.1% (schematic, 2026-12-25). The gated latch
   is not marginal as a circuit, since its data settle 0.3 ns after sae and hold for about 2 ns
   after lat_g falls, and it reads right with gear. Kept: gear and the gated latch.

Solver settings that did not pay
   On the 12-cycle deck at read_hot with gear (schematic, 2026-12-25), maxord=3 and maxord=4 ran
   the same points as the default, because ngspice raises the order only from 1 to 2. itl4=20
   changed nothing, because no point needed 10 iterations and every rejected point failed on
   truncation error. trtol=10 took 13% fewer points, but moved the smallest split by 4.4% and the
   latest dout by 3.1% against the reltol 1e-4 run. bypass=0 took more than 1.4 times the CPU of
   the default at tt with the trapezoidal rule. None of them is used.

Start-up from a 200 kHz tester clock
   Reset and RESTORE from a 5 us tester clock at interval_log2 2, the smallest legal count, hold a
   20 us RESTORE in nine cycles, 7.3 us more than the rail needs to reach 99% of vdd at ss. The
   start-up of a cut-down run at ss fell from 2364 to 1617 points, about 20 s of CPU. At read_hot,
   though, the bench's identical cells stayed at their metastable point through RESTORE, and their
   crowbar current held vdda at 1.529 V, 94% of vdd, until the first access at 42.5 us, so
   restore_margin_us read -5.0 (cut-down runs, schematic, 2026-12-25). With the 2 us clock the
   same cells decide by 16.8 us at read_hot, though not at ff. Which way and when such a cell
   decides is numerical noise, as in the field bench (Field run at ff lost every
   write). Kept: the 2 us tester clock. The stress bench's pull-up draws would let every cell
   decide from its own mismatch, and with them a shorter start-up could be tried again.

Column bench short of a pin
   Since the control took the stress_en pin, the column bench instanced it one node short and
   stopped while reading the netlist, so neither column row had a value. Fix: stress_en is held
   low there.

Column read access from long steps
   The column bench integrates with the trapezoidal rule at a 1 ns step limit. At ss and -40 C it
   reads a read access of 1.41 ns and a split of 669.4 mV, where the same deck with gear at a 20 ps
   step limit reads 1.88 ns and 681.0 mV (schematic, 2026-12-25, before the delay-chain restarts).
   With the restarts the two runs read 1.63 and 1.90 ns. The read_access row held by a wide
   margin, but its figure was not fine enough.

   Fix: the column bench integrates with gear at the same 1 ns step limit, and a breakpoint every
   20 ps covers the first 3 ns of each read. The table gives the bench's present sequence of nine
   accesses at tt with the old write driver (schematic, 2026-12-26, copies of the run folder of
   ``signoff sim signoff/halbit.toml column --corner tt`` before the grid was added).

   ==========  ===========  ===========  =================  ===========  ======
   step limit  read access  split at     word line down to  bitline      CPU, s
               at tt, ns    sae, mV      precharge on, ns   droop, mV
   ==========  ===========  ===========  =================  ===========  ======
   1 ns        1.102        841.0        0.580              69.7         49
   20 ps       1.090        855.4        0.583              64.7         245
   5 ps        1.086        848.0        0.583              72.3         847
   ==========  ===========  ===========  =================  ===========  ======

   Gear at 1 ns is within 1.5% of the 5 ps run on every figure but the droop. With the new write
   driver at ss, halving the limit to 0.5 ns moved read access by 0.9%, the split by 2.0% and the
   word-line to precharge time by 2.0%, but it moved the droop, a common-mode dip of 7.1 mV as the
   clock edge went through, to 1.3 mV in the first read. The grid fixes it: at ss the droop reads
   8.24 mV with a breakpoint every 20 ps and 8.10 mV every 10 ps, the other figures move by less
   than 4%, and the run costs no more CPU. At ff, halving both the step limit and the grid
   spacing moved read access by 0.2%, the split by 1.4% and the word-line to precharge time by
   1.7%. The droop there is 0.21 mV and moved by 0.63 mV, so its check is absolute against the
   20 mV limit. The bench now reads a read access of 1.85 ns at ss and -40 C and takes 0.9 to 1.8
   CPU minutes a run against 0.3 to 0.5 before (``signoff sim signoff/halbit.toml column``, five
   corners, schematic, 2026-12-26, beside other runs).

Bitline droop from the write driver
   In a read the selected bitline fell before the word line rose, by up to 121 mV at write_cold
   and 105 mV at tt in the whole-macro bench, so reads of 1 lost 41 to 70 mV of split against
   reads of 0 (reads of 0 lose it instead when din is 1). The enable device sat at the bottom of
   each write-driver stack. When wen fell at the end of a write it pulled the shared stack node
   (n_wen0) to -0.36 V, and about 0.2 ns after precharge turned off in the next read, sel and
   din_b rose and connected that node to the bitline. At write_cold n_wen0 jumped to +0.78 V and
   bl0 fell from 1.67 to 1.55 V with the word line at 0. The column bench did not see it, because
   its address and data did not change between its cycles.

   Fix: the enable device is placed next to the bitline, over the data device, and one 2.0/0.15
   select device per column is shared at the bottom, so a read connects the bitline to no stack
   node. The stack keeps its strength (1.0, 1.0 and 2.0 um in series). The column bench now
   writes word 30, on the other column of the pair, before each read of word 31, so each read
   raises sel1 and one data gate as it starts. At tt on that sequence the droop fell from 69.7
   to 1.9 mV and the smallest split rose from 841.0 to 930.2 mV (gear at a 1 ns step limit, before
   the grid). At write_cold, with the grid, it fell from 86.4 to 0.23 mV and the split rose from
   675.8 to 784.0 mV (``signoff sim signoff/halbit.toml column --corner write_cold`` and a copy of
   its run folder with the old driver, schematic, 2026-12-26). The whole-macro bench at ss reads 512 bits with a smallest split of 666.7 mV against
   621.6 mV before, and a latest dout of 4.76 ns against 4.80 ns (``signoff sim
   signoff/halbit.toml macro --corner ss``, schematic, 2026-12-26, 21.7 minutes beside other
   runs). The stress bench at tt and the field and decay benches at ff, which hold the bitlines
   through the same stacks, meet every row with the new driver (schematic, 2026-12-26). The
   project row bitline_droop holds the droop to 20 mV at every corner.

Storage-node discharge
----------------------

Storage nodes kept their data through a discharge
   After the rail is discharged a node at 1 drains only through its own pFET, which is nearly off.
   At ss the two nodes of a cell needed about 1 s to come within 5 mV of each other (decay bench,
   schematic), so a re-power-up replayed the old state. A clear at the end of each discharge then
   raised every word line onto grounded bitlines while the rail was at 0. That broke the locked
   stress_wordline row, which reads 1625 to 1994 mV with it (stress bench at tt, ss, ff and
   read_hot, schematic, 2026-12-25). Fix: the clear is gone. The sequencer's bl_hold output holds
   every bitline at 0 through DISCHARGE and the GAP after it, with the word lines low, so the access
   devices leak out of both nodes, and the legal discharge count covers the decay with a factor of
   2 (datasheet, Legal stress settings).

Entry access cut short by wl_off
   The rising clock edge that starts a stress run also launches the normal access of that cycle,
   because the control's clock gate is still open. The sequencer raises wl_off and stress_busy
   about 3 ns after the edge, so the word line of that access, already at vdd, is forced low about
   0.6 ns after stress_busy rises, and stress_wordline reads 1632 to 1994 mV at every corner (stress
   bench, schematic, 2026-12-25; the word lines around the entry from a cut-down run at read_hot).
   Every word line is low through the rest of the run. Fix: the stress_en pin closes the
   control's clock gate through an and2b ahead of the gate's latch, so the entry edge makes no
   access, and normal accesses need stress_en low, which the tester already sets to clear
   stress_done. The stress bench sets stress_en low after stress_done and before its last write
   and read.

Node difference left with the bitlines held
   The whole-macro stress run at tt left 74.6 mV between the two nodes of a cell at the start of a
   ramp, against the project's 5 mV. The read mux selects were not gated, so one column of each pair
   stayed on its sense amplifier, whose isolation devices were on and whose latch pFETs pulled the
   bitline up from vdd against the write driver. Fix: both mux columns are off while bl_hold is
   high, and the project row bitline_hold holds the highest bitline through every hold to 2 mV.

gmin hid the decay
   With the default gmin of 1e-12 S the nodes drained about 200 times too fast when cold. The decay
   bench has run at 1e-18 S and repeated at 1e-19 S, but the stress bench set no gmin, so its cold
   figures drained at 1e-12 S. Fix: the stress benches set 1e-18 S as well.

Integration error in millisecond decays
   Trapezoidal ringing at large steps faked a 3 to 5 mV node difference, and gear with large steps ran
   the decay about 20 mV fast. Fix: gear with a breakpoint grid of 20 points a decade, checked against
   5 us steps within 0.5 mV.

Written cells flipped in the decay bench
   At ff a whole column of the decay bench flipped after its writes, with its word lines low, when
   ngspice took long steps over the writes. It held its data with a 50 ns breakpoint grid over the
   writes, so the flip was integration error. Fix: that grid, and the project row decay_writes
   counts every cell that does not hold its written value.

Decay-bench write lost after the write-driver change
   With the write driver's enable next to the bitline, one of the 64 writes of the decay bench at
   tt (column 1, row 5, in the run at gmin 1e-19) left its cell at 0, and the project row
   decay_writes read 1 (CI run of commit ffe1170, schematic, 2026-12-26). The bench writes its 16
   words with the precharge off throughout, so the leg that one write pulled low keeps its bitline
   low at the next write of the other value, and the cell sees both bitlines near ground. A copy
   that opens the precharge between the writes and pulses the write enable around each word line,
   as a write cycle of the control does, read every cell at ss, write_cold, tt and read_hot, but
   left 3 cells of column 0 unwritten at ff in the run at gmin 1e-18 (``signoff sim
   signoff/halbit.toml decay``, schematic, 2026-12-26). The whole-macro benches, which write
   through the control, read every bit at every corner. The cause of the misses at ff and the fix
   are in the next entry.

Decay-bench writes lost to dropped breakpoints
   The precharging copy of the previous entry was not kept, so its waveforms could not be read.
   Two copies rebuilt from its description, one with the write enable and the precharge switched
   around each 50 ns word line and one at the control's gaps around a 4 ns word line, wrote every
   cell at ff. The bench ran at a 1 s step limit, and ngspice drops a breakpoint that lies within
   1e-10 of the step limit of another, 100 ps at 1 s. The far corner of a 100 ps source edge is then
   lost wherever rounding puts it at 100 ps or less (4 of 32 edges in a deck of one resistor and one
   capacitor, none at a limit of 0.7 s or less), and the first step after the edge's start runs up
   to a tenth of the distance to the next breakpoint. In the first rebuilt copy the first time
   point after 55 of its 96 source edges lay beyond the edge's end, up to 1.4 ns past its start,
   and in the second after 2 of 96.

   A version of the bench driven by the control block itself at the same limit shows what such a
   step does. It left 4 cells wrong at tt and 2 at ff, different cells in the two gmin runs. In the
   run at tt and gmin 1e-18, the cell of column 0, row 9 kept its power-up 0 because its write
   never happened. The clock edge was taken in one 0.37 ns step, in which all 14 stages of the delay
   chain switched together, so wl_raw never rose, and 21 of the 32 cycles raised no word line
   (cut-down runs, schematic, 2026-12-26). A cell lost in one gmin run alone points to integration
   error of this kind, because gmin cannot change a write. The whole control costs about 7 CPU
   minutes a run, so the fixed bench does not carry it.

   Fix: the bench writes as the control does, one 20 MHz cycle a word with the bitlines precharged
   between writes. The control's output gates (column select, precharge, write enable) and the
   decoder are in the bench, and sources drive them at the times at which the control block moves
   its own nodes at tt. Over the five corners the word line is high for 3.84 to 4.00 ns, the write
   enable rises 0.20 to 0.41 ns before it and falls 0.12 to 0.21 ns before it falls, and the
   precharge returns 0.44 to 0.65 ns after it falls. At ss the control block itself gives a 6.6 to
   6.9 ns word line and 1.0 to 1.2 ns before the precharge returns, so the bench's write is the
   shorter there. The step limit is 50 ms, and the sources are piecewise linear, because a pulse
   source with a period lost the far corner of its edges at every step limit tried (13 of 32 at
   1e-7 s). With only these writes every cell at tt powered up holding the pattern, so there
   written_errors counted disturbs only. At the other four corners every write flipped its cell,
   0.17 to 0.18 ns after the word line rose. The bench therefore writes the inverse pattern to the
   same cells first, in 32 cycles of the same timing from 20 us, and the pattern in the 32 cycles
   after them, so every pattern write must flip its cell. The data input has a source of its own
   for this and is no longer the row address's lowest bit. unflipped_writes counts, over both gmin
   runs, the cells whose storage node lies on the same side of half the rail at the start and at
   the end of their own pattern cycle. A copy at tt whose first pass writes the pattern instead,
   cut off at 24 us, reads 64. KLU keeps a run at 2.2 to 2.6 CPU minutes, against 0.4 to 0.7
   before the writes followed the control. The first pass adds 0.7 to 1.2 of them, measured
   against runs of the bench without it at a lower machine load.

   The table gives the bench (``signoff sim signoff/halbit.toml decay``, schematic, 2026-12-26)
   and copies with the step limit, the grid over the writes and the decay grid halved. At tt and
   ff further copies have a 20 ps grid over every write cycle. Every copy reads written_errors 0
   and unflipped_writes 0. Halving moves decay_ms by 0.09% at most and node_difference_mv by 1.0%
   at most. gmin_sensitivity_pct compares two decay times that agree to a thousandth, so halving
   moves it by more than that (0.0839 to 0.0741% at ss, 2.9e-13 to 0.0074% at ff), but it stays
   under a tenth of its limit. At ff and read_hot, where the cells power up holding the inverse
   pattern, every figure is within 0.02% of the bench without the first pass. At tt decay_ms moved
   from 1.0113 to 1.0110.

   ==========  ==============  ================  =========  =====================  ==========  ===========  ========
   corner      written_errors  unflipped_writes  decay_ms   gmin_sensitivity_pct   decay_ms,   decay_ms,    CPU, min
                                                                                   halved      20 ps grid
   ==========  ==============  ================  =========  =====================  ==========  ===========  ========
   tt          0               0                 1.0110     0.00030                1.0110      1.0111       2.2
   ss          0               0                 3948.1     0.0839                 3948.4                   2.3
   ff          0               0                 0.0017629  2.9e-13                0.0017628   0.0017627    2.3
   write_cold  0               0                 12.031     0.0012                 12.020                   2.6
   read_hot    0               0                 0.02249    0.00018                                         2.5
   ==========  ==============  ================  =========  =====================  ==========  ===========  ========

Bitlines released before the word lines fell
   A 59 mV node difference was left when the bitlines returned to vdd before the word lines fell.
   Fix: the bitlines stay at 0 about 1 ns longer than the word lines.

Stress run at write_cold never ended
   At write_cold the whole-macro stress run with the sequencer as transistors never raised
   stress_done within the simulated 420 us. With the default trapezoidal rule and steps of up to
   100 ns ngspice crossed the sequencer's flop transitions in one or two steps, and the sequencer's
   own deck at write_cold stopped in DISCHARGE with those settings. Fix: the stress bench replays the
   outputs of the sequencer's gate netlist from Icarus at every corner, and pytest runs the
   sequencer's own transistor deck (gear, trtol=1, 10 ns step limit) at all five corners.

Transistor sequencer ended the run early
   With the sequencer as transistors, at gear with the default trtol and a 10 us step limit, the
   whole-macro run at tt raised stress_done at 2.74 ms, after the first of its two intervals,
   against 8.02 ms with the replayed gate netlist (stress_sequencer bench, schematic, 2026-12-25).
   The sequencer's own deck needs trtol=1 and a 10 ns step limit to count right, as found before
   (Stress run at write_cold never ended). Fix: the stress_sequencer bench runs at trtol=1, with
   the 10 us step limit and the pacing of the stress bench. At tt every state then has its length
   (state_length_errors 0), at 17957 points and 44 minutes against 9069 points and 12.7 minutes
   for the replayed run. The bench now runs at trtol=3, which also gives every state its length
   (state_length_errors 0) at 10026 points against 14807 at trtol=1, and moves its printed
   figures by at most 1.9% (wordline_mv 15.06 against 15.35 mV, node_difference_mv 0.084 against
   0.085 mV) or by 0.3 mV where they are a millivolt or less (``signoff sim`` of a copy at
   trtol=3 against the CI run of commit 2ce3833 at trtol=1, schematic, 2026-12-26). At trtol=2
   the run took 24.2 CPU minutes against 22.0 at trtol=3 beside it.

Replayed outputs drove the core while vdd was down
   An ideal replayed source follows the corner's vdd from t = 0, so with vstress up first it drove
   discharge_on high while the vdd node was still 0, and the discharge switch pinned vdda at 0, a
   state the chip never reaches. Fix: each replayed output drives the core through an hd buffer
   powered from the vdd node, and the project row override holds the discharge enable and both
   switch gates at ground until the vdd-low detector releases.

Stress-bench power-up stalled
   The stress bench first drove its pins and replayed outputs from 0/1 sources through
   voltage-controlled sources scaled to vdd, so that alter could set another schedule. With those
   sources and gmin at 1e-18 S the vstress-first power-up had not passed 24 us after 10 CPU minutes,
   and at the default gmin it stopped with "Timestep too small" 0.37 us into the run. The same deck
   with a pwl of its own for every pin and output, scaled by the vdd parameter, ran the first 24 us
   in 185 points and 80 s (cut-down runs at tt, schematic, 2026-12-25). Fix: pwl sources throughout,
   and the alter vectors take the high level from the run's own vdd.

Costly step pacing
   A 20 MHz sine on a 1 pF capacitor, meant to hold the step near 10 ns through its own truncation
   error, took 3451 accepted and 1965 rejected points and 158 s over the first 24 us, against 2426
   points and 54 s at a plain 10 ns step limit (cut-down runs at tt, schematic, 2026-12-25). Fix:
   breakpoint pacing over 12 us from every switch turn-on, a corner every 20 ns.

   That pacing still took 13500 of the 16682 points of the whole stress run at tt, about 2700 a
   ramp, five ramps with the one of the reset's RESTORE. After each breakpoint ngspice cuts the
   next step to a tenth of the gap to the following one, so a corner every 20 ns costs about 4.6
   points. A triangle code model, whose temporary breakpoints skip that cut, needed a second
   solve for each of them and saved nothing at a 10 ns cap (an RC deck, 4997 against 5190
   iterations). Fix: a corner every 40 ns (longest step about 21 ns), only over the run's ramps,
   and only for as long as the slowest ramp at the temperature takes to settle (15 us at -40 C, 9
   us at 27 C, 7 us at 100 C). The whole stress run at tt took 9069 points and 12.7 minutes
   against 16682 and 18.0. A first cold window of 12 us ended before the ss rail had settled
   within 0.1%, at 13.3 us, and the longest step over that ramp was 423 ns, so the cold window is
   15 us.

Back-drive figure from trapezoidal ringing
   The stress bench read 19.5 uA at ff and 22.4 uA at read_hot into the unpowered vdd pin. When the
   control resolved at vdd near 0.66 V, the precharge charged 32 bitlines in one step, and the
   trapezoidal rule rang around it every 20 ns. That was after vdd had started to rise. Fix: the
   powerup bench integrates with gear and takes the figure only while vdd is 0, as the row says.

Cold stress runs
   ngspice drops breakpoints closer than 5e-5 of the step limit and stops on a step below 1e-11 of
   it. The 1 ns tester edges and 20 MHz cycles of the stress run therefore hold the step limit near
   10 us, and a discharge at the legal -40 C count (2^20 cycles, 10.5 s) would take about 10^6
   steps, so the bench printed no discharge figures at ss and write_cold. Fix: at -40 C a second
   transient runs the legal discharge on a schedule of its own under a 10 ms step limit. Every edge
   of that schedule lasts 2 us, four times the 0.5 us that ngspice merges at that limit, its normal
   cycles run on the 100 kHz tester clock, and its grid starts 16 us into each discharge, where the
   grid's spacing reaches 2 us. It took 7428 points and 14.7 CPU minutes at ss. A 5 ms step limit
   moved both discharge figures by at most 0.003 mV at ss and write_cold, and a grid of 40 points a
   decade by at most 0.009 mV at ss (cut-down runs of the second transient, schematic,
   2026-12-25). Its ramps are not paced, so the ramp, word-line
   and state-length figures at -40 C come from the first transient.

Observer sources
   The stress benches reduced the 512 storage nodes and the 32 bitlines to three waveforms through
   behavioural sources, each the maximum of 32 nodes nested 31 deep, because saving every node had
   seemed to cost too much memory. ngspice evaluates such a source and its derivative with respect
   to every node it reads at each Newton iteration. At tt, with a breakpoint every 80 ns over the
   ramps, the stress run took 664 s over 8017 time points, 497 s of them in loading the devices and
   sources (ngspice's rusage, schematic, 2026-12-26), and without the sources it ran 7181 points in
   4.3 minutes. Fix: the benches save the 544 nodes, some 45 MB over a run, and take the maxima in
   the control block after each transient. The stress run took 4.3 minutes at tt against 11.1, 9.5
   at ss with its cold-discharge transient against 23.7 for a copy with the sources (and a
   discharge grid of 10 points a decade), 3.7 at ff and 3.5 at read_hot (``signoff sim
   signoff/halbit.toml stress``, schematic, 2026-12-26, five to seven runs at a time on the 8
   cores). Without the sources the time steps differ slightly, and at tt the highest held bitline
   is now 13 uV, at a tester-clock edge 15 us before the hold ends, where the run with the sources
   read 0.95 uV at the start of the window; the row's limit is 2 mV.

Field run at ff lost every write
   The field bench at ff gave field_restore_vdda 0.893 and field_errors 8, with both reads
   returning 0 on every bit, while ss and write_cold passed (field bench, CI run, schematic,
   2026-12-25). It had two causes, both in the bench. Its cells carried no mismatch, so the
   identical cells powered up metastable and their crowbar current held vdda at 1.769 V of the
   1.98 V vdd at the entry to normal mode. With the stress bench's pull-up draws added, vdda
   reached 0.997 of vdd, but no input flop of the control ever took a new value. we_q and the
   address flops stayed at 0, so both writes ran as reads of word 0 and both reads returned word 0
   as well. The read path itself worked. In the first read bl0 fell to 0.1 V, out_q stayed low
   and dout0 gave the 0 that cell r0_c0 held.

   The bench ran the trapezoidal rule, which crossed each rise of the gated clock in one 0.27 ns
   step (100125.53 to 100125.80 ns for the first write). In that step the flop's inverted and
   buffered clocks (a_27_47# and a_193_47# of sky130_fd_sc_hd__dfxtp_1) switched together,
   although the second follows the first by about 30 ps at ff. With the pass gate into the
   slave and the slave's keeper on at once, the slave's old 0 pulled the master's output from
   1.98 to 0.14 V, and the master's keeper then stored the old value. Copies of the same run with
   probes crossed the edge in steps of at most 0.12 ns with gear and 0.04 ns with the
   trapezoidal rule at trtol=1, and both wrote and read every bit. The macro bench, which runs
   gear, reads every bit at ff, so this was integration error and not a race in the control.

   Fix: the field bench integrates with gear, as the other benches that count read bits do, and
   carries the stress bench's pull-up draws. Gear alone still left vdda at 0.893 of vdd, so both
   are needed. The table gives the runs of the fixed bench (``signoff sim signoff/halbit.toml
   field``, schematic, 2026-12-25) and copies of their run folders with the step limit halved from
   100 to 50 ns, which read every bit as well.

   ==========  ==================  ==================  ============  ========
   corner      field_restore_vdda  at a 50 ns limit    field_errors  CPU, min
   ==========  ==================  ==================  ============  ========
   ss          0.99998             1.00000             0             2.3
   write_cold  1.00000             1.00000             0             2.1
   ff          0.99881             0.99938             0             2.1
   ==========  ==================  ==================  ============  ========

Header
------

Stress switch turned on while vstress came up first
   A gate capacitor to vss made the gate lag vstress, so the switch conducted and vdda rose to 1.84 V.
   Fix: gate capacitor to vstress and an off pull-up on the switch gate.

vdda pushed up during power-up
   The Miller nodes were reset to the switch source while vdd was low, pushing vdda to 1.66 V. Fix:
   reset only while the discharge or the other switch holds the rail.

Rail pre-rise at the start of a ramp
   The Miller diode ran at about 100 times the switch's current density, so the switch conducted
   before the diode and the rail rose at 1.2 to 2 V/us. Fix: wider diodes, a narrower stress switch,
   a 20 pF reservoir on vdda and a 1 pF gate capacitor. The real array holds only 1.1 to 1.7 pF, not
   the 30 to 60 pF first assumed.

Measurement code
----------------

Aging step had no effect
   An alter of delvto in a paused transient is ignored on resume, because ngspice 45 reprocesses device
   parameters only at a fresh analysis. Fix: an altermod of a dummy model forces the update, and a
   test fails without it.

Bitline figure past its window
   bitline_hold read 1.82 V at tt, ss and write_cold, at the first point after the bl_hold edge
   that ends the hold, when precharge was already on (stress bench, schematic, 2026-12-25). meas
   max took that point although it lies past the window. Fix: the window ends 10 ns before the
   release.

Cold discharge figure read inside the ramp
   The first cut-down run of the cold-discharge transient at ss gave discharge_mv 1620 mV, while
   every storage node stayed below 0.01 mV up to each switch turn-on (schematic, 2026-12-25). A
   meas result keeps seven digits and its $& value six, so the turn-on found at 10.4859939 s was
   read at 10.4860 s, 6 us into the ramp. Fix: each level is found at the switch's crossing in the
   same measure (meas find when), at every corner.

Stop points in a paused transient
   ``stop at`` was ignored, and ``stop when`` stays armed after a resume. Fix: ``stop when`` with
   ``delete all`` before each resume.

Netlist reading time
   Reading grows with the square of the number of kit device instances (40 to 60 s for 1536). Fix: the
   butterflies run in batches of 25 cut-open cells whose delvto is reset between sweeps.

Wrong lobes at low supply
   At ss, -40 C and 0.3 V the transfer curve has a third stable point and a false 0.3 mV lobe. Fix:
   the lobe code checks the order of curve crossings and rejects such cells.

Runs outside sign-off differed
   Hold SNM at ff read 169.44 mV by hand and 170.70 mV through sign-off, whose start-up file turns on
   HSPICE compatibility. Fix: the same settings are written into each run folder.

Sense amplifier offset from the winning node's sag
   The first cut of the offset bench took a read as lost when outb fell through half of vdd. Run
   without mismatch, every one of its 32 amplifiers read -4.5 mV, and -4.5 mV again with the
   bitlines swapped, so the figure followed the direction of the staircase and not the circuit.
   Near the trip point both latch nodes sag together before one wins, and the winner passed half
   of vdd on its way. With the threshold at a tenth of vdd, a slow decision finished after the
   recorded split had moved on. Fix: a read is lost when outb falls below a tenth of vdd, and the
   recorded split moves 0.5 ns before the next sae, so a decision has 4.5 ns to finish. Without
   mismatch both directions then read +1.5 mV, the same for every amplifier, which shifts the mean
   and leaves the sigma alone (offset bench at ss, schematic, 2026-12-26).

Population
----------

Cells stuck at the metastable point
   In one sample the third ramp stopped at 1.82 V: 60 of the 200 cells sat with both nodes at 0.79 V
   and their crowbar current held the rail down. The noise sources covered only the first 8 us after
   the stress switch was enabled, and the rail reaches the point where the cells decide about 20 us
   later at 100 C. Fix: the noise covers 30 us from each ramp start.

Ramps stopped at ss with cells at the metastable point
   At ss the population run still stopped after two ramps, with cells at the metastable point. A
   noise source with a breakpoint every 50 ns makes ngspice restart each step with backward Euler,
   whose large steps damp the growth away from an unstable point, so a balanced cell stays balanced
   with its crowbar current on the rail. Damped sines in place of the piecewise-linear noise and a
   10 MHz pacing source through the run let one of the two ss samples complete. Fix: a breakpoint
   grid over each decision window, spaced by the cell's growth time constant at the rail (see
   Power-up set by the noise sources' offset). Both ss samples complete.

Power-up set by the noise sources' offset
   A damped sine holds its amplitude times sin(phase) before its start time, so with a random phase
   every storage node carried a DC current of up to 0.46 nA from t = 0. Through the discharge the
   nodes sat 100 mV apart in the sign of that current, and about 155 of 200 cells powered up in that
   sign. With the ramps stepped at up to 18 ns and 20 us elsewhere, about 130 cells changed state at
   the last re-power-up against about 51 in the model, and model_hold_after missed by 12.8 to
   20.7 mV. Fix: every noise source starts from zero at its ramp, sized from .noise at 0.45 V; the
   bitlines are held at 0 through each discharge and gap; and each decision window has a breakpoint
   grid that holds every step under a tenth of the growth time constant at the rail, from a 0.2 V
   rail until every cell has resolved (Population bench). The nodes now enter each ramp within
   0.12 mV of each other, and model_hold_after is met at every corner.

Steep rise at the aging stops and discharge starts
   powerup_ramp read up to 34.3 V/us. In five of the six steep samples of the CI run of 2026-12-26
   the rise came just after the second read, where the stress switch turns off and the run stopped
   for its aging step: ngspice stepped 25 to 60 ns across the turn-off, vdda fell (to 1.46 V at tt)
   and recovered at 10 to 34 V/us. In the sixth sample, and at tt once the decision windows had
   their grid (1.06 to 1.16 V/us), the rise came at a discharge start, where steps of 60 to 200 ns
   across the 2.5 V fall overshot it. A 10 ns grid over the first 0.3 us of every discharge removed
   the second. Changes at the aging stops left a kick or a collapse of the rail.

   Cause. A transient that has stopped and resumed drops every breakpoint that lies within 5e-5 of
   its step limit of the last time point (0.5 ns at 10 us, 0.425 ns at 8.5 us), and it drops them
   before it cuts the step that follows a breakpoint. Before the first stop the distance is about
   1e-15 s, ten times the smallest step, and ``.option minbreak`` changes neither. The control edges
   were 100 ps long, so after the first stop ngspice landed on the start of each edge, dropped its
   end, and set the next step from a breakpoint microseconds away. A small deck shows it (pytest
   test_resumed_transient_cuts_the_step_at_an_edge): after a stop 5 us ahead of it, a 100 ps edge
   into an RC is crossed in one 15 ns step, and a 1 ns edge keeps its end, so that the step after
   its start is 0.1 ns. At each read of the population run the stress switch turned off inside such
   a step. A step of tens of nanoseconds against the cells' growth time constant at full rail drew
   every cell toward its metastable point under gear, and the crowbar current drained the floating
   rail.

   The failing case was made on purpose in a copy with the run's step limit at 8.5 us (population,
   ff, two samples, schematic, 2026-12-26). In the first sample vdda fell from 2.62 V to 1.43 V in
   the 27 ns step after each read and to 0.70 V in the next, the aging steps read states with nodes
   9 mV apart (model_hold_after 17.66 mV), and at the third read, where the run stopped with no
   aging step, ngspice recovered with sub-ns steps and the rail rose at 79.3 V/us (powerup_ramp).
   The second sample met every row, but its rail fell the same way after every read, just after the
   point where the aging step had read the states.

   Fix. The control edges are 1 ns long. With that change alone the same two samples give the same
   figures at step limits of 8.5 us and 10 us (powerup_ramp 0.6486 and 0.6668 V/us and
   model_hold_after 3.49 and 4.41 mV in the two samples), and after each read the floating rail
   decays by leakage (2.62 V to 2.50 V in 1 us and 1.11 V after 20 us). The bench no longer stops
   near an edge. It stops halfway through each of the first three discharges, with the rail and
   every node at ground, and each aging step takes the states at its read from the waveforms. The
   step limit is held where the merge distance is at most half the closest breakpoint spacing (8.88
   to 8.92 us at ff, 9.43 us at read_hot, 10 us at the other corners), and noise corners near a
   decision window sit on its grid. A 10 ns grid follows each stop, and the run fails, naming the
   resume, when vdda rises faster than 0.1 V/us within 1 us of it.

   In the runs at the five corners (population, two samples each, schematic, 2026-12-26) every row
   is met, the rise within 1 us of every resume reads 0.0000 V/us, and the steepest rise of the run,
   0.333 to 0.675 V/us, falls on a ramp in every sample.

Residue written through the word lines
   A word-line write of the 5 mV residue before the last ramp left the nodes 200 mV below ground and
   up to 13.7 mV apart: the falling word line couples into both nodes through the access devices,
   unequally with their mismatch. Fix: switches from a 5 mV source and from ground set the nodes and
   open at the ramp start.

Breakpoint grid after a resumed transient
   In a transient that has stopped and resumed, ngspice no longer cuts the step after each breakpoint
   of a grid, so the longest step is the full grid spacing rather than about half of it, and the
   first ramp was stepped unlike the others. Fix: the population run also stops and resumes before
   the first ramp, its grid is spaced at 0.9 of the step limit, and every step of each decision
   window is checked against the limit at the rail.

Breakpoints merged in the halving run
   With the grid spacing halved at tt, steps reached 1.34 times their limit: ngspice merges
   breakpoints closer than 5e-5 of the step limit, 0.5 ns at 10 us, and the halved grid came to
   0.43 ns near its end. The halving run was made with the run's step limit at the closest spacing
   over 1e-4 (5.7 us). The bench now sets that limit itself, since 1 ns control edges keep the
   steps at the aging stops (see Steep rise at the aging stops and discharge starts).

Decision grid ended before the cells resolved at read_hot
   With the grid ending at a 0.65 V rail of the header alone, one read_hot cell resolved after it and
   a step read 1.06 times its limit, as the array's rail ran slightly ahead of the header's. Fix: the
   grid runs to a 0.8 V rail or 25 e-folds of a nominal cell's growth, whichever comes first (every
   cell resolved within 9 to 16 e-folds), at 0.9 of the step limit.

Decision grid started after the rail at write_cold
   With white noise at the storage nodes, the first write_cold sample (population, five corners,
   two samples each, schematic, 2026-12-26) failed its window check in ramps 1 to 3. The array's
   rail passed 0.2 V, where the check starts, 7.5 ns before the grid's first point, and ngspice
   took a 7.48 ns step there, 1.34 times the limit at the rail. The noise corners had changed the
   steps ahead of the grid. Fix: the grid starts where the header alone passes 0.18 V, 0.9 of the
   check's rail.

Bitcell
-------

pFET share of hold-lobe variance below 0.6
   With 1.0/0.3 pull-downs the pFET share was 0.56 at ff and 0.57 at write_cold (model bench). Fix:
   pull-downs 1.4/0.35, which gives 0.74 to 0.78.

Hold SNM rise below 10%
   The model gives a rise of 2.36 to 3.09% over the five corners (model bench, 2026-12-26). The
   stress moves the two pull-ups in opposite directions, so it can at most balance each cell, and the
   spread of the lobe sum stays. Balancing every cell within the 40 mV shift gives 4.47 to 6.50%, and
   15 re-power-ups give 4.28 to 6.21%. No fix with the bitcell kept: open, in signoff/pending (Hold
   SNM rise attempts).

Layout
------

Mirrored tap implants over the next row's diffusion
   At a cell height of 1.61 um the array had 960 implant width errors in Magic, while the cell alone
   was clean. The p-tap and n-tap implants reach 0.25 um past the cell edge to enclose the taps,
   but the butting line of the mirrored row lay only 0.18 um inside, so each tap implant of one row
   covered 0.07 um of the other row's opposite implant. Fix: the cell is as tall as the butting line
   plus 0.25 um (1.68 um), so the mirrored implant ends exactly at the butting line
   (``signoff run signoff/array.toml``, 2026-12-26).

Implant corners between the taps and the pull-ups
   Magic's full rules passed the cell, but KLayout's deck found n-implant and p-implant spaced
   0.17 um against 0.38 um (nsdm.1, psdm.1) where the butting line of the pull-down's p-tap met that
   of the pull-up's n-tap, four implant corners meeting like a checkerboard. Fix: the p-tap butts
   only the inner 0.9 um of the pull-down source, and the outer part of the n-diffusion runs on to
   the cell edge, so the n-implant above the taps is one piece with the n-tap's.

Word-line contact implants of mirrored rows
   The npc around the word-line contacts of two mirrored rows lay 0.21 um apart across the row edge,
   against 0.27 um (npc.2, KLayout only). Fix: each npc runs to the row edge, where it merges with
   the neighbour's.

Diffusion notch at the pull-down drain
   A shelf of diffusion added below the pull-down drain for two more contacts left a 0.205 um notch
   beside the access device (diff/tap.3) and a contact 0.05 um from the diffusion edge
   (licon.5c). Fix: the shelf is gone, the pull-down gate moved up by 15 nm, and the three drain
   contacts sit in one row inside the wide diffusion.
