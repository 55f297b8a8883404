Design review
=============

The plan was reviewed twice before circuit work, by reading and hand calculation only. Each case
below held for the plan, which was changed to fix it. No limit of the specification was eased.
The status of each covering test or run is kept in the review table at the end.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - PD was seen only through the clock that power-down stops. PD rising in row 1 with CLK
       stopped left the header, bias and 16 sources on (about 255 uA), a PD pulse with CLK stopped
       was never seen, and power-up with PD = 1 and no CLK never started a read.
     - serious
     - PD = 1 acts asynchronously (safe state, read-request flag also set by RST_N); only the
       release is synchronised, on the ungated CLK.
     - ``logic`` bench (PD in every phase with CLK stopped, short PD pulses, power-up with PD = 1
       and no CLK); transistor run with PD in row 1 at ff_hot, then a full re-read.
   * - R2
     - The isolation clamp and decoded strobes could corrupt the held word: ISO_N falling one and2
       delay after the edge that ends LD[3] wrote zeros into Q24 to Q31, and counter decodes
       glitched on multi-bit steps.
     - serious
     - Every signal toward the analog blocks and the shadow register comes straight from a
       flip-flop; one full cycle with every LD low before ISO_N falls; in an abort LD falls first.
     - ``read`` with row 3 all blown once (pattern and complement, rows all different) at every
       corner; an assertion on ISO_N against LD; transistor run with PD timed into each LD window.
   * - R3
     - Glitch-free strobes need about 15 flip-flops, not 8.
     - minor
     - Budget of 16 flip-flops, leakage split again (merged into R2 and R5).
     - Cell count of the synthesised netlist.
   * - R4
     - VDDG droop when eight comparators fire together was not budgeted, and a one-column bench
       would hide it (0.1 to 0.2 V at ss_cold through a 118 ohm header).
     - serious
     - Header sized for the burst (30 ohm or less at ss_cold), VDDG decap of 2 pF or more; the
       ``sense`` bench is the real slice with eight columns on shared RDN and GO.
     - ``sense`` at every corner with all-blown, all-intact and mixed rows: VDDG droop, IREF
       minimum and the differential at the firing instant.
   * - R5
     - A long-channel lv shadow latch tunnels through its 2 nm oxide (about 1 nA a bit at 85 C).
     - serious
     - Shadow bit from hv devices; the header driver's last stage hv; the sequencer parked in
       low-leakage states.
     - ``read`` at ff_hot prints the power-down current split by part; a leakage run of one
       shadow bit holding 0 and 1 and of the synthesised sequencer.
   * - R6
     - Bias start-up at ss_cold could not both keep IREF in compliance and settle in 16 cycles.
     - serious
     - IREF compliance at 0.2 V, master V_SG of 0.8 V or less at ss_cold, a fast start, and a
       settle count derived from the measured settling with 2x margin.
     - ``sense`` at ss_cold from EN = 0: least V(IREF), VBP settling time, the differential at
       row 0's firing instant.
   * - R7
     - A 10 ns GO kept the preamplifier and the replica burning after the decision (about 370 fJ).
     - serious
     - The firing latch turns off its own preamplifier tail and replica.
     - ``comp`` with the macro's 10 ns GO: energy before and after the decision.
   * - R8
     - Energy lines were under-counted (about 64 pJ, not 50).
     - minor
     - Budget of 61 pJ with every line.
     - ``read`` at tt splits the energy by line with zero-volt probes on each supply branch.
   * - R9
     - IREF absent, late or off-value at wake gives a wrong word with READY = 1.
     - serious
     - The datasheet states the IREF tolerance and timing; ``sense`` sweeps it; an IREF-present
       flag that holds the read is planned.
     - ``sense`` at 0.8 and 1.2 times IREF; a transistor run with IREF 1 us late.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - S1
     - READY stayed high from the previous read through power-down. After fuses were blown and PD
       was cycled, a controller waiting for READY = 1 took the old word in the 80 ns before the
       synchronised release cleared READY, or raised PD again so the new word was never read.
     - serious
     - READY is cleared asynchronously while PD = 1; Q stays held. READY = 1 after a release
       always means that a new read has completed.
     - ``read`` checks READY 10 ns after PD rises (``stale_ready``) between its two reads, whose
       words differ in every bit; a second wake-up in the ``logic`` bench.

Review of the power-gated sequencer core
----------------------------------------

The first landing switched the sequencer's stdcell core off in power-down behind an hv switch, with
an always-on shell of hv gates holding its outputs (the kit's lv flip-flops leak 21 to 26 nA each
at ff_hot). This change was read against the specification, the plan, the netlists and the RTL,
without simulation. No serious fault was found.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - V1
     - A runt reset (0.2 to 0.4 ns on RST_N or PD) mid-read reset the count, but the delay cell
       that reset iso_n swallowed it: iso_n stayed 1 at count 0, which is the TAIL count, so READY
       rose about 60 ns later with rows unread.
     - minor
     - iso_n takes the count's own reset and the delay cell is gone; the shell already forces
       every LD low before the core's reset falls.
     - ``logic`` bench: a runt reset in every phase, READY = 1 only after four rows were read.
   * - V2
     - A logic bench driving the core's pd pin tests a path that the macro no longer has: PD acts
       only through the hand-written shell.
     - minor
     - A behavioural SystemVerilog model of the shell around the core, driven by the ``logic``
       bench.
     - ``logic`` bench through the shell model; transistor runs of short PD pulses and of PD in
       each phase at ss_cold and ff_hot.
   * - V3
     - A design note said that the core's reset releases on the slow path: for a PD pulse shorter
       than the delay chain pd_late_n never falls, so the reset is exactly as short as PD, and near
       the chain's length the core is reset twice. Both are harmless, as VDDL never dropped.
     - minor
     - The note is corrected (design notes, sequencer and shadow register).
     - none needed

Review of the first landing's runs
----------------------------------

The first landing's figures and runs were read against the specification and re-run on a clean
clone. Each serious finding below has a test or run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - L1
     - The whole-macro read stopped with 'timestep too small' at ss_cold, ff_hot, sf_cold and
       fs_hot, so no row of the read was measured there.
     - serious
     - Cause hunted by bisection and recorded in the design notes (whole-macro read bench).
     - ``read`` at all five corners in ``signoff run``.
   * - L2
     - The tt pass depended on the pattern: a second fuse pattern stopped at the first clock edge.
     - serious
     - As L1.
     - ``read`` at tt with a second pattern and fuses at both band edges, outside CI, recorded.
   * - L3
     - On a clean clone the tt read used its whole 20 minutes and did not finish (25.2 minutes of
       one thread alone), so ``signoff run`` failed.
     - serious
     - The read's time per corner is measured and recorded; at most 12 minutes of one thread.
     - Time of each corner's ``read`` recorded in the design notes.
   * - L4
     - A stopped transient still printed ``bit_errors = 0`` and ``ipd_na = 0``.
     - serious
     - The read prints figures only from a run that reached its end with every crossing found,
       and the power-down current only when two windows agree within 5%.
     - ``read`` with its end cut to 300 ns (``--at t_end=300n``): no figure printed, every row
       unmeasured.
   * - L5
     - The read current was about 19.7 uA, 31% above the specification's 15 uA. The review took it
       for the sources' V_SD against the diode master's; the runs showed that the sixteen sources,
       switching on, kicked VBP down by 100 mV through their channel charge.
     - serious
     - Cascoded sources with a matched replica switch and cascode on the master, and gate-only
       pMOS on VBP that take the channel charge back.
     - ``sense`` prints the least and greatest read current at the firing instant; rows
       ``read_current_low`` and ``read_current_high`` at every corner.

Review of the whole-macro read's stops
--------------------------------------

The read deck was run outside CI at every corner with its settings varied, and the failing step
was read with ngspice's debug output and a diagnostic copy of the kit's PSP103 (kit notes, cause
of the whole-macro stops). One serious finding; it changes no block.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - N1
     - The read deck's 5 ns step bound let a Newton attempt on a regenerative loop run away, and
       the run never recovered: at ff_hot's row-2 firing the eight replica loops trip together
       while the step grows to 0.26 ns, the next attempt reaches 1e8 V, JUNCAP returns NaN, and
       ngspice retries every smaller step from that NaN, so 'timestep too small' follows at any
       corner where such an attempt occurs (tt at 225 ns in CI).
     - serious
     - Steps of at most 0.5 ns for the whole run and a truncation tolerance of 4, one setting
       for every corner (design notes, whole-macro read bench, step control).
     - ``read`` to its end at all five corners in ``signoff run``, with each corner's time
       recorded.

Review of the header's discharge device
---------------------------------------

To give the power-down current a settled figure, the header gained an hv nMOS that holds VDDG at
VSS while the switch is off. The change was read by one reviewer before it landed, against the
plan, the specification's power-down, energy and wake-up rows and the blocks in the gated domain,
with scratch runs of the header and the gated domain behind it (schematic core, ideal HDR_N and
EN, every fuse at 1 kohm, 3 us of power-down) at tt, ff_hot and ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - H1
     - With the discharge device at 1 um the header drew 14.2 nA at ff_hot 0.4 to 0.8 us after PD
       and 13.1 nA 0.8 to 1.2 us after (8.7% apart, 12.6 nA settled): the gated domain's nodes
       that VDDG's fall pushes below VSS recover through its 4 to 5 kohm, so the read's two
       windows need not agree within 5% and powerdown_current stays unmeasured.
     - serious
     - Discharge device widened to 4 um (about 1.1 kohm): 12.8 and 12.7 nA (1.3% apart). The
       reviewer found no other fault: the crossing charge is about 0.1 pC a turn-off at ff_hot;
       no always-on signal into the gated domain reaches more than gates, all held low; each
       column's clamp gate follows VDDG to about -0.7 V at ff_hot through its hold capacitor,
       held by a forward-biased junction, as the floating domain did more slowly; VDDG reaches
       99% 4 to 10 ns after HDR_N falls, as before.
     - ``read`` at ff_hot prints ipd_na with its two windows within 5%, and vddg_pd_mv.

Review of the plan beyond the specification
-------------------------------------------

Once every row of the specification was met in CI, the plan gained three steps: a margin read with
an IREF check, a shorter read, and more drawn blocks. One reviewer read the specification, the
whole plan and the landed netlists, RTL and datasheet, without simulation, hunting faults in
ordinary operation, at limits and mode changes, and against the budgets. The plan was changed for
each finding; no limit was eased. The first step (margin read and IREF check) builds the fixes of
B4, B5, B6, B8 and B9; B1, B2, B3 and B7 belong to the later steps.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - B1
     - A pipelined row load (one row per cycle) with core flops that take QR of row r + 1 on the
       edge where LD of row r falls writes the wrong word: D (about 40 fF) beats LD (about 64 fF)
       through the shell, most at sf_cold; moving LD's fall to the falling edge makes D change as
       LD rises, which glitches Q on a re-read.
     - serious
     - LD's window inside D's still time on both sides (D still before LD rises and at least 1 ns
       after LD falls, every corner), or else two cycles per row.
     - ``logic`` bench check; LD, D and GO order on the routed sequencer at ff_hot and sf_cold;
       ``read`` at every corner.
   * - B2
     - 50 pJ is out of reach by a shorter read alone: 43.8 pJ of fixed charge per read at tt
       before the clamp legs, hold capacitors, followers and logic.
     - serious
     - Means that cut fixed charge: one clamp-level generator and follower for all columns, VDDG
       decap from the measured droop, header and VDDL capacitor from their measured need.
     - ``read`` at tt with the energy split by line.
   * - B3
     - A 0.25 us wake-up at ss_cold is impossible by count: 12 periods after the first counted
       edge at 45 ns.
     - minor
     - Target 0.30 us at ss_cold.
     - ``read`` at ss_cold.
   * - B4
     - IREF_OK = 1 over a wrong word when IREF is late: a first sample at the edge where the kick
       stops reads the kick loop's chance state.
     - serious
     - First sample one full cycle after the kick stops, through two flip-flops; a sample at every
       row; IREF_OK is the AND of all.
     - whole macro with IREF 10 to 70 ns after the settle count ends, at tt and ss_cold.
   * - B5
     - A screen mode's band edge falls below 26 mV at 0.8 times IREF (blown screen, ss_cold,
       12 uA, 8 kohm: about 25 mV).
     - minor
     - Screen rows at 15 uA; the 0.8 times figure printed; the datasheet asks for IREF within 5%
       of 15 uA for a screen read.
     - ``margin`` slice in each mode at every corner, at 1.0 and 0.8 times IREF.
   * - B6
     - 1 nA more in power-down can't be resolved on the read bench, whose two windows agree only
       within 5%.
     - minor
     - Measure the added always-on devices on the leak bench.
     - ``leak`` at ff_hot.
   * - B7
     - Dropping a drawn block's wire loads would drop wiring that no cell holds (REF, RDN and VBP
       run between blocks at an undrawn top level).
     - minor
     - Drop only the wire that the block's extraction holds.
     - netlist read at the review.
   * - B8
     - A read with no IREF after the wait overwrites the word with noise (the sources carry tens of
       nA with the kick off; offsets decide every bit).
     - serious
     - If IREF still fails after the wait: write no row, store IREF_OK = 0, raise READY.
     - whole macro with IREF absent: word unchanged, IREF_OK = 0, READY = 1.
   * - B9
     - An IREF floor at 40% may sit at 0.28 of 15 uA at ss_cold (the floor's nMOS has about 0.7
       times its tt current there).
     - minor
     - Keep the floor near today's 45%, which is also the kick's let-go point.
     - short bias bench: flag at 0, 0.25, 0.8, 1.0 and 1.2 times IREF at every corner.

Review table
------------

Each finding above, with the test or run that shows it fixed and the state of that evidence.
"Open" says what will show it. "The CI run" is the CI run of commit 4f279dc (``.ci/run`` on a
clean clone, 16.0 minutes) for R1 to H1, and the CI run of commit 68e344f (75.6 minutes; design
notes, CI run of commit 68e344f) for B4 to B9, and the CI run of commit ac3737a (63.2 minutes; design notes, a shorter read)
for B1 to B3; the README and the datasheet give the latter's figures. Runs named "by hand"
are runs outside CI, each named in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Id
     - Test or run
     - State
   * - R1
     - ``logic`` bench (PD rising in every phase with CLK stopped, short PD pulses, power-up with PD
       = 1 and no CLK); transistor run with PD rising in row 1 at ff_hot, CLK stopped 5 us, then a
       full re-read
     - shown in the ``logic`` bench through the shell model (PD rising at 60 instants across a
       read with the clock stopping, PD pulses of 0.1 to 400 ns, power-up with PD = 1 and no CLK;
       failures = 0), and on transistors at ff_hot by hand: with the read deck's first-word fix
       and the IREF check, PD raised at 475 ns in row 1 and CLK stopped for 5 us, 17.7 nA drawn
       over the last microsecond of the stop, no first-read figure printed, and the full re-read
       right with IREF_OK = 1 (design notes, margin read and IREF check on the whole macro; the
       run before the fix: design notes, design review runs on the final deck)
   * - R2
     - ``read``: pattern with rows all different, then its complement, so row 3 is read all intact
       and then all blown, with a power-down between the reads
     - shown: the ``logic`` bench checks the ISO_N and LD order in every read and abort
       (failures = 0); in the CI run the read gives both words right at all five corners (0 of
       32 bits wrong), row 3 read all intact and then all blown
   * - R3
     - flip-flop count of the synthesised sequencer (``build/logic/cells.txt``)
     - shown: 45 cells, 15 flip-flops, one latch and one clock gate, settle count 7 cycles
   * - R4
     - ``sense``: header, bias, full array, eight columns on shared RDN and GO at every corner; rows
       all blown, all intact and mixed
     - shown at all five corners (slice with the new columns): VDDG droop 9.7 to 15.6 mV, least
       differential 45.8 mV (ss_cold), every decision right (design notes, read current and
       corners)
   * - R5
     - ``read`` at ff_hot prints the power-down current split by part; ``leak`` holds one shadow
       bit at 0 and 1 and measures the sequencer
     - shown: ``leak`` at ff_hot gives 0.04 and 0.05 nA for a shadow bit holding 0 and 1
       and 1.65 nA for the sequencer behind its hv switch; the read at ff_hot in the CI run
       prints 22.42 nA (logic 3.66, shadow register 6.13, header and gated domain 12.64 nA) with
       its two windows 3.6% apart and VDDG at 0.39 mV
   * - R6
     - ``sense`` from EN = 0: least V(IREF), VBP settling time, differential at row 0's firing
     - shown at all five corners: least V(IREF) 0.377 V (ss_cold) against the sink's 0.2 V, VBP
       within 0.5% 43 ns after EN at worst (fs_hot) against the 140 ns settle count, row 0's
       differential at least 45.9 mV
   * - R7
     - ``comp`` with the macro's 10 ns GO: energy before and after the decision
     - shown on the schematic at tt: 121 fJ per decision, 73.7 fJ before the latch decides and
       6.3 fJ after it; the extracted core takes 216 fJ at tt (``signoff run
       signoff/sense_core.toml``, row core_energy)
   * - R8
     - ``read`` at tt splits the energy by line with zero-volt probes on each supply branch
     - shown in the CI run at tt: 75.2 pJ for the first read, of which read currents 37.5, bias
       7.2, comparators 6.8, logic and drivers 16.3 and the rest of the gated domain 7.5 pJ
   * - R9
     - ``sense`` at 0.8 and 1.2 times IREF; transistor run of the read with IREF 1 us late
     - shown on the slice: at 0.8 and 1.2 times IREF every decision is right at every corner,
       least differential 36.9 mV (0.8 times, ss_cold); with IREF 1 us late the decisions came out
       right only by chance, with 7.1 to 14.5 mV of margin, so the datasheet must require IREF
       before PD falls and the IREF-present flag stays planned. On the whole macro with IREF 1 us
       late, the first read at ff_hot and ss_cold (run to 1.3 us) and, with the final deck, at tt
       (run to its end) gave the right word and READY with no reference current at all, which
       the slice shows to be luck, not margin
   * - S1
     - ``read`` checks READY 10 ns after PD rises between its two reads (``stale_ready``, row
       ``ready_clears_in_powerdown``); a second wake-up in the ``logic`` bench
     - shown in the ``logic`` bench (three second wake-ups with READY high, failures = 0) and in
       the CI run: READY low 10 ns after PD rose at all five corners (row
       ready_clears_in_powerdown met)
   * - V1
     - ``logic`` bench: a runt reset in every phase, READY = 1 only after four rows were read
     - shown: iso_n takes the count's reset; the ``logic`` bench with runts of 0.2 to 1.5 ns on
       RST_N and PD at 136 instants gives failures = 0, and 1122 with iso_n reset through a delay
       as before the fix (a copy run by hand)
   * - V2
     - ``logic`` bench through a model of the shell; transistor runs of short PD pulses and PD in
       each phase at ss_cold and ff_hot
     - shown in RTL and on transistors: the ``logic`` bench drives the pins through a model of
       the shell; at ss_cold and ff_hot PD rose in the settle count, in each of rows 0 to 3, in
       the clock's high phase, in the tail count and after READY, and in pulses of 3 and 40 ns
       (reduced deck of the always-on domain, ``benches/modes.sp``; seven cases also on the whole
       macro, ``benches/modes_read.sp``). In power-down READY stayed below 0.03 mV, the strobes
       below 7.3 mV and HDR_N at VDD, the word never changed, and every wake-up read that ran to
       its end read the complement right; two ss_cold wake-ups after 100 ns of PD stopped in the
       simulator and ran through with 150 ns (design notes, mode changes on transistors)
   * - V3
     - none needed
     - the note is corrected (design notes, sequencer and shadow register)
   * - L1
     - ``read`` at all five corners in ``signoff run``
     - shown: in the CI run the read runs to its end at all five corners with both words right
       (cause and fix in N1)
   * - L2
     - ``read`` at tt with a second pattern and fuses at the band edges, outside CI
     - shown at all five corners, outside CI (``make pattern2``, design notes, second pattern):
       rows 0x5A, 0x0F, 0x81 and 0xFF with intact fuses of 1 kohm and 100 ohm and blown ones of
       8 kohm and 1 Gohm, then the complement, both words right (0 of 32 bits wrong) at every
       corner
   * - L3
     - time of each corner's ``read`` recorded in the design notes
     - shown: 11.3 (ff_hot) to 13.9 minutes (ss_cold) of one thread alone, 12.3 to 13.6 minutes
       in the CI run; the bench's limit is 30 minutes (design notes, whole-macro read bench, time)
   * - L4
     - ``read`` with its end cut to 300 ns (``--at t_end=300n``) prints no figure
     - shown at tt: it printed ``t_last_ns = 300``, that both reads were incomplete, and no
       row figure; every row of the read was unmeasured
   * - L5
     - ``sense`` prints the least and greatest read current at the firing instant; rows
       ``read_current_low`` and ``read_current_high`` at every corner
     - shown: cascoded sources on a copy of the master's cascode gate and charge compensation on
       VBP give 15.005 to 15.087 uA over the five corners in CI (rows read_current_low and
       read_current_high met), 14.99 to 15.10 uA over the four corner crossings
   * - N1
     - ``read`` to its end at all five corners in ``signoff run``, with each corner's time recorded
     - shown: the CI run read both words right at all five corners with steps of at most 0.5 ns
       and ``trtol=4``; each corner's time alone and in CI is in the design notes
       (whole-macro read bench, time)
   * - H1
     - ``read`` at ff_hot prints ipd_na with its two windows within 5%, and vddg_pd_mv
     - shown in the CI run: 22.42 nA (logic 3.66, shadow register 6.13, header and gated domain 12.64 nA) with
       its two windows 3.6% apart and VDDG at 0.39 mV; run to 8 us, the same deck gave 20.83 nA with
       its windows 0.19% apart (design notes, power-down current). The discharge device's time to 10 mV, an estimate
       in the header's comment until then, measured by hand on the whole macro: 39.5 ns (tt), 54.9
       ns (ff_hot) and 59.2 ns (ss_cold) after HDR_N rises (design notes, margin read and IREF
       check on the whole macro)
   * - B1
     - ``logic`` bench check that D moves only with every LD low; LD, D and GO order on the routed
       sequencer at ff_hot and sf_cold; ``read`` at every corner
     - shown: rows are one a cycle, each LD a half cycle from the edge that ends its row to the
       next falling edge, with D straight from the comparators. The ``logic`` bench (settle counts
       4, 3 and 5) checks that D moves only with every LD low, that each LD is a half cycle and
       that D is still from 1 ns before LD rises to 1 ns after it falls: failures = 0 in the CI
       run. By hand on the routed sequencer's transistors inside the shell (``go_reset``, the
       comparators as stand-ins firing the extracted core's firing time after GO): D still at
       least 5.42 ns before LD rose and 1.95 ns (ff_hot), 2.28 ns (sf_cold), 2.71 ns (tt) and
       4.21 ns (ss_cold) after it fell, every word right; again with the buf_1 clock tree 1.94 to
       4.05 ns after (design notes, B1 on the routed sequencer's transistors; clock tree of the
       sequencer core). ``read`` right at every corner in the CI run of commit ac3737a. The planted fault
       ``ld_full_cycle`` (each LD held a full cycle) fails ``logic_bench``.
   * - B2
     - ``read`` at tt with the energy split by line
     - open, measured: 63.7 pJ at tt in the CI run of commit ac3737a (read currents 22.9, comparators 6.6, gated domain and bias 12.0, logic and drivers 22.2 pJ), against 50 pJ; 90.1 pJ in the
       step before. The means that cut fixed charge are built and measured (one clamp-level
       generator and one cascode follower, the gated domain's energy on the slice at tt from 56.3
       to 42.9 pJ with a 400 um header and one 1.2 pF decap; VDDL's MIM kept at 2 pF from its
       measured edge charge). The logic line is what is left over; the row read_energy_budget
       stands in ``signoff/pending`` with its three attempts (design notes, the shorter read's
       rows: attempts)
   * - B3
     - ``read`` at ss_cold
     - shown in the CI run of commit ac3737a: 0.288 us at ss_cold, 0.286 to 0.288 us over the five corners (row
       wake_fast, 0.30 us, met); the shell's release now follows the sequencer supply's rise, so
       ss_cold no longer takes a cycle more
   * - B4
     - whole macro with IREF 10 to 70 ns after the settle count ends, at tt and ss_cold
     - shown by hand: with IREF starting 10, 30, 50 and 70 ns after KICK falls at tt and 9, 29,
       49 and 69 ns after it at ss_cold, all eight first reads gave the word right with
       IREF_OK = 1; none gave IREF_OK = 1 over a wrong word (design notes, margin read and IREF
       check on the whole macro). On the shorter read, by hand: IREF 9 to 69 ns after KICK fell
       at tt and 28 and 48 ns after it at ss_cold, six first reads right with IREF_OK = 1 (design
       notes, a shorter read: mode changes); ss_cold at 68 and 88 ns not finished (open)
   * - B5
     - ``margin`` slice in each mode at every corner at 15 uA, with the 0.8 times figures printed
     - shown in the CI run: rows margin_trip_low, margin_trip_high and margin_edges met at all
       five corners on the slice (least screen band edge 30.6 mV, blown screen at ss_cold); at 0.8 times IREF the
       same edge is 24.2 mV, printed, and the datasheet asks for IREF within 5% of 15 uA for a
       screen read
   * - B6
     - ``leak`` at ff_hot measures the added always-on devices
     - shown: 0.315 nA at ff_hot for the MR gates, the hold gates of KICK and the selects and the
       IREF_OK latch with its gates (``leak`` figure added_pd_na, by hand; design notes, margin
       read and IREF check: sequencer and shell)
   * - B7
     - netlist read at the review of a drawn block
     - next step (more drawn blocks)
   * - B8
     - whole macro with IREF absent in a read: word unchanged, IREF_OK = 0, READY = 1
     - shown in the CI run at tt (row iref_absent: 0 failures, the first word kept although the
       fuses had swapped to the complement) and in the ``logic`` bench (IREF absent,
       the wait's limit on both sides)
   * - B9
     - short bias bench: flag at 0, 0.25, 0.8, 1.0 and 1.2 times IREF at every corner
     - shown in the CI run: row iref_flag met at all five corners (no sample wrong); the threshold is 0.337
       (fs_hot) to 0.583 (sf_cold) of 15 uA, inside 0.3 to 0.7 (row iref_threshold). The low case
       was fs_hot, not ss_cold: with the plan's floor (0.5/40 um) the threshold was 0.278 there and
       one sample at 0.25 times read present, so the floor was shortened to 0.5/33 um, which moves
       the kick's let-go point from about 45% to about 54% of 15 uA at tt (design notes, margin
       read and IREF check)
   * - W1
     - Shadow bit's storage node shared the pin Q: 0 over 1 failed at slow nMOS, 85 C
     - fixed, own storage nodes; rows shadow_write, shadow_write_hot, screen_after_normal_hot,
       iref_absent_hot met in CI (commit ca1b684); fault shadow_store_on_pin (design notes)
