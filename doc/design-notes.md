# Design notes

Each note is a failure met while designing, with its cause and the fix. Figures name the bench and
corner that showed them; scratch runs are called so.

## Sense comparator (`sense_core`)

- **Preamplifier gain of about 3 at the firing instant.** The first input pair (2u/0.4u on a
  1u/1u tail) ran at high overdrive, so the latch offset dominated. The pair became 3u/0.3u (W/L of
  10, near weak inversion), the tail was halved and the latch fires later, for a gain of about 5.
- **Offset sigma of 4.2 mV over 50 samples.** A 20 mV step on one latch input moved the input
  offset by 4.1 mV, so the 1u/0.13u latch pair added about 1.8 mV at the input. The latch inputs
  became 2u/0.2u and t_amp went from 1.3 to 1.5 ns (gain about 6.5): 3.64 mV at tt (`offset`,
  50 samples).
- **The replica delay cost as much charge as the preamplifier (22 fC each).** Its keeper pulls the
  replica node to VDDG after the trip. The replica devices went to a quarter width with a smaller
  capacitor and smaller trip and GO inverters.
- **The hold latch sat metastable at the operating point at ss_cold (Q = 0.55 V).** Capacitors are
  open at DC. Two minimum MIM capacitors now bias the hold latch so Q wakes at 0 when VDDG rises;
  this was checked with 10 ns and 1 us VDDG ramps at every corner (scratch runs). `comp` measures
  the second and third decisions, and `offset` reads Q after a forced decision.
- **Offset bench compared against an unknown supply.** `vdd` is a parameter that `.control` cannot
  read, so every comparison went one way and the offset read +40 mV. The bench compares against a
  measured V(VDDG).
- **Noise bench.** Its 1 MH holding inductors stalled the transient, so they are 1 nH for the
  transient and altered to 1 MH for `.noise`; ngspice saved no noise spectra under a `.save` list,
  so the deck saves all before `noise`.

## Column front end, bias, header and row driver

- **The fast start held VBP low.** A 1/16 sense copy against a 6.5 uA sink settled half on (V_SG
  0.94 V, IREF at 0.25 V). A quarter-size copy and a 1.7 uA sink (0.5u/40u) let go at about 45% of
  the final current.
- **A diode clamp cannot meet both targets over corners.** A diode nMOS passes 1.5 nA/um at 0.35 V
  at ss_cold but leaks 8.4 nA/um at 125 mV at ff_hot. Each side now has a series nMOS clamp whose
  gate comes from a per-column replica (about 0.14 V above the clamp level), and an 8 um diode
  shunt that steals 0.63% of the read current at 125 mV at ff_hot.
- **The clamp gate was kicked by an open fuse.** When the clamp pinched off, coupling lifted its
  gate by 0.25 V and the open bit line reached 0.55 V. A 600 fF hold capacitor on the gate and a
  narrower clamp (8 to 4 um) bring it to 0.34 V in a steady-state scratch run.
- **The clamp gate settled in 270 ns with its hold capacitor to VSS.** With the short settle count
  that would clip blown bit lines in row 0. The capacitor returns to VDDG, so release lifts the
  gate and it settles from above in 8 ns or less.
- **Open item: an open fuse reaches 0.37 to 0.40 V at ss_cold in the slice**, above the 0.35 V
  target of the plan (not a limit of the specification). Row 0 is worst because the clamp gate
  is still settling from above. The bit still reads as blown.

## Sequencer and shadow register

- **The sequencer leaked 514 nA in power-down at ff_hot against its 140 nA budget.** Each lv
  flip-flop leaks about 20 nA at 85 C whatever state it is parked in (under 10% between states),
  not the 3 to 7 nA of the plan. Every sequencer state is reset in power-down anyway, so the
  stdcell core now sits on its own supply behind a 60 um hv switch that PD turns off, with 2 pF of
  MIM decoupling. 28 always-on hv gates hold its outputs: HDR_N high, and LD, WL, RD, GO, EN and
  READY low within about 2 ns; D is held by a signal about 11 ns late, so that it falls after LD
  (design review R2). The sequencer leaks 1.65 nA at ff_hot (`leak`). Correction found with the
  logic bench's shell model: since the fix of design review V1 the core's reset clears iso_n at
  once, so in a PD abort the core's D falls about a flip-flop's reset-to-output delay plus two
  gates after LD, not 11 ns after; the late hold on D no longer sets the order. The order still
  holds, and the transistor runs show its margin: the shadow latch keeps its ones even with D
  falling 5.6 ns (ff_hot) to 9.6 ns (ss_cold) before LD (mode changes on transistors).
- **A delay chain with an even number of inversions.** The core's reset followed PD the wrong way
  and EN dropped in the middle of a read. The chain has three inversions.
- **Short PD pulses set no read request.** The reset was asserted and released on the slow path, so
  a pulse shorter than the delay never reset the core. The reset now asserts on the fast path
  (`active`). Its release follows the slow path (`pd_late_n`) only for a PD pulse longer than the
  delay chain: for a shorter pulse pd_late_n never falls, so the core's reset is exactly as short
  as PD, and near the chain's length the core is reset twice. Both are harmless, as VDDL never
  dropped and the read request is set either way (correction from the design review of the
  power-gated core, V3).
- **The sequencer's stdcell core does not stay on the always-on supply in power-down.** The
  specification says that the sequencer stays on the always-on supply; in this macro only its hv
  shell does. The lv stdcell core sits behind an hv switch that PD opens, because the kit's lv
  flip-flops leak 21 to 26 nA each at ff_hot (sg13g2_dfrbpq_1 at ff, 85 C, 1.32 V: 20.9 nA holding
  0, 25.8 nA holding 1, from a 200 ns transient with the states forced), so fifteen of them alone
  would take over half of the power-down budget that the shadow register and header share. Every
  core state is reset in power-down anyway; the shell holds the outputs, and a release always
  starts a full read.
- **A runt reset could raise READY with rows unread (design review V1).** iso_n had its own reset,
  arst_n through a delay cell, so that in an abort every LD fell before the clamps closed. A 0.2 to
  0.4 ns pulse on RST_N reset the count but was swallowed by the delay cell, leaving iso_n high at
  count 0, which is the TAIL count: READY rose about 60 ns later with rows unread. iso_n now takes
  the count's own reset; the delay cell is gone (45 cells, 15 flip-flops). The abort order needs no
  delay: PD forces every LD low in the shell first, and RST_N clears the shadow register through
  CLR. The `logic` bench with a runt reset in every phase, which is to show it, comes with the
  rest of the logic and is listed in `signoff/pending`.
- **17 flip-flops with GO on a falling-edge flop.** GO is a latch open while the gated clock is low
  and cleared when RD falls; the first synchroniser flop becomes the top bit of the settle counter
  once EN is up. The sequencer has 15 flip-flops with the settle count of 7 cycles.

## Whole-macro read bench

The read bench (`benches/read.sp`, bench `read`) runs the whole macro on transistors: the
sequencer from `make logic` with its wire loads, the extracted sense core, every other block as a
schematic, the chip's 15 uA IREF sink with 100 Mohm of output resistance. It releases PD at
200 ns and reads the pattern 0xA5 0x3C 0xC9 0x00 (every intact fuse at 1 kohm and every blown
one at 8 kohm, the band edges), raises PD at 0.8 us, swaps every fuse to the other band while PD
= 1, releases PD at 1.0 us and reads the complement, and raises PD at 1.6 us for 1.2 us of
power-down; the last two 0.4 us windows give the power-down current. It runs to its end at every
corner in `signoff run`; the figures of its rows are in the README and the datasheet, from the
CI run that they name.

### Step control (design review N1)

- **Cause, for other designers on this kit.** The stops were a NaN, not a slow node (kit notes,
  cause of the whole-macro stops). The kit's PSP103 is compiled through OSDI and has no limiting
  of its terminal voltages, and ngspice retries a rejected time step from the last iterate of the
  failed attempt, not from a prediction out of the accepted history as it does for its built-in
  models. So one Newton attempt that runs away leaves every smaller step starting from NaN, and
  the run stops with 'timestep too small' at a node that says nothing (always vdd here, the
  first node the solver can move). The attempts that ran away were those whose step was long
  against a regenerative loop's C/gm: the eight replica loops tripping together at a firing
  (ff_hot's row 2, where the step had grown to 0.26 ns while the replica nodes rose from 0.24 to
  0.58 V), the core's fourteen flip-flops at the first gated clock edge after the core's supply
  rises (tt, 225 ns), a clock edge in the second read (fs_hot). What follows from that: floors of
  capacitance, resistance or gmin, Sparse in place of KLU, more Newton iterations, mismatch or a
  slower integration method only move the stop, because none of them bounds the attempt; a bound
  on the step and a tighter truncation-error control do. `set ngdebug` in the deck shows the NaN
  (`non-convergence, node vdd is nan`) at every cut before the stop; without it the log shows
  only the stop.
- **Settings.** One setting for the whole run and every corner: gear, KLU, reltol 1e-4, abstol
  100 pA, steps of at most 0.5 ns (`tran 20p t_end 0 0.5n`) and `trtol=4` in place of the default
  7. The bound alone (0.5 ns) took tt, fs_hot, ss_cold and sf_cold through, and ff_hot still
  stopped at its row-2 firing, also with 0.25 ns; `trtol=4` cuts the step before it grows across
  the trip, and with it ff_hot reads through (review runs, kit notes). A tighter bound through the
  firings and clock edges alone was tried in the earlier rounds (breakpoints every 50 ps from 1 ns
  before each GO to 7 ns after it): ff_hot then ran through the first read but tt stopped at its
  first clock edge, so the deck bounds the whole run and sets no windows of its own; with the
  whole-run bound none was needed at any corner or with the second pattern (below).
- **Rounds.** The first landings tried, at each stop: capacitance floors on every node of the
  core, 0.1 ohm of supply grid and ideal supplies, rshunt, pivrel, gmin, itl4, recompiled and
  mismatch models, the trapezoidal rule, gear and backward Euler, the schematic core in place of
  the extracted one, the clock moved and made of a sine without breakpoints, wire loads on the
  stdcell core. Each moved the stops; the wire loads removed those at release and at the first
  clock edge for a while, and backward Euler ran 20 minutes without a stop but stopped later
  (tt at 965 ns, ff_hot at 1.345 us) and took 32 minutes of one thread to 965 ns at tt. The
  review of the third landing found the NaN and measured the step settings on the landed deck
  (5 ns as landed: tt stopped at 225 ns; 2 ns: ss_cold and sf_cold through, tt, fs_hot and
  ff_hot stopped; 0.5 ns: all but ff_hot through; 2 ns with `trtol` 2 or 4: ff_hot through, tt
  stopped; 0.5 ns with `trtol=4`: all five through to 6 us). This landing took the last of these,
  shortened the schedule (reads at 0.2 and 1.0 us, 1.2 us of power-down in place of 4 us) and
  added the header's discharge device (below); the final deck ran to its end at all five corners
  with both patterns, in every run made here.

### Power-down current: the header discharges the gated domain

- **The floating domain never settled.** With the header off and VDDG left floating, the gated
  domain came down over microseconds (ff_hot: 30.3 nA from 4 to 5 us, 27.6 nA from 5 to 6 us,
  VDDG still at 0.19 V; 21.9 nA after 14 us of power-down), so the read's two-window rule printed
  no figure at any corner.
- **Fix.** The header now pulls VDDG to VSS in power-down through an hv nMOS of 4 um that shares
  the switch's gate (`cells/header.spice`, DISCHARGE). It was read by one reviewer before it
  landed, with scratch runs of the header and the whole gated domain behind it (design review,
  H1): the domain, about 4 pF with 2.4 pF of MIM decap, fell below 10 mV in 0.13 to 0.23 us with
  the first width of 1 um, and about four times faster at 4 um (an estimate from the width);
  the two devices conduct together only for the gate's edge of a few ns, about 0.1 pC at ff_hot
  at each turn-off and under 2 fC at each wake; every wake charges the whole 4 pF again (about
  1 pJ more than the floating domain after 3 us of power-down at tt, up to about 3 pJ after a
  short one, an estimate); VDDG still reaches 99% within 4 to 10 ns of HDR_N falling, and the
  read's wake-up is a count of clock cycles, so READY does not move (0.366 us at tt as before).
  The first width, 1 um, left the header's current 8.7% apart between 0.4 to 0.8 us and 0.8 to
  1.2 us after PD at ff_hot (the domain's nodes that VDDG's fall pushed below VSS, each column's
  clamp gate to about -0.7 V through its hold capacitor, recover through the device's 4 to
  5 kohm), and the whole read's windows 5.08% apart: no figure. At 4 um the header's part is
  1.3% apart in the reviewer's runs.
- **Why the figure is settled.** At ff_hot the two windows are 3.6% apart (23.24 and 22.42
  nA; logic 3.66, shadow register 6.13, header 12.64 nA; VDDG at 0.39 mV; run of this deck with
  `signoff sim -j 1 signoff/edesense.toml read --corner ff_hot`). The header's part is the
  switch's off current and no longer moves; what still falls are the unpowered sequencer core's
  rail behind its hv switch and the shadow register's internal nodes, and only downwards. The same
  deck run to 8 us at ff_hot (6.4 us of power-down, `--at t_end=8u`, 16.6 minutes of one thread)
  gave 20.83 nA with its windows 0.19% apart (logic 2.42, shadow register 5.84, header 12.57 nA,
  VDDG 0.11 mV). So the figure of the 1.2 us power-down is 7.6% above the settled current and
  bounds it from above, against limits of 250 nA and 100 nA (stretch).
- **The sense slice holds the header too.** With the discharge device the slice's least
  differential over its ten mismatch samples at tt moved from 47.1 mV (sample 9) to 46.1 mV
  (sample 7), and sense_margin stayed at 44.6 mV (ss_cold), in the CI run of commit 4f279dc.
- **At the other corners** the power-down current is 0.2 to 6 nA, and its slowest parts (the
  unpowered sequencer core's rail behind its hv switch and the shadow register's internal nodes)
  take longer to settle as the leakage that drives them falls: at tt the two windows of the CI
  run are 13% apart, and 4.0% apart with the power-down run to 2.8 us (`make read`, 0.785 nA:
  logic 0.18, shadow register 0.55, header 0.06 nA). The specification bounds the current at
  ff_hot only, so CI runs 1.2 us of power-down and prints no figure elsewhere; `make read` runs
  the longer power-down at tt so that every row of the read is measured there.

### Time

Each corner's time alone: the final deck, one thread, with no more runs on the machine than its
8 cores (so CPU time and wall time agree within 0.5%), from `/usr/bin/time` around `signoff sim -j
1 signoff/edesense.toml read --corner C`. The first read and its complement take about half of the
run each side of the fuse swap at 0.9 us; the 1.2 us of power-down at 0.5 ns steps takes about a
minute at ff_hot.

| corner | alone (min) | in CI (min) |
|---|---|---|
| tt | 11.7 | 12.9 |
| ss_cold | 13.9 | 13.6 |
| ff_hot | 11.3 | 12.5 |
| sf_cold | 13.6 | 13.2 |
| fs_hot | 12.7 | 12.3 |

The five corners take 63 minutes of CPU together. The bench's limit in `signoff/edesense.toml` is
30 minutes, over twice the slowest corner alone. In the CI run of commit 4f279dc (`.ci/run` on a
clean clone, 16.0 minutes) the five corners ran side by side with the rest of both configurations
on the 8 cores and took 12.3 to 13.6 minutes each (from each run's deck to its log's last write);
the whole of CI took 16.0 minutes against the 45 that it may take. All of CI's runs together used
110.1 minutes of CPU (`/usr/bin/time` around `.ci/run`: 6569 s user and 35 s system), so a 2-core
machine needs at least 55 minutes for them, against 100; the longest single run is the slowest
read, 13.9 minutes alone. A 2-core machine was not tried.

### Second pattern (design review L2)

`make pattern2` runs the read outside CI (`benches/long.toml`, bench `read_long`) with rows 0x5A,
0x0F, 0x81 and 0xFF, intact fuses at 1 kohm in even columns and 100 ohm in odd ones, blown fuses
at 8 kohm and 1 Gohm, then their complement, at the five corners side by side, one thread each,
and prints each word beside the expected one. Run of this landing's deck (`make pattern2`, five
corners side by side, 14.8 minutes):

| corner | first word | second word | bits wrong | PD to READY (us) | energy (pJ) | power-down |
|---|---|---|---|---|---|---|
| tt | 0xFF810F5A | 0x007EF0A5 | 0 | 0.366 | 72.8 | windows 14.0% apart, no figure |
| ss_cold | 0xFF810F5A | 0x007EF0A5 | 0 | 0.387 | 58.3 | windows 46% apart, no figure |
| ff_hot | 0xFF810F5A | 0x007EF0A5 | 0 | 0.366 | 90.3 | 20.9 nA, windows 3.5% apart |
| sf_cold | 0xFF810F5A | 0x007EF0A5 | 0 | 0.366 | 59.9 | windows 27% apart, no figure |
| fs_hot | 0xFF810F5A | 0x007EF0A5 | 0 | 0.367 | 61.0 | windows 13% apart, no figure |

### Design review runs on the final deck (R1, R9)

Outside CI, `signoff sim -j 1 benches/long.toml read_long`, one thread each:

- **R1, PD in row 1 with CLK stopped, ff_hot** (`--at t_down1=430n --at t_swap=2u --at
  t_release2=5.5u --at t_down2=6.1u --at t_end=7.3u`, 13.0 minutes). PD rose at 430 ns in row 1
  of the first read and CLK stopped for 5 us. The macro drew 17.4 nA over the last microsecond
  of the stop (the review's fault drew about 255 uA). The re-read after release gave the
  complement right (0x5A, 0xC3, 0x36, 0xFF), and the power-down after it 22.42 nA (windows 3.6%
  apart), as in the read. The deck's own word check does not fit this case: with no READY in the
  aborted read it takes the re-read's READY for the first read's and compares the complement
  with the pattern, so it prints `bit_errors = 32` and a wake-up of 5.67 us; both words it reads
  are the re-read's, and right. The deck now counts the first read's READY and header turn-off
  only before the first power-down, so such a run prints no first-read figure (a test on the
  read stub holds it); this run was made before that change.
- **R9, IREF 1 us late, tt** (`--at iref_delay=1u`, 12.8 minutes). With no reference current
  at all in the first read, the macro still read the pattern right and raised READY (60.4 pJ
  against 75.2 pJ with IREF), and read the complement right once IREF flowed. The
  sense slice shows why this is luck and not margin (design review runs); the datasheet's rule
  that IREF flows before PD falls stands.

### Failures met on the way

- **`.csparam` hands a row over rounded wrong.** The deck builds the expected word from the rows
  that it passes to the control language; 201 came over as 200.99999999999997, so the halving
  loop read a wrong bit. Each row is rounded (`floor(row + 0.5)`) before it is split into bits.
- **A `>` in a `.control` let line is a redirection.** `let b = q > vhalf` wrote a file named
  vhalf and left b equal to q, so every bit read as wrong. The comparisons use `gt`.
- **The fuse swap.** The bench changes all 32 fuses to the other band while PD = 1 by stopping
  the transient, altering each fuse resistor and resuming, so one run reads both words with a
  power-down between them. A blown fuse takes its column's intact value and an intact one its
  column's blown value, so the second pattern's band edges stay on their columns.
- **A stopped run printed figures.** A transient that stopped printed `bit_errors = 0` and
  `ipd_na = 0` (design review L4); the deck prints figures only from a run that reached its end
  with every crossing found, and the power-down current only when its two windows agree within
  5%.
- **The sense slice starts from an operating point that only the transient fallback finds.**
  signoff notes it: the gated domain floats behind the open header at time zero. The figures are
  taken well after release, and the slice is driven from EN = 0 as the design review asks.

## Drawn sense core

We draw `sense_core` with `layout/sense_core.py`, a klayout.db script that places the kit's PCells.
`make layout` writes `build/layout/sense_core.gds`. Every transistor is one finger. The nMOS row
stands on the VSS rail and its substrate tie, the pMOS row hangs from the VDDG rail and its well
tie, and each terminal climbs on Metal2 to a Metal3 track in one of three channels: below the nMOS
row, between the rows for the gates, and above the pMOS row. Nets that appear in more than one
channel, and the MIM plates, are joined by vertical Metal4 links. Tracks and links are assigned by
hand in tables at the top of the script, which checks them for collisions before it writes the
GDS. The core is 42.8 x 14.7 um. The plot below comes from the same script, run as
`klayout -zz -r layout/sense_core.py -rd out=/tmp/sense_core.gds -rd png=doc/sense_core_layout.png`.

![Drawn sense core](sense_core_layout.png)

- The input pair is split into two 1.5 um fingers a side, placed A B B A between two dummies of
  the same size with the right half mirrored, so both sides share one centroid. The latch inputs
  are drawn the same way with 1 um fingers. The cross-coupled loads sit side by side between two
  nMOS dummies. Every dummy has all its terminals on its own supply, and LVS drops it.
- INP and INM run on their own tracks between two grounded Metal3 shields.
- The probed nets (fire, replica, out_p, out_m) carry labels in the top cell, so benches still
  reach them in a layout that no longer matches its schematic.

Results of the drawn core, from `signoff run signoff/sense_core.toml` unless named otherwise:

| check or row | result |
|---|---|
| DRC, kit deck | no violation |
| LVS | 50 devices and 6 ports match |
| capacitance extraction | 77.3 fF of wiring |
| core_energy (300 fJ, tt) | 216.3 fJ (178.7 fJ ss_cold, 272.2 fJ ff_hot) |
| core_firing (project row, at least 1.5 ns) | 2.55 ns tt, 3.68 ns ss_cold, 1.96 ns ff_hot |
| comparator_offset (6 mV sigma), `signoff sim -j 1 signoff/edesense.toml offset --corner tt` | OFFSET mV, 50 samples |
| comparator_energy (300 fJ), `signoff sim -j 1 signoff/edesense.toml comp --corner tt` | 216.56 fJ |
| fault dummy_device | caught by LVS (24 pMOS in the layout, 23 in the schematic) |
| fault clock_phase | caught by core_firing (0.48 ns at ff_hot, 1.19 ns at ss_cold) |
| LU.b, own measure (`make rules`) | worst N+ point 2.33 um from a substrate tie (20 um) |
| wide-metal space, own measure (`make rules`) | 2.80 um between the Metal5 plates (0.24 um); no neighbour within 5.2 um of the Metal1 rails; no wide line elsewhere |

- **The 1.14 um wake-up capacitors failed the kit's MIM.f.** The PCell's least plate of
  1.14 x 1.14 um has 1.2996 um2, under the deck's floor of 1.3 um2. Both wake-up MIMs are 1.15 um
  in the schematic and in the layout.
- **TopMetal1 over the small MIMs was narrower than TM1.a allows.** The PCell insets the top plate
  0.24 um inside the MIM, which leaves 1.12 um on the 1.6 um replica capacitor and 0.67 um on the
  1.15 um ones, against 1.64 um. The script draws a 1.64 um TopMetal1 square over each plate (the
  deck accepts the overhang) and takes the top plate out through TopVia1 to a Metal5 island.
- **Facing gates and small via pads.** An nMOS and a pMOS gate of one net that face each other
  across the gate channel merged their Via2 cuts into one 0.25 um cut (V2.a), so they share one
  cut now. The first Via1 pads on narrow devices held 0.061 um2 of Metal1 (M1.d asks for 0.09) and
  left a 45 nm Metal2 end cap (M2.c1 asks for 50 nm). The pads are 0.21 x 0.45 um with 50 nm caps.
- **The cross-coupled loads' gate stubs met the input pair's.** Centred under the pair, the loads'
  gates fell within 0.03 to 0.18 um of two input gates, and Metal2 stubs running to neighbouring
  tracks collided (the script's own check). The loads now sit between the input gates, 0.69 um
  from the nearest on both sides.
- **The latch clock coupled into INP.** In the first layout INP's track lay between the tracks of
  fire_bar and out_m, with 0.97 fF to fire_bar and 0.92 fF to out_m in the extraction, and INM had
  0.37 fF to out_p. Grounded shields on both sides of the input tracks cut these to 0.03 fF and
  under 0.08 fF.
- **Extraction slows the replica more than the preamplifier.** In the first layout the replica
  node carried 5.0 fF of wiring beside the 3.8 fF of its capacitor, and the preamplifier outputs
  10.9 and 9.2 fF beside 13.5 fF each. The latch fired 2.80 ns after GO at tt instead of 1.5 ns on
  the schematic, and a decision cost 223 fJ instead of 121 fJ (279 fJ at ff_hot). The trip
  inverter now sits beside the replica devices with the replica capacitor above them, which
  brings the replica's wiring to 4.3 fF, the firing to 2.55 ns and the energy to 216 fJ. Most of
  what is left is the Metal4 link that joins the replica's three channels, 0.44 fF to the
  neighbouring tail_bar track and 1.1 fF to rep_bar.
- **The project row core_firing.** A replica that fires early still decides large inputs, so no
  locked row of the core sees it. The row holds the firing delay of the extracted core above
  1.5 ns, the schematic's firing point, which on the extracted outputs is a floor with margin
  rather than a target.
- **Our own wide-metal measure missed wide neighbours at first.** KLayout's separation check
  between a layer and its own wide part is shielded by default, and each wide plate's own outline
  shielded it, so two Metal5 plates 2.8 um apart showed nothing. `layout/rules.py` runs the check
  unshielded (the least space is the same either way), and a test covers two wide lines.

## Logic bench, reset test and flow

The `logic` bench runs Icarus simulations (`tb/run.sh`). The reset test drives the sequencer core
alone through a reset from power-up, an RST_N reset and a PD reset, and flags every output bit
that is ever X or Z after the first reset edge. It runs on the RTL and on a netlist mapped as
`logic/synth.tcl` maps it, with the kit's cell models (`tb/gate_netlist.tcl`), and
`unknown_outputs` is the sum of both. The self-checking bench
drives the pins of `edesense_logic` through a behavioural model of the always-on shell
(`tb/edesense_logic.sv`), since PD reaches the macro's core only through the shell (design review
V2). The core's own pd input is tied low there, as in the netlist. Around it sits a model of the
analog part and the shadow register (`tb/analog_model.sv`).

- **The shell model.** It follows the hv netlist gate for gate: `active` from PD through one gate,
  `pd_late_n` through an inertial delay of 11 ns (a shorter PD pulse never moves it, as with the
  slow chain), the core's reset from RST_N and `active`, every output but D forced by `active`,
  and D by `pd_late_n`. Each gate is 0.3 ns. The core's supply is lost 300 ns into a power-down
  and back 5 ns after PD falls; while it is lost, every core output reads X, so the shell alone
  must keep the pins known.
- **The analog model.** VDDG is valid 40 ns after HDR_N falls and for 20 ns after it rises; the
  comparator outputs are X while it is not valid and an arbitrary seeded value when it becomes
  valid. VBP is settled 65 ns after EN with VDDG valid. A GO gives the selected row's fuses 2 ns
  later only with one WL high, RD high and the bias settled, and X otherwise. The shadow register
  is four transparent latches written while LD is high and cleared by CLR.
- **The checks.** No output pin is ever X or Z once the bench has applied RST_N; D is 0 while VDDG
  is not valid; WL and LD are one-hot or zero, GO comes only with RD, and no row strobe comes with
  EN low; RD rises only with the bias settled; D never moves while an LD is high or within 0.2 ns
  of an LD falling, unless CLR clears the word; ISO_N falls a full cycle after the last LD; every
  output is safe 3 ns after PD rises and D is 0 after 15 ns; READY rises only after each of the four
  rows was written with its fuses since HDR_N last fell, and while READY is high the word equals
  the fuses (2 ns are allowed after RST_N, which clears the word one gate before READY).
- **The scenarios.** Power-up with PD = 1, RST_N low and no clock; PD rising at 60 instants 7 ns
  apart across a read, in either clock phase, with the clock stopping at once and a 1 us
  power-down each; PD pulses of 0.1 to 400 ns
  (around the shell's 11 ns) after a read, with the clock running and stopped; RST_N held low for
  two cycles at 39 instants across a read; runt pulses of 0.2, 0.4, 0.7 and 1.5 ns on RST_N and on
  PD at 136 instants 3.1 ns apart across a read (design review V1); three wake-ups with READY high
  from the read before. The fuse word changes at each wake-up from a long power-down, so a row
  left unread shows as a stale row.
- **Runs.** `signoff sim signoff/edesense.toml logic --corner tt` gave `failures = 0` and
  `unknown_outputs = 0` on the RTL and on the gates (the bench covers 1.4 ms of simulated time in
  about a second of one thread).
- **How we know the checks bite.** Changed copies, run by hand and not kept: iso_n reset through a
  0.5 ns delay (the design before V1) fails the runt-reset cases; D held by `active` in place of
  `pd_late_n` fails the D and LD order; READY not forced by the shell fails the power-down hold;
  the tail count one step early fails READY with rows unread. The RTL's own assertions also fail
  the bench (`tb/run.sh` exits non-zero on an `ERROR` line). The reset test reports 3 unknown
  outputs on the RTL and 17 on the gates when READY is left out of the reset.
- **The planted logic fault** (`tests/faults/early_clamp_release.patch`) clamps D with EN in place of
  ISO_N, so the clamps open as the header switches on, before VDDG settles. `signoff run
  signoff/edesense.toml --only faults` caught it by `logic_bench` with 6319 failed checks (D
  unknown on an unsettled VDDG at every wake-up).
- **A time-zero race in the reset test.** With RST_N low from time zero, Icarus never saw a
  falling edge of the asynchronous reset, so every flip-flop stayed X until the first clock edge
  and the test counted 17 unknown outputs. RST_N now starts unknown and falls at 1 ns, as it does
  when the supply comes up.
- **Icarus 13 gets `$isunknown` of a concatenation wrong.** It returned 1 for a fully known
  concatenation, which the bench took for hundreds of unknown outputs. The bench reduces the pins
  with XOR and compares the result with X instead.
- **In a PD abort, D falls one gate after LD, not 11 ns after.** The core's reset clears iso_n
  (design review V1), so d_core falls as soon as the core is reset, whatever `pd_late_n` does. The
  order holds in the model by one gate delay, and on transistors D falls 0.9 ns (ff_hot) to 2.4 ns
  (ss_cold) after LD with 6.5 to 12.0 ns of margin (mode changes on transistors).

The `flow` bench runs the stock OpenROAD flow of the kit on `edesense_seq` (`flow/run.sh`,
`flow/config.mk`, `flow/constraint.sdc`) on one core, then the kit's KLayout deck on the final
GDS. The clock is 20 ns; the SDC applies a derate of 0.95 early and 1.05 late, and the flow times
the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries in one session with a hold margin of
0.1 ns. RST_N and PD are false paths, as they release every register with the gated clock stopped
and only the synchroniser sees them on the free-running clock.

- **Cell count.** The flow's synthesis gives 44 cells, 1043 um2: 15 flip-flops (14
  sg13g2_dfrbpq_1 and the power flop sg13g2_dfrbp_1), one latch, one clock gate, eight isolation
  and2 cells and 19 others.
- **The kit's density rules.** The KLayout deck reports each global density and fill-coverage rule
  once (15 items) on a block without fill. They hold over the chip, which is filled, so the bench
  prints them apart as `density_rules_open` and counts every other rule in `route_violations`.
- **Runs.** `signoff sim signoff/edesense.toml flow --corner tt` routed the block with
  `route_violations = 0` (no router DRC, no antenna net, no local rule of the deck),
  `setup_slack_ns = 4.9088` and `hold_slack_ns = 0.1279`, worst over both corners, in about two
  and a half minutes of one thread.
- **GO latch reset on the routed core.** The flow puts a hold buffer (`hold41`,
  sg13g2_dlygate4sd3_1, 0.24 ns at the fast library) between RD and the GO latch's RESET_B: at
  clock-tree repair the removal check had 0.093 ns of slack, under the flow's 0.1 ns hold margin.
  On the final netlist and SPEF the fast corner gives 0.32 ns with it and 0.09 ns with it taken
  out, so the check is met without it too. That check takes the reset alone with D already high;
  here D and RESET_B are one net, so GO can only pass if the rising RD gets through D before the
  latch closes, and D's hold time in the kit's Liberty is negative (-0.04 ns at the fast corner).
  `make go_reset` writes the flow's final netlist as SPICE (`logic/flow_spice.py`, each net's
  SPEF wire capacitance lumped to VSS, its 20 to 45 ohm left out) beside a copy without the
  buffer, runs both from the read bench's clock and reset (`benches/go_reset.sp`, the core on the
  supply directly, not through the shell's switch), and searches a lone latch, driven by ramps
  with the routed slews, for the least skew of RESET_B after GATE_N at which GO stays low.
  Run of `make go_reset` (the flow, then three runs side by side, 17.5 minutes; ss_cold the
  longest), worst over the four RD pulses of a read, without the buffer / with it: RD reaches
  RESET_B 0.140 / 0.448 ns after GATE_N at ff_hot, 0.134 / 0.378 ns at ff, 1.32 V, -40 C and
  0.337 / 0.793 ns at ss_cold; the lone latch keeps GO low from -0.044 / +0.040, -0.038 / +0.039
  and -0.080 / +0.105 ns on, so the margins are 0.184 / 0.408, 0.172 / 0.339 and 0.417 / 0.687 ns.
  In both copies GO rose once a RD pulse (four a read, at the latch and at the core's pin) and
  stayed below 1.04 mV while the latch was closed and while RD was low. The order holds on
  transistors with the flow's netlist without the buffer, and the buffer the flow adds only widens
  it; tt, sf_cold and fs_hot were not run.

## Margin read and IREF check: sequencer and shell

The plan of the architecture, beyond the specification, margin read and IREF check: MR picks the
reference leg, and the read waits for the bias's IREF flag before it writes any row.

- **Timing as built** (clock edges counted from the edge E where EN rises; gated edges from E+1).
  KICK rises with EN on E and falls on E+7 (140 ns), the edge after the clamps open (ISO_N on
  E+6, as before). IOK passes the core's isolation and2 (with ISO_N, as QR does) into `iok_seen`,
  the synchroniser's first flop, on every gated edge; the flops that act on it are the second
  stage, a full cycle later. The first decision, on E+9, takes the sample of E+8, one full cycle
  after the kick fell (design review B4): a good one starts row 0 (WL0 and RD on E+9, 180 ns after
  EN, two cycles later than before) and sets `iref_ok`; each row then samples IOK on the edge that
  ends its read (when its LD rises) and `iref_ok` takes the AND on the next edge, the last on
  E+17. `ld_ok` is high from E+18 to E+19, ISO_N falls and READY rises on E+20 (EN 20 cycles, was
  16). A failing first decision waits with the kick off, deciding every cycle; a good sample
  there clears the count, sets the upper count bit and the kick again and closes the clamps, so
  the settle runs as from EN before the next first sample. The read gives up at the 32nd failing
  sample in all (a 5-bit count of failures kept across settles, so that an IREF that comes and
  goes still ends the read): no WL, RD, GO or LD, `ld_ok` stores IREF_OK = 0 and READY rises. With
  IREF absent throughout the samples are on E+8 to E+39, the give-up on E+40, `ld_ok` on E+41 and
  READY on E+43 (860 ns after EN). MR is taken on E by the two select flops (`sel_lo` for 01,
  `sel_hi` for 00 and 11) and held to the edge where EN falls; kick and selects are on the
  free-running clock so that they rise with EN, and the shell holds them with `active` like WL.
- **Count.** The settle count (the sync flop over two gated flops) also runs the two-cycle gap
  after the kick, the first decision (DECIDE), the wait (WAITS) and the three-cycle tail; a `busy`
  flop (rows begun or wait given up) tells the tail's counts from the settle's. The count stands
  at DECIDE through the rows and at WAITS through the wait. The gated flops still read the upper
  count bit only on edges where it does not move. The synthesised core has 98 cells (was 45): 27
  flip-flops (was 15: kick, two selects, `iok_seen`, `iref_ok`, `busy`, `ld_ok` and the 5-bit
  failure count), one latch, one clock gate and nine isolation and2 cells; the flow's own
  synthesis gives 96 cells, 2023 um2. The core is unpowered in power-down, so the flops cost no
  standby current, only clock charge in a read.
- **Shell.** MR0 and MR1 reach the core through two hv and2 gates with `active`, as RST_N does, so
  an MR pin high in power-down drives no unpowered lv gate. IOK goes from the gated bias straight
  into the core, as QR does. KICK, SELI_LO and SELI_HI come out through hv and2 gates with
  `active`. IREF_OK is a `shadow_bit` beside the word: its LD is `ld_ok` through an hv and2 with
  `active` (as LD0..3), its D is `iref_ok` through one with `pd_late_n` (as D), its CLR is CLR.
- **The bench's kick check fired at every wake-up.** KICK leaves the shell through one hv gate,
  EN through two (HDR_N's nand and an inverter), so the KICK pin rises 0.3 ns before EN in the
  model. The bias only acts on its kick with EN high, so the check allows 1 ns.
- **The kick-length check fired at every runt reset.** A reset or PD cuts the kick short; the
  check now leaves out a kick in which the core's reset or `active` fell.
- **The comparator model gave X once IREF came back in a row.** With IREF back, VBP is not settled
  for 65 ns, and the model read X as for any unsettled read, so D went unknown. Once IREF has been
  lost in a read the model's comparators now take seeded random values, the offsets deciding
  (design review B8); an unsettled read with IREF never lost stays X.
- **Two bench cases sat outside the wait.** IREF 662 ns after the kick stopped came after the
  wait's last sample (640 ns after it), and PD later than about 880 ns into an IREF-absent read
  came after its READY; the sequencer gave up as designed. The cases now stop at 565 ns and
  830 ns; the limit itself has its own cases.
- **The planted fault no longer applied** (its line numbers moved). Rewritten on the new RTL;
  `tb/run.sh` on the patched copy gave 6772 failed checks.
- **Bench cases added** (`tb/logic_bench.sv`): each mode, with the select checked at every GO and
  a word of its own (a screen reads marginal fuses the other way); PD at 39 instants of a screen
  read; MR moved after the release's first edge but before EN (that read's mode) and just after
  EN (the next read's); MR moved in row 1 (acts at the next read); IREF absent three times (no LD,
  word kept, IREF_OK = 0, READY 43 cycles after EN); IREF on from 38 to 41 cycles after EN, so
  that IOK is first seen by the 31st, 32nd, 33rd failing sample (the 32nd still reads, the 33rd
  gives up); IREF 10 to 70 ns and up to 565 ns after the kick (B4); IREF lost at each row for good
  and for 30 ns (IREF_OK = 0); PD at 17 instants of the wait. The model's IOK sits at a chance
  level drawn at each kick and keeps it 10 ns after the kick, as VBP relaxes. Also checked
  throughout: KICK with EN for 7 cycles and row 0 two cycles after it falls, the selects only
  with EN, every new output safe 3 ns after PD, IREF_OK held through power-down and cleared by
  RST_N, IREF_OK's D still in its LD window. The reset test covers the new outputs and checks
  that RST_N clears `iref_ok` and that a read with IOK low ends with READY and `iref_ok` = 0.
- **Runs.** `signoff sim signoff/edesense.toml logic --corner tt`: `failures = 0`,
  `unknown_outputs = 0` on RTL and gates (1.54 ms of simulated time in about a second).
- **How we know the new checks bite.** Changed RTL copies run by hand and not kept: a wait of 16
  gave 52 failed checks, the limit one sample early 8, no row samples in `iref_ok` 8, MR not held
  for the read 13, `sel_hi` low in mode 11 4291, IOK ignored 650; `ld_ok` one cycle early fired
  the RTL's assertion that `iref_ok` moved in the `ld_ok` window, and a first decision one count
  earlier fired the ISO_N assertion.
- **Flow.** `signoff sim signoff/edesense.toml flow --corner tt` (2.2 minutes): `route_violations
  = 0`, `setup_slack_ns = 4.9356`, `hold_slack_ns = 0.1213`. IOK and MR are false paths in the
  SDC (IOK asynchronous into its synchroniser, MR static and sampled once a read). The only hold
  buffer is again the one on the GO latch's RESET_B (`hold60`).
- **Order of the new strobes on the routed core.** `benches/go_reset.sp` now also runs the new
  strobes of the flow's final netlist (from `make build/go_reset/edesense_seq_routed.spice`, the
  flow rerun into `build/flow`), with MR = 00 and IOK falling within row 3's read, so that the last
  row's sample moves IREF_OK one cycle before LD_OK rises, the closest the sequencer brings them.
  Run `signoff sim -j 1 benches/long.toml go_reset --corner ff_hot` (13.0 minutes of one thread,
  sharing the machine, to 500 ns): KICK rises 11 ps before EN and is high 139.998 ns; SEL_HI rises
  3.5 ps before EN and falls 0.5 ps after it; IREF_OK falls 19.99 ns before LD_OK rises; LD_OK rises
  19.97 ns after LD3 falls and falls 19.96 ns before EN (and ISO_N) fall; IREF_OK stays at 4.7 uV
  through LD_OK's fall and EN's. The GO latch as before: GO rose once each of the four RD pulses in
  both copies, removal margin 0.413 ns with the hold buffer and 0.186 ns without it. At ff, 1.32 V,
  -40 C (`--corner ff_hot --at temp=-40`, 13.3 minutes): KICK 12 ps before EN, 139.996 ns long;
  SEL_HI 4.8 ps before EN's rise and 0.4 ps before its fall; IREF_OK 19.99 ns before LD_OK; LD_OK
  19.97 ns after LD3 and 19.96 ns before EN; IREF_OK at 0.1 uV; GO margins 0.345 / 0.176 ns. The
  new strobes are whole cycles apart by design, and the routed core keeps them so: the flow put
  no buffer on them.
  The ss_cold run (`--corner ss_cold`) did not finish within the bench's 30 minutes of one thread
  with the machine shared (it took 17 minutes to 420 ns before; the deck now runs to 500 ns):
  not yet run to its end.
- **Power-down current of the added devices** (design review B6). `signoff sim
  signoff/edesense.toml leak --corner ff_hot` (1.8 minutes): a copy of the added always-on
  devices on a supply of its own (two MR gates with MR high, the hold gates of KICK, both selects
  and the IREF_OK latch's LD and D, the IREF_OK latch holding 1) draws `added_pd_na = 0.315` nA;
  the whole shell with them, MR high, `logic_pd_na = 1.95` nA (1.65 nA before); the shadow bits
  0.039 and 0.052 nA.

## Read current and corners

The figures in this section are from the sense slice on the schematic, `signoff sim
signoff/edesense.toml sense` at the named corner (one thread per run), unless a run says otherwise.

### Read current

- **The sources gave 18.4 to 19.7 uA at the firing instant, not 15 uA.** An operating point of one
  column (bias, column front end, one fuse) gave 15.01 uA at tt, so the master's V_SD was not the
  cause there. The read switch, with its gate at VSS, acted as a cascode and held each source's
  drain near the master's. The error came from the switching. A source that turns on goes from
  V_SD = 0 with a full channel to saturation and gives up about a third of its channel charge
  through its gate. Sixteen of them pulled VBP down by 100 mV at each RDN edge, and with 1 um
  channels VBP recovered with a time constant near 10 ns, so it was still 30 mV low when GO fired
  (scratch transients of the bias with eight columns and the array).
- **Shorter sources alone moved the error into DC.** With master and sources at 4u/0.5u, VBP
  recovered within a few ns (15.2 uA at tt), but the sources then sat at VDDG minus the switch's
  V_SG (0.39 V at ss_cold, 0.77 V at ff_hot) against the master's 0.63 and 0.49 V. With the stronger
  drain-induced barrier lowering of the short channel that gave -3.1% at ss_cold and +4.9% at
  ff_hot. A pMOS switch whose gate rests at VSS holds the sources' drains a V_SG above VSS, while
  the master's drain sits a V_SG below VDDG, so no choice of sizes matches both at 1.08 and 1.32 V.
- **Fix: a cascoded mirror with a matched master.** Each source now drives its read switch and then
  a cascode (8u/0.3u). The master is followed by a replica switch held on and a replica cascode,
  so its drain sits where the sources' drains sit, about 0.35 V below VDDG. The cascode gates come
  from an nMOS follower one V_GS below VBP, built the same way in the bias block and in each
  column, so no new line runs along the columns and the bias and column ports are unchanged. An
  operating point of one column then gives 15.02 uA at all five corners.
- **The switched source still pulls VBP.** Two gate-only pMOS per column (1.1u/0.5u, source and
  drain on the inverted RDN) take back the charge that the sources give up. Their channels follow
  the sources' overdrive, so the cancellation holds over corners: the slice gives 14.99 to
  15.10 uA over the five corners and the four crossings below. At 1.3 um they over-compensated
  by about 0.6% (scratch runs).
- **A follower sink gated by EN stalled the start-up at fs_hot.** The cascode gate held its
  released level while the fast start pulled VBP to VSS, the master's cascode stayed off, and the
  master carried 19.7 uA at row 0. The followers' sinks now take their gate from VDDG, with no
  capacitor on the cascode gate, and the master settles to 15.00 uA before row 0 at every corner.
- The clamp-level source follows the master at 0.5u/0.5u (2.2 uA). Its resistor went from 130 to
  121 um of rppd, so the clamp level stays where it was (0.14 V at tt).
- The read current is printed as the drain current of each of the sixteen sources at each
  column's firing instant (`iread_min_ua`, `iread_max_ua`). The fuse current lags it by up to 1%
  in row 0, where the blown bit lines are still settling.

| corner | read current (uA) | least differential (mV) | intact side | blown side | row 0 |
|---|---|---|---|---|---|
| tt | 15.023 to 15.045 | 52.1 | 52.7 | 52.1 | 52.4 |
| ss_cold | 15.006 to 15.022 | 45.8 | 58.2 | 45.8 | 45.9 |
| ff_hot | 15.020 to 15.049 | 47.0 | 47.0 | 57.2 | 57.8 |
| sf_cold | 15.028 to 15.043 | 52.3 | 52.3 | 52.4 | 52.7 |
| fs_hot | 15.049 to 15.088 | 50.7 | 52.8 | 50.7 | 50.9 |

Every decision in the slice was right at every corner (`q_errors = 0`). The least differential fell
from 62.0 mV (tt) and 51.3 mV (ss_cold) of the first landing, since the read current is now the
specification's 15 uA, and it is close to the 52.5 mV of the specification's operating point.

### Sense slice bench

- **The operating point failed at sf_cold with trouble at node iref.** While EN is low the IREF pin
  has no DC path but the bench's sink, whose current falls to zero at 0 V. The sink now has a
  100 Mohm output resistance (5 nA at 0.5 V).
- **ngspice stopped at firing instants.** With a 500 ps step bound the slice stopped with 'timestep
  too small' at row 0's firing at tt and ff_hot, and with 200 ps five of the ten mismatch samples
  stopped at a firing instant, as the whole-macro read does. With 100 ps every corner, crossing and
  sample ran to its end, at half the time of the first landing's 25 ps, and the figures moved by
  0.1 mV or less against 25 ps. This is a numerical fragility of the simulator, not of the circuit,
  and another change of the slice can move it.

### Mismatch

The project row `sense_margin_mismatch` holds `sense.min_diff_mv` to the specification's 30 mV in
each of ten fixed-seed samples of the whole slice at tt. signoff draws them with seeds 1 to 10 and
the kit's mismatch sections for MOS, rppd and MIM. Sources, cascodes, clamps, select transistors,
reference legs and comparators all vary. A run takes about 1.5 minutes of one thread here.

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| least differential (mV) | 49.5 | 50.9 | 49.2 | 51.1 | 51.0 | 49.6 | 48.8 | 50.1 | 48.7 | 49.6 |
| read current (uA) | 14.83 to 15.54 | 14.90 to 15.83 | 14.73 to 15.20 | 14.91 to 15.73 | 15.06 to 15.98 | 14.84 to 15.65 | 14.05 to 14.85 | 14.76 to 15.54 | 14.70 to 15.30 | 14.63 to 15.25 |

The read current spreads by about 1.5% sigma between sources (2 um2 each) and moves as a whole with
the master's own mismatch (sample 7). The differential stays within 3.4 mV of the nominal 52.1 mV,
since BL and REF share a source type and a bias.

### Corner crossings

Each block's shortest bench ran once outside CI at the crossings that the specification's ranges
allow, with `signoff sim` on a copy of `signoff/edesense.toml` that adds the four corners below.
The slow and cold corner was taken at the high supply, the fast and hot one at the low supply, and
the passives against the transistors at the fast and slow corners.

| crossing | process, temperature, supply | rppd and MIM |
|---|---|---|
| ss_cold_high | ss, -40 C, 1.32 V | wcs |
| ff_hot_low | ff, 85 C, 1.08 V | bcs |
| ff_res_wcs | ff, 85 C, 1.32 V | wcs |
| ss_res_bcs | ss, -40 C, 1.08 V | bcs |

| block | crossing | figure | met |
|---|---|---|---|
| sense slice | ss_cold_high | 46.6 mV least differential, 15.00 uA read current, no wrong decision | yes, with rshunt (below) |
| sense slice | ff_hot_low | 46.5 mV, 15.06 to 15.10 uA | yes |
| sense slice | ff_res_wcs | 44.4 mV, 15.03 to 15.05 uA | yes |
| sense slice | ss_res_bcs | 45.1 mV, 14.99 to 15.02 uA | yes |
| comparator offset | all four | sigma 2.71, 2.69, 2.85 and 2.46 mV over 20 samples (limit 6 mV) | yes |
| comparator energy | all four | 146, 102, 162 and 94 fJ (limit 300 fJ, a row at tt only); delay 1.6 to 2.9 ns | yes |
| comparator noise | all four | 0.34, 0.48, 0.47 and 0.32 mV, estimate from .noise (stretch 0.5 mV) | yes |
| leakage | all four | shadow bits at most 0.052 nA, sequencer at most 1.69 nA (ff_res_wcs); word held | yes |

- **The slice's operating point came out NaN at ss, -40 C and 1.32 V**, with the first-cut bias and
  columns as well. The gated domain floats behind the open header at time zero. That one run used
  `rshunt=1e12` (1 pS on every node) in the copy's solver options; no CI run uses it.
- At the two cold crossings the sequencer's switched supply stayed at 1.26 V (ss_cold_high) and
  1.05 V (ss_res_bcs) after 20 us of power-down, since nothing leaks at -40 C. The core is held in
  reset by the shell there, and its current was below 0.01 nA.

### Design review runs

R4 and R6 are read from the same slice runs as the table above. The slice starts from EN = 0 with
the gated domain off, reads row 0 (all blown), row 1 (all intact) and two mixed rows, and prints
the least V(VDDG) while the comparators fire, the least V(IREF) and the differential at each
firing instant.

| corner | VDDG droop (mV) | least V(IREF) (V) | VBP settled, from EN (ns) | row 0 differential (mV) | outcome |
|---|---|---|---|---|---|
| tt | 12.1 | 0.546 | 30 | 52.4 | met |
| ss_cold | 9.7 | 0.377 | 35 | 45.9 | met |
| ff_hot | 15.6 | 0.729 | 29 | 57.8 | met |
| sf_cold | 9.9 | 0.432 | 30 | 52.7 | met |
| fs_hot | 11.2 | 0.425 | 43 | 50.9 | met |

The droop stays far under the plan's 100 mV, IREF keeps at least 0.38 V against the 0.2 V the
sink needs, and VBP is within 0.5% 43 ns after EN at worst, well inside the 140 ns settle count.

R9 ran on the slice with `--at iref_scale=0.8,1.2` at all five corners and `--at iref_delay=1u` at
tt and ss_cold.

| case | read current (uA) | least differential (mV) | least V(IREF) (V) | outcome |
|---|---|---|---|---|
| IREF x 0.8 | 11.97 to 12.04 | 36.9 (ss_cold) to 42.1 | 0.399 | every decision right, margin above 30 mV at every corner |
| IREF x 1.2 | 18.02 to 18.13 | 54.7 (ss_cold) to 62.5 | 0.357 | every decision right |
| IREF 1 us late | 3.0 to 19.5 | 14.5 (tt), 7.1 (ss_cold) | 0.297 | every decision right by chance, margin below 30 mV |

The read current follows IREF within 0.5%. Without IREF the fast start relaxes: the kick pulls VBP
down, the sources deliver up to 19 uA with nowhere for the master's current to go, the sense copy
lets go and VBP rises again. The bits came out right in both runs only because the differential
kept its sign. The planned IREF-present flag, which holds the read until the reference flows,
stays the fix; until then the datasheet must require IREF before PD falls.

- The first-cut open-fuse level is unchanged by the new columns: an open fuse took its bit line to
  0.39 V at ss_cold and 0.30 V at ff_hot in the slice (scratch runs with every blown fuse open).
- Over the slice at tt the supply energy from release to the end of row 3 fell from 57.6 to
  55.5 pJ (scratch runs of both netlists in the same deck), since the lower read current saves more
  than the followers and the compensation add.

## Error and noise model

`model/edesense_model.py` is the `model` bench. At each corner it runs its own block simulations
through signoff's corner header and netlist, and nothing else feeds it:

| block simulation | deck | what the model takes from it |
|---|---|---|
| one column front end, its fuse swept from 100 ohm to 1 Gohm | `model/front.sp` | read current, select resistance, reference leg, kickback, clamp level, preamplifier gain at the firing instant |
| twelve offset samples of the extracted core (seeds 1 to 12, the kit's mismatch sections of the corner) | `benches/offset.sp` | offset mean and sigma |
| `.noise` of the preamplifier at mid integration | `benches/noise.sp` | input-referred noise, an estimate from .noise |
| the sense slice | `benches/sense.sp` | the transistors' least differential, for `model_match` |

The column is linear up to its clamp. The bit line sits at I (R_fuse + R_sel), the reference at
I R_ref plus a share k of the bit line's level (the comparator's input pair pulls REF toward BL
while it integrates; k is 1.7 to 2.8%). I and R_sel come from the two band edges, k and R_ref from
the reference at the same two points, and the clamp level from the open fuse. A fuse reads wrong
when BL minus REF plus the comparator's noise falls on the wrong side of its offset. The model
draws 10^6 fuses with seed 7, half intact (log-uniform from 50 ohm to 1 kohm) and half blown
(log-uniform from 8 kohm to 1 Mohm), each with its own offset and noise sample. It prints the
count of wrong reads per million (`error_ppm`), the mean of each draw's error probability
(`error_ppm_expected`), and the least draw's margin in sigmas.

Runs of the bench by hand (`signoff sim signoff/edesense.toml model --corner C -j 1`, one thread
each, 6 to 10 minutes a corner with the machine shared); ff_hot as the final deck gave it in CI
(the first run by hand, before the supply ramp, gave 2.33%). CI gives the same figures at every
corner:

| corner | model (mV) | slice (mV) | sense_err_pct | offset mean, sigma (mV) | noise estimate (mV) | gain | margin (sigma) | error_ppm_expected |
|---|---|---|---|---|---|---|---|---|
| tt | 50.34 | 50.58 | 0.48 | -0.75, 5.38 | 0.321 | 9.1 | 9.48 | 1.9e-18 |
| ss_cold | 44.40 | 44.62 | 0.49 | 0.02, 5.06 | 0.242 | 12.7 | 8.77 | 4.4e-16 |
| ff_hot | 47.00 | 45.96 | 2.27 | -2.56, 6.17 | 0.395 | 6.9 | 7.19 | 3.3e-9 |
| sf_cold | 51.45 | 51.57 | 0.24 | -0.35, 5.33 | 0.261 | 9.0 | 9.71 | 2.5e-19 |
| fs_hot | 49.65 | 49.93 | 0.55 | -0.59, 5.42 | 0.359 | 10.4 | 9.25 | 7.1e-18 |

No draw read wrong at any corner. Twelve samples give the offset sigma to about 20%; the
`comparator_offset` row's 50 samples at tt gave 4.36 mV against 5.38 mV from the model's twelve.
The model misses most at ff_hot, where the eight columns of the slice pull VBP and VDDG harder
than one column does.

- **The front end's operating point failed at ss_cold.** With the supply up and the gated domain
  floating behind the header, the operating point failed for most fuse values after the first
  (trouble at node iref), and a failed point ran on as a transient one with no firing. The deck now
  raises VDD over its first nanosecond, so the operating point is all zero. Starting instead with
  the header on showed a second effect: with VDDG already up when EN rises, the columns' cascode
  gates come down from the parked level through the 20 um follower sinks, and the read current was
  still 10 to 30% low 140 ns later at ss_cold. In the macro EN rises with the header's release, when
  the cascode gates come up from zero, so this does not arise; a sequence that raises EN on a live
  VDDG would need a longer settle count.

### Column slip fault

`tests/faults/column_slip.patch` draws every reference leg at half its length (2.25 kohm). The
`sense` bench catches it through `sense_margin`. The model follows: at tt (scratch run with the
patch applied) the least differential fell from 50.3 to 19.2 mV in the model and from 50.6 to
18.8 mV in the slice (sense_err_pct 2.1), R_ref read 2418 ohm, the least margin fell from 9.5 to
3.4 sigma and the model counted 9 wrong reads per million draws (5.4 expected).

## Tests of the measurement code

`make measure` (also run by `make test`) checks the measurement code of every bench deck, of
`benches/show_word.py`, of `flow/figures.py` and of the figures that `tb/run.sh` takes from its
logs. Each deck test copies the deck, drops its includes of project cells and runs it on stub
subcircuits of the same names and ports, built of behavioural sources, PWL, R, C and delay lines,
whose figures follow from their equations. The column sources of the sense slice are a small
Verilog-A stand-in compiled with OpenVAF, because the deck reads the drain current from the
device itself. A transient that stops is made by a source that has no value from a set time on,
so that ngspice stops with 'timestep too small' there, as the whole-macro read does. Every test
runs ngspice on one thread. With the tests of the model and of the datasheet's plot and table
scripts, `make measure` runs 204 tests in about 45 s (1.6 minutes of CPU; the mode-change
decks' tests run up to four ngspice processes side by side). The stubs, sample logs and sample
reports live in `tests/cases/`.

The mode-change decks, which run outside CI (`benches/modes.sp`, `benches/modes_read.sp`,
`benches/hold.sp`), have the same kind of tests (`tests/test_modes_deck.py`,
`tests/test_hold_deck.py`): stubs of the logic, shadow register, header, drivers and array with
edges at set instants, so that each figure has a known answer (the wake-up times, the PD-late
and active delays, the ones held and changed in power-down, READY's and the strobes' levels, the
VDDG decay, the abort's D after LD, all eleven runts, the hold search's need and its step). Each
worst pick (highest strobe, highest D, earliest D fall, the weakest bit in the hold search) is
tested with the worst first, in the middle and last. Stopped runs, a READY that never rises,
absent probe nodes and a search that never brackets print no figure. Sixteen deliberate faults in
copies of the decks (a swapped sign, a loop one short, a moved window, a wrong instant, a broken
fuse swap, a weakened guard, a wrong pick) were each caught by these tests.

The tests found these faults in our measurement code, each fixed in a commit of its own (the
two of the mode-change decks in the commit that brought their tests):

| file | fault | fix |
|---|---|---|
| `benches/comp.sp` | `tamp_ns` took the longer firing time of the two cycles, though its row (core_firing) is a floor | the shorter of the two is printed |
| `benches/comp.sp` | no guard: with Q stuck, no firing, Q inverted or a stopped run it printed figures, with Q inverted a delay of about 22 ns to the next cycle's edge | every crossing must be found inside its own cycle and in order, and the run must reach 65 ns |
| `benches/offset.sp` | a stuck or inverted Q took the bisection to an end of its range and printed +-39.99 mV, and a step without Q used the last step's level | each step must read Q, and the search must see Q both high and low |
| `benches/sense.sp` | a run that stopped before EN rose printed the starting values (`min_diff_mv = 1000`) as figures | a missing EN edge clears the run's flag |
| `benches/leak.sp`, `benches/noise.sp` | a stopped run printed zeros (`shadow_bit0_na = -0`) or empty figure lines | figures only from a run that reached its end, and in the noise bench only when GO and the firing edge were found |
| `benches/show_word.py` | a row of 300, -4 or 60.5, or one printed twice, gave a wrong word without an error | a row must be an integer from 0 to 255, printed once |
| `benches/hold.sp` | a search run that stopped before its check left `q_end` at the run before's value, so that step took the previous verdict (a stub printed -3198 ps against -3000 ps); the final run was not checked either | a run that ends short of its check ends the search with no figure |
| `benches/modes.sp` | a runt whose RST_N was still low at the run's end printed its time below half from the runt before's rise (-10778 ps) | the fall and rise are set to -1 before their measures, and no time below half is printed without both inside the window |
| `benches/offset.sp` (the guard above) | Q low reads a fraction of a mV below zero on the real core, which the first guard took for a step without Q | only the marker value counts as Q not read; a stub with Q low at -0.2 mV tests it |

After the fixes each changed deck ran on the kit's models at tt (`signoff sim
signoff/edesense.toml BENCH --corner tt`) and printed its figures: comp 216.6 fJ with a firing time
of 2.540 ns (2.545 ns in the other cycle), offset a sigma of 4.36 mV with every one of its 50
samples measured, sense a least differential of 50.6 mV (47.1 mV over its 10 mismatch samples),
noise 0.321 mV, and leak every figure.

The read deck's words, wake-up, energy split, power-down current and its completeness guards
passed every test as they were. The stubs can't show what depends on the kit's models: the
stand-in defines its own `ids`, so the sign and meaning of the PSP drain current that `sense.sp`
reads are held only by the slice runs themselves.

## Mode changes on transistors

We ran the mode changes that the design review asks for on transistors (V2, the D-after-LD margin
of a PD abort, a runt on RST_N, and R9 on the whole macro), each run on one thread with `signoff
sim benches/long.toml BENCH --corner C -j 1` outside CI. `make modes` runs the cases of
`benches/modes_runs.txt` three at a time. The clock runs at 50 MHz from one cycle after release.
Unless a case says otherwise, the host stops it in the first low phase after PD rises and restarts
it a cycle after PD falls. During each PD pulse the fuse word swaps to its complement, so a row
that the wake-up read leaves unread shows as a stale row.

| deck | holds | leaves out |
|---|---|---|
| `benches/modes.sp` | the sequencer core from `make logic` with its wire loads, its hv shell, the shadow register, the header, the row, RD and GO drivers with the real array on the word lines (bit lines at VSS), and the read bench's pin drivers and loads | the bias, the column front ends and the sense cores: each column's decision is the selected row's fuse bit from a behavioural source on the word lines, taken by a kit latch on VDDG in a short window after GO rises and held until the next GO; RDN and GO carry estimated gate loads (150 and 45 fF) |
| `benches/modes_read.sp` | the whole macro as the read bench has it, with the extracted sense core | nothing |
| `benches/hold.sp` | row 0 of the shadow register with the macro's D, LD and CLR wires and the pin loads, driven through the shell's hv output gates | the sequencer |

The reduced deck's gated domain carries almost no load, so VDDG does not collapse in power-down.
The header's gate edge pumps it above VDD (1.124 V at ss_cold, 1.363 V at ff_hot, 100 ns into
power-down), and the stand-in decisions stay valid. Its clamps are thus tested against QR held at
its last value, not against QR falling with VDDG. The whole-macro runs cover the collapse (VDDG at
0.62 to 0.68 V after 200 ns of power-down). These were the runs before the header's discharge
device (design review H1); see the end of the next section for the cases run again with it.

### PD in each phase and PD pulses

| case | PD rises, ff_hot / ss_cold | ones in the word when PD rose | word after PD | next read |
|---|---|---|---|---|
| settle count | 300 / 300 ns | 0 (no row written yet) | unchanged | right |
| row 0, LD0 high | 418 / 438 ns | 4 | unchanged | right (ss_cold with 150 ns of PD; with 100 ns it stopped, below) |
| row 0, 2.2 to 5.5 ns after LD0 rose, clock high | 411 / 431 ns | 4 / 0 | unchanged / row 0's 4 ones completed their write | right |
| row 1, LD1 high | 458 / 478 ns | 8 | unchanged | right |
| row 2, LD2 high | 498 / 518 ns | 12 | unchanged | right |
| row 3, LD3 high | 538 / 558 ns | 16 | unchanged | right |
| tail count, READY not yet high | 555 / 575 ns | 16 | unchanged | right |
| read done, READY high | 598 / 618 ns | 16 | unchanged | right |
| 3 ns pulse after a read, clock running | 598 / 618 ns | 16 | unchanged, READY fell, a new read started | right |
| 40 ns pulse after a read, clock running | 598 / 618 ns | 16 | unchanged | right |
| 3 ns pulse in row 0, clock running | 418 / 438 ns | 4 | unchanged, a new read started | right |

"Right" means the wake-up read gave the complement with 0 of 32 bits wrong; every first read that
completed before PD was right too. In every run that reached power-down, from 10 ns after PD rose
until PD fell, READY stayed below 0.03 mV, every strobe (EN, RD, GO, LD, WL) below 1.3 mV and
HDR_N within 0.5 mV of VDD. From 15 ns on, D stayed below 0.02 mV. READY rose 366 to 375 ns after
PD fell at ff_hot and 379 to 396 ns at ss_cold, where the read takes a clock cycle more (below).

The 3 ns pulse is shorter than the shell's delay at both corners (pd_late_n falls 7.8 ns after PD
at ff_hot and 24.4 ns at ss_cold), and the 40 ns pulse is longer. After a 3 ns pulse READY fell
at once, the clock kept running and the new read was right 345 ns (ff_hot) and 366 ns (ss_cold)
after the pulse. `active` falls 1.5 ns (ff_hot) and 3.0 ns (ss_cold) after PD at the pin.

At ss_cold a PD that rises 2.2 ns after LD0 leaves the latch mid-write: LD0 is high for 8 ns of
the 9.6 ns that a write takes there (next section), and the four ones of row 0, still 0 at the
pins when PD rose, finished flipping after LD fell. That is the value the RTL's latch would hold.

The whole macro (`modes_read`, the extracted core) ran four of these cases. The comparators fired
in the first read where PD came after row 0, and every run reached its end:

| case | corner | PD | outcome | run |
|---|---|---|---|---|
| settle count | ss_cold | 300 to 500 ns | READY low, HDR_N at VDD, strobes below 7.3 mV (the most of any whole-macro run), D below 0.02 mV, VDDG 0.62 V; wake-up read right in 387 ns | 8 min |
| settle count | ff_hot | 300 to 500 ns | as above, VDDG 0.65 V; wake-up read right in 366 ns | 8 min |
| row 1, LD1 high | ss_cold | 478 to 678 ns | rows 0 and 1 read by the comparators and kept (8 ones), D 2.42 ns after LD; wake-up read right in 389 ns | 12 min |
| row 1, LD1 high | ff_hot | 458 to 658 ns | as above, D 0.89 ns after LD; wake-up read right in 368 ns | 11 min |
| 3 ns pulse after a read, clock running | ss_cold | 618 ns | first word right, kept (12 ones); new read right in 366 ns | 16 min |
| 3 ns pulse after a read, clock running | ff_hot | 598 ns | first word right, kept; new read right in 345 ns | 15 min |
| row 0, LD0 high | ss_cold | 438 to 638 ns | row 0 read by the comparators and kept (4 ones), D 2.43 ns after LD; wake-up read right in 389 ns | 11 min |

**Again with the header's discharge device (H1).** With VDDG pulled to VSS in power-down, both
decks' gated domains now collapse, the reduced deck's too. The cases that wake from a short or a
partly discharged power-down ran again at ss_cold and ff_hot (`OUT=build/modes_h1 JOBS=8 sh
benches/run_modes.sh pulse3 pulse40 read_pulse3 read_settle`, eight runs side by side, 10.0
minutes): every run reached its end, every first read that completed was right, no held bit changed
in power-down, and every wake-up read was right (3 ns pulse: 345 ns at ff_hot and 366 ns at
ss_cold in both decks, as before; 40 ns pulse: 368 and 389 ns; settle count on the whole macro:
366 and 387 ns). In power-down READY stayed below 0.03 mV, HDR_N within 0.5 mV of VDD, the strobes
below 7.0 mV (whole macro, settle count, ss_cold) and VDDG at 0.16 to 1.0 mV in place of 0.62 to
0.68 V.

### D after LD in a PD abort

In an abort the shell drops LD through `active`, and D falls once the core's reset has cleared
iso_n and the isolation gates. `hold.sp` finds the least delay of D after LD (both at half the
supply) at which row 0 keeps the ones just written. It halves the skew between the inputs of the
two output gates twelve times (5 ps resolution) and judges the row 20 ns after LD falls.

| corner | LD falls after PD | D falls after LD, in the aborts | least D after LD that keeps the ones | margin | ones kept in the aborts |
|---|---|---|---|---|---|
| ff_hot | 2.74 to 2.75 ns | 0.88 to 0.91 ns | -5.59 ns | 6.5 ns | all |
| tt | | | -6.79 ns | | |
| ss_cold | 6.03 to 6.05 ns | 2.40 to 2.69 ns | -9.59 ns | 12.0 ns | all |

The need is negative. D may fall up to 5.6 ns (ff_hot) to 9.6 ns (ss_cold) before LD and the row
still keeps its ones, since the latch's long pull-ups take that long to flip it. The same time is
the latch's write time in a read, where LD is high for a full 20 ns cycle. The delays of D are the
same in the reduced deck and in the whole macro (2.42 and 0.89 ns in row 1), and a 3 ns PD pulse,
which never moves pd_late_n, gives the same order (0.88 and 2.41 ns).

### Runts on RST_N

After a complete read (READY high, 16 ones in the word), eleven runts 30 ns apart reach the RST_N
driver's input (a kit buffer, as in the read bench), 0.1 ns wide and each 1.5 times the one
before, up to 5.8 ns. Once a runt has reset the core, the later ones meet a core restarted in its
settle count, where no row is written, so the word still shows whether CLR acted.

| corner, runt depth at the driver's input | no action | core reset (READY falls), word kept | word cleared |
|---|---|---|---|
| ff_hot, to 0 V | 98 to 336 ps below half at the pin; CLR peaks at 124 mV, the core's reset at the flip-flops stays at VDD | from 504 ps (CLR 193 mV) to 3.84 ns (CLR 1.07 V) | 5.77 ns (CLR 1.23 V), with the core reset |
| ff_hot, to 0.5 V | a 100 ps input left the pin at 1.04 V; 71 to 267 ps below half | from 436 ps (CLR 161 mV) to 3.77 ns | 5.70 ns, with the core reset |
| ss_cold, to 0 V | 68 ps (pin down to 173 mV) to 1.13 ns below half; CLR peaks at 99 mV, the shell's reset output dips to 414 mV but the flip-flops' reset stays high | from 1.70 ns (CLR 152 mV) to 5.76 ns (CLR 531 mV) | not reached within 5.8 ns |
| ss_cold, to 0.5 V | inputs up to 1.7 ns left the pin between 1.08 and 0.78 V; a 2.6 ns input took it to 6 mV for 639 ps below half | from 1.94 ns below half (CLR 134 mV) to 3.86 ns (CLR 314 mV) | not reached |

No runt cleared a bit while the core kept READY high. The core's two-stage reset acts on runts of
0.4 to 1.7 ns, and CLR, one hv inverter that drives the 32 clear devices and their wire, needs
3.8 to 5.8 ns at ff_hot and more than 5.8 ns at ss_cold to clear the word. The case the review
feared would need the opposite order, so no cell was changed. The slow CLR also means that a reset of less than about 4 ns
(ff_hot) to more than 6 ns (ss_cold) leaves the old word in place with READY low, until the next
read overwrites every row; the datasheet should give RST_N a least low time.

### IREF 1 us late on the whole macro (R9)

`signoff sim benches/long.toml read_long --at iref_delay=1u` runs the read bench unchanged, with
IREF starting at 1 us, after the first read, so the first read runs with no reference current at
all.

| corner | run | outcome |
|---|---|---|
| tt | to 6 us, 1 min | stopped with 'timestep too small' at 225.0 ns (node vdd), the first clock edge after release, as the tt read does in CI |
| ff_hot | to 6 us, 13 min | stopped with 'timestep too small' at 1.345 us (node vdd), in the second read; nothing printed |
| ff_hot | to 1.3 us (`--at t_end=1.3u`), 11 min | first word right (0xA5, 0x3C, 0xC9, 0x00), READY high, 84.7 pJ |
| ss_cold | to 1.3 us, 10 min | first word right, READY high, 52.0 pJ |

With IREF absent the macro still raised READY over a right word at ff_hot and ss_cold. The sense
slice showed why (design review runs): the differential kept its sign, at 7 to 15 mV instead of
the 30 mV that the specification asks for, so a right word here is luck, not margin. The rule
that IREF must flow before PD falls stays for the datasheet, and so does the planned IREF-present
flag.

### Failures met on the way

- **The reduced deck's operating point failed at ss_cold.** With the supplies up, PD high and the
  core unpowered, the matrix was singular at the first slow PD inverter's output, gmin and source
  stepping failed, and the transient operating point stopped with 'timestep too small'. With
  `rshunt=1e12` it had not converged after 5 minutes. The deck's supplies now rise from 0 V over
  20 ns with PD high and RST_N low, a real power-up, from which every corner starts.
- **The first stand-in decision followed the word line down.** A latch open for all of GO took
  the fuse bit of a word line that falls on the same edge as GO, and every bit came out 0 (16 of
  32 wrong at tt, 7 minutes). The latch now opens only in a window of a delay cell after GO
  rises, as the comparator decides once and holds.
- **At ss_cold the read runs one clock cycle later.** pd_late_n rises 27 ns after PD falls, so the
  core's reset releases 9 ns after the first clock edge and the synchroniser takes the second
  (LD0 rises at 428.8 ns, READY at 587.3 ns). The first row-0 case at ss_cold (PD at 418 ns)
  therefore met WL0, not LD0. Its power-down was as above with the word unchanged, and its
  wake-up stopped (below). The ss_cold cases now rise 20 ns later.
- **Two ss_cold wake-ups stopped in the simulator.** The row-0 runs at ss_cold with 100 ns of PD
  (PD at 418 and 438 ns) stopped with 'timestep too small' (node vdd) 3.8 ns after the first clock
  edge that follows the restart (549.2 and 569.2 ns, 3 minutes each), as the whole-macro read
  stops 3.5 ns after its first edge at ss_cold (kit notes). With 150 ns of PD the same abort ran
  through and the wake-up read right. Every other ss_cold wake-up ran through.
- **Two slips in the run script.** signoff's `--at` takes one parameter per option (a comma makes
  a sweep), and `xargs -L` joins a line that ends in a blank to the next one; the script now
  passes each parameter with its own `--at` and every word of a case.

### Runs

Every run is one thread; times are wall-clock minutes on the shared machine.

| run | deck | corner | applied | outcome | min |
|---|---|---|---|---|---|
| base | modes, first stand-in | tt | no PD, to 1.2 us | first word 16 of 32 wrong (stand-in fault, above) | 7 |
| finish | modes, supplies up at start | ss_cold | PD 580 ns | operating point failed (above) | 1 |
| row 0 | modes | ff_hot | PD 418 ns, 200 ns | as the row-0 case, with 200 ns of power-down | 8 |
| hold | hold, search from -3 ns | tt | | not bracketed: the row held at -3 ns | 1 |
| hold | hold | tt | | least D after LD -6.79 ns | 3 |
| hold | hold | ff_hot, ss_cold | | -5.59 ns, -9.59 ns | 3, 4 |
| settle | modes | ff_hot, ss_cold | PD 300 ns, 100 ns | table above | 6, 6 |
| row 0 | modes | ss_cold | PD 418 ns (met WL0), 100 ns | power-down as above; stopped 549.2 ns | 3 |
| row 0 | modes | ff_hot, ss_cold | PD 418 / 438 ns, 100 ns | ff_hot as above; ss_cold stopped 569.2 ns | 7, 3 |
| row 0, 150 ns | modes | ss_cold | PD 438 ns, 150 ns | as above, next read right | 11 |
| row 1 | modes | ss_cold | PD 458 ns (before the 20 ns shift) | stopped by hand, mistimed | 7 |
| row 1, 2, 3 | modes | ff_hot | PD 458, 498, 538 ns, 100 ns | table above | 8, 8, 9 |
| row 1, 2, 3 | modes | ss_cold | PD 478, 518, 558 ns, 100 ns | table above | 8, 9, 10 |
| tail | modes | ff_hot, ss_cold | PD 555 / 575 ns, 100 ns | table above | 10, 10 |
| done | modes | ff_hot, ss_cold | PD 598 / 618 ns, 100 ns | table above | 9, 10 |
| row 0, clock high | modes | ff_hot, ss_cold | PD 411 / 431 ns, 100 ns | table above | 8, 9 |
| 3 ns pulse | modes | ff_hot, ss_cold | PD 598 / 618 ns, clock running, to 1.2 us | table above | 9, 11 |
| 40 ns pulse | modes | ff_hot, ss_cold | PD 598 / 618 ns, clock running, to 1.2 us | table above | 10, 12 |
| 3 ns pulse in row 0 | modes | ff_hot, ss_cold | PD 418 / 438 ns, clock running, to 1.2 us | table above | 9, 12 |
| runts | modes, train stopping at the first core reset | ff_hot | from 600 ns, to 0 V | runts 0 to 4 as in the runt table | 8 |
| runts | modes, same | ss_cold | from 600 ns, to 0 V | stopped by hand for the full train | 0 |
| runts | modes | ff_hot, ss_cold | from 600 ns, to 0 V | runt table | 9, 11 |
| runts | modes | ff_hot, ss_cold | from 600 ns, to 0.5 V | runt table | 10, 8 |
| settle | modes_read | ss_cold, ff_hot | PD 300 ns, 200 ns | whole-macro table | 8, 8 |
| row 1 | modes_read | ss_cold, ff_hot | PD 478 / 458 ns, 200 ns | whole-macro table | 12, 11 |
| 3 ns pulse | modes_read | ss_cold, ff_hot | PD 618 / 598 ns, clock running | whole-macro table | 16, 15 |
| row 0 | modes_read | ss_cold | PD 438 ns, 200 ns | whole-macro table | 11 |
| R9 | read_long | tt | iref_delay 1 us | stopped 225.0 ns | 1 |
| R9 | read_long | ff_hot | iref_delay 1 us | stopped 1.345 us | 13 |
| R9 | read_long | ff_hot, ss_cold | iref_delay 1 us, to 1.3 us | first word right | 11, 10 |
| R9, final read deck | read_long | tt | iref_delay 1 us | both words right (whole-macro read bench) | 13 |
| H1 again | modes, modes_read | ff_hot, ss_cold | pulse3, pulse40, read_pulse3, read_settle | as above, eight side by side | 10 |

## Build

- **A layout fault's build failed in CI with a missing file in /tmp.** The kit's PCell library
  writes each PCell's preprocessed code to a fixed name in the temporary folder and removes it
  once loaded, so the two layout faults, built side by side, removed each other's file
  ('rfnmos_code_pre.py' not found, the dummy_device fault's build failed, which is no catch). Six
  builds at once in a shared /tmp failed once here; four with a folder each never did. `make
  layout` now gives each build a temporary folder of its own.

## Error and noise model: read modes

The model bench now gives each read mode's trip resistance and least band-edge differential from
its column's equations and prints its error against the margin slice. What it runs at each corner:

| block simulation | deck | what the model takes from it |
|---|---|---|
| the sense slice | `benches/sense.sp` | the transistors' least differential, for `model_match` (unchanged) |
| the margin slice at 15 uA, three reads | `benches/margin.sp`, its loop over IREF cut to 15 uA | each mode's trip and least band-edge differential on transistors |
| one column front end, normal mode, fuse swept 100 ohm to 1 Gohm | `model/front.sp` | as before: read current, select resistance, reference, kickback, clamp, gain |
| the same front end in each screen mode, at 1 and 8 kohm only | `model/front.sp` with `.param sel_lo sel_hi` rewritten | that mode's reference level and kickback share |
| twelve offset samples, `.noise` | `benches/offset.sp`, `benches/noise.sp` | unchanged |

The bit line does not depend on the mode, so a screen mode's column takes the bit line (I, R_sel,
clamp) from the normal sweep and only its reference (V_ref0, k) from its own two points. The trip
is where BL - REF = 0: I (R_trip + R_sel)(1 - k) = V_ref0. At 0.8 x IREF every level but the clamp
scales with the current. The front end has the new ports (SEL_LO, SEL_HI from gdrv; KICK high for
the seven settle cycles, IOK left open) and reads row 0 two cycles after the settle count.

Runs: `signoff sim -j 2 signoff/edesense.toml model --corner tt,ss_cold`, on the
cells of commit 29325f6 and the margin deck before it was committed, with the slice's reads at 0.8 x IREF still in (model commit 508e5f2):

| figure | tt model | tt slice | error % | ss_cold model | ss_cold slice | error % |
|---|---|---|---|---|---|---|
| trip, normal (ohm) | 4567.5 | 4498.9 | 1.53 | 4977.6 | 4895.6 | 1.68 |
| trip, intact screen (ohm) | 3642.9 | 3603.9 | 1.08 | 3978.0 | 3924.6 | 1.36 |
| trip, blown screen (ohm) | 5452.1 | 5383.7 | 1.27 | 5932.0 | 5848.5 | 1.43 |
| least edge, normal (mV) | 50.94 | 51.13 | 0.37 | 44.81 | 44.99 | 0.40 |
| least edge, intact screen (mV) | 39.20 | 38.70 | 1.29 | 44.24 | 43.63 | 1.41 |
| least edge, blown screen (mV) | 37.91 | 37.69 | 0.58 | 30.66 | 30.56 | 0.32 |
| least edge at 0.8 x IREF, normal (mV) | 40.75 | 40.90 | 0.36 | 35.84 | 35.96 | 0.33 |
| least edge at 0.8 x IREF, intact screen (mV) | 31.36 | 30.87 | 1.60 | 35.39 | 34.82 | 1.65 |
| least edge at 0.8 x IREF, blown screen (mV) | 30.33 | 30.03 | 0.99 | 24.53 | 24.25 | 1.13 |
| trip ratio, intact / normal | 0.7976 | 0.8011 | | 0.7992 | 0.8017 | |
| trip ratio, blown / normal | 1.1937 | 1.1967 | | 1.1917 | 1.1946 | |

The slice's figures in this table are the margin deck's own. model_match stayed met (sense_err_pct
0.39% at tt, 0.42% at ss_cold), no draw read wrong (error_ppm 0), margin 9.59 and 8.85 sigma.

- **The model's trips sit 1.1 to 1.7% high.** The reference is not linear in the bit line: in the
  normal sweep at tt it falls from 71.16 mV (100 ohm) to 70.81 mV near 3 kohm and rises to 73.16 mV
  at 8 kohm, so the kickback is about 0.5% on the intact side and 4% on the blown side of balance.
  The one share k, taken between the band edges, puts the reference about 1 mV high at balance,
  that is 70 ohm of trip. Both edges are exact by construction, and the ratios agree within
  0.3%, since the same error enters each mode. A two-sided kickback (a share each side of balance,
  with a point near balance in each mode's run) would remove most of it, at three more front-end
  points a corner; not done.
- **A first run with the bias's inner node named kick.** SPICE names are case-blind, so it was the
  KICK pin, and the kick held VBP through the settle count; the slice's VBP settled 156 ns after EN
  instead of 30 to 35. The node was renamed (commit 29325f6); the figures above are
  from the renamed cell.
- **Time.** In that run the margin slice with its six reads took 5.7 minutes of the tt corner's
  11.3 (slice 1.0, fronts 1.6, offsets and noise about 3), the machine shared by four runs. At about
  twice that in CI the model would pass its 20 minutes, so it now runs the margin deck's loop over
  IREF at 15 uA only (three reads); the margin bench itself still prints the 0.8 x figures in CI,
  and the model prints its own 0.8 x figures without a comparison.

Run with the model as committed (commit 943245d: the margin slice at 15 uA only), on the
cells, sense slice and margin deck of commit 00003ae (the bias's floor sink at 33 um
since the run above): `signoff sim -j 2 signoff/edesense.toml model --corner tt,ss_cold`, two runs
side by side on the machine shared by four runs (load about 8). tt took 7.1 minutes (slice
0.8, margin slice 2.5, fronts 1.2, offsets and noise 2.6), ss_cold 7.8; a tt run alone just before
took 7.1 minutes too (425.6 s). That is 0.6 minutes over the 6.5 measured alone before the modes,
on a busier machine. Every figure matched the run above within 0.1% (tt: trips 4567.4, 3642.7 and
5451.5 ohm in the model against 4498.9, 3603.8 and 5383.8 in the slice; errors 1.52, 1.08 and
1.26%; least edges 0.37, 1.28 and 0.60%; ss_cold: trips 1.68, 1.36 and 1.39%, least edges 0.40,
1.41 and 0.50%); model_match 0.381% at tt and 0.419% at ss_cold; error_ppm 0 at both.

## Margin read and IREF check

Figures from the sense slice and the bias on the schematic, `signoff sim signoff/edesense.toml
BENCH --corner CORNER -j 1` (benches sense with `--samples 0`, margin, iref; one thread a run),
unless a run says otherwise.

- **The kick pulled VBP for the whole settle count, whatever the comparator said.** The fast
  start's inverter output was a node named `kick`, and the new enable pin is `KICK`: SPICE names
  are case-blind, so the inverter drove the pin's line and the kick's gate was KICK itself. The
  sense rows still held (sense at tt: 50.9 mV), but VBP came off the kick only when KICK fell and
  settled to 0.5% 156 ns after EN instead of 30 ns. It showed when the IREF bench's stand-in of
  the bias was refused as a shorted source. The node is now `pull`.
- **The IREF check's threshold was 0.28 of 15 uA at fs_hot.** With the fast start's 1.7 uA floor
  (0.5u/40u), the iref bench gave thresholds of 0.447 (tt), 0.462 (ss_cold), 0.423 (ff_hot),
  0.483 (sf_cold) and 0.278 (fs_hot), and at fs_hot the copy with IREF at 0.25 x read present at
  one of its five samples (iref_flag_errors = 1): design review B9's case, at fs_hot rather than
  ss_cold. DC sweeps of the bias alone (kick off) showed the floor itself moving: 1.14 uA at
  fs_hot against 1.83 at tt and 2.00 at sf_cold, the nMOS with its gate at a 1.08 V VDDG, hot and
  slow. The copy-to-floor ratio has no corner-free reference to lean on, so the floor was raised
  to centre the spread in the 0.3 to 0.7 window: 0.5u/33u gives 0.335 (fs_hot) to 0.585
  (sf_cold), 0.536 at tt in the same sweeps. This moves the kick's let-go point from about 45% to
  about 54% of the final current at tt; the sense rows are unchanged within 0.1 mV and VBP
  settles to 0.5% 30 ns after EN at tt (35 ns at ss_cold, 44 ns at fs_hot).
- **Trip ratios and band edges in the screen modes (margin bench, all five corners, after both
  fixes above).** Trip ratio of the intact screen 0.800 (ff_hot) to 0.802 (fs_hot), of the blown
  screen 1.194 (fs_hot) to 1.203 (ff_hot), against 0.80 and 1.20 within 3%; the normal trip is
  4.09 kohm (ff_hot) to 4.90 kohm (ss_cold), following the rppd corner. Least band-edge
  differential in a screen mode 30.6 mV (blown screen, ss_cold) against 26 mV; every band-edge bit
  right in every mode. At 0.8 x IREF (design review B5, printed only) it falls to 24.2 mV at
  ss_cold and 26.9 mV at ff_hot (intact screen), as the review's arithmetic said: a screen read
  needs IREF within 5% of 15 uA for its full margin.
- **IREF check after the fix (iref bench, all five corners).** No sample wrong at any corner
  (0 and 0.25 x read absent, 0.8, 1.0 and 1.2 x present, at the first sample and at each row);
  threshold 0.337 (fs_hot), 0.515 (ff_hot), 0.538 (tt), 0.553 (ss_cold), 0.583 (sf_cold).
- **The IREF bench printed nothing for a comparator stuck at 'present'.** Its flags and its
  threshold were printed together, and the DC sweep finds no threshold when IOK never switches,
  so the iref_stuck fault left row iref_flag unmeasured rather than failed. The flags now come
  from the transient alone and the threshold from the sweep alone (its measure in the bench's
  may_fail): with the fault, 10 samples wrong at tt (the two absent copies, five samples each).

## Margin read and IREF check on the whole macro

Runs of the read deck on the whole macro (top netlist with the new pins, the new
sequencer and shell, the new cells), one thread each, with the machine shared by up
to eight runs (load 6 to 9), so the times are those of a loaded machine:
`signoff sim signoff/edesense.toml read --corner tt -j 3` (the normal read and both rows' runs),
and `signoff sim -j 1 benches/long.toml read_long --corner C --at ...` for the others
(`benches/modes_runs.txt` lists each with its parameters; `make modes` runs them).

- **Normal read at tt (2.8 us at the 0.5 ns step bound of then, 22.6 minutes).** Both words right (0 of 64 bits wrong),
  IREF_OK = 1 with each READY, READY 0.446 us after PD falls (0.366 us before the IREF check: two
  cycles before row 0 and two at the end for the IREF_OK load), KICK falling 186 ns after PD falls.
  Energy of the first read 89.8 pJ against 100 pJ (75.2 pJ before): read currents 40.1, bias 9.0,
  comparators 6.8, logic and drivers 26.4, the rest of the gated domain 7.5 pJ. EN is high 20
  cycles instead of 16, and the sequencer has 27 flip-flops in 98 cells instead of 15 in 45;
  most of the rise is the logic's. The next step (a shorter read) works on this.
- **Margin read, both screen modes, tt** (row margin_read: `--at mr_first=1 --at mr_second=2
  --at swap=0 --at r_intact_odd=4.05k --at r_blown_odd=4.94k --at step_max=0.2n --at t_down2=2u
  --at t_end=1.55u`, 19.7 minutes). The odd columns hold fuses midway between the normal trip and
  each screen's trip as the margin bench measured them at tt (4499, 3604 and 5384 ohm): 4.05 kohm
  reads 1 in the intact screen and 0 in the blown screen, 4.94 kohm 1 and 0 as well, and the band
  edges read as fuses. 0 of 64 bits wrong (rows 175, 190, 235, 170 in the intact screen and 5, 20, 65, 0 in
  the blown screen), IREF_OK = 1 with both READYs.
- **The margin read stopped with 'timestep too small' (node vdd) at the read's 0.5 ns step bound.**
  At 1.2389 us, about 3 ns after row 0's GO of the blown-screen read, where the columns with
  4.95 kohm decide on about 7 mV: the latch regenerates from near balance for longer than with the
  band-edge fuses, and a Newton attempt over a 0.5 ns step ran away there (kit notes, cause of the
  whole-macro stops). A step bound of 0.2 ns (`step_max`, a parameter of the deck now) ran the same
  case to its end with 0 bits wrong (23.4 minutes to 2.8 us); the row's run uses it and ends 0.1 us
  after the second READY.
- **IREF absent in the second read, tt** (row iref_absent: `--at iref_second=0 --at t_down2=2.5u
  --at t_end=2.05u`, 22.1 minutes). The second read waited its 32 failing samples, wrote no row
  and raised READY with IREF_OK = 0; the word stayed the first read's (0xA5, 0x3C, 0xC9, 0x00)
  although the fuses had swapped to the complement: iref_absent_failures = 0. The same case run to
  3.6 us (28.8 minutes) gave the same.
- **IREF 10 to 70 ns after the settle count ends (design review B4)** (`--at iref_delay=T
  --at t_down1=1.2u --at t_swap=1.25u --at t_release2=1.4u --at t_down2=2u --at t_end=1.3u`, first
  read only, 13.4 to 15.5 minutes each). KICK fell 186 ns after PD at tt and 207 ns at ss_cold (a
  cycle later: the core's reset releases after the first edge there); IREF started 10, 30, 50 and
  70 ns after it at tt (T = 396, 416, 436, 456 ns) and 9, 29, 49 and 69 ns after it at ss_cold
  (T = 416, 436, 456, 476 ns). In all eight runs the first read gave the word right (0 of 32 bits
  wrong) with IREF_OK = 1; no run gave IREF_OK = 1 over a wrong word. The first read's energy
  tells whether the read waited and ran the settle again: at tt 110.3 to 114.0 pJ against 89.8 pJ
  with IREF on from the start, so each tt run waited; at ss_cold 71.3 pJ with IREF 9 ns after
  KICK fell (the first sample, 20 ns after KICK fell, already saw IOK high, and the rows read with
  IREF flowing for 31 ns before row 0) and 87.1 to 88.8 pJ in the three later cases.
- **The normal read at every corner with steps of at most 0.3 ns** (`signoff sim -j 1
  benches/long.toml read_long --corner C`, the deck as CI runs it, five runs side by side with the
  machine loaded to 8 to 10, 26.5 to 28.0 minutes each). Both words right at every corner with
  IREF_OK = 1 at each READY; READY 0.446 (tt, ff_hot, sf_cold) to 0.467 us (ss_cold, fs_hot) after
  PD falls; first read 90.1 pJ at tt (114.1 at ff_hot, 71.9 to 75.0 at the other three); power-down
  current at ff_hot 23.6 nA with its two windows 4.7% apart; READY low 10 ns after PD at every
  corner. With 0.5 ns the ff_hot read stopped with 'timestep too small' (node vdd) at 437.8 ns,
  2.8 ns after row 0's GO (the discharge run below, and the R1 run with it). A breakpoint grid
  0.2 ns apart over the 5.4 ns after each GO, tried to keep the 0.5 ns bound elsewhere, ran slower
  than 0.3 ns everywhere (ngspice cuts the step and the order at each breakpoint) and was dropped.
  The read bench's time-out went from 30 to 45 minutes for these times.
- **IREF absent at 0.3 ns steps.** The row's case ran to its end in 30 minutes of one thread with
  the machine loaded (0 failures, as at 0.5 ns in 22.1 minutes); the row keeps 0.5 ns.
- **A screen read aborted by PD in row 1, then the wake-up read** (`make modes` cases screen_pd;
  `benches/modes_read.sp` with `mr` held on the pins). ss_cold, intact screen (MR = 01), PD at
  518 ns for 200 ns: row 1's LD fell 6.8 ns after PD and D 2.8 ns after LD, the 8 bits of row 0
  held through power-down (0 changed), every strobe below 3.4 mV and VDDG at 0.14 mV in it, and
  the wake-up read gave the complement right (0 of 32 bits wrong) with IREF_OK = 1, 0.470 us after
  PD fell. The first run, to 1.2 us, ended before the wake-up word could be read; the cases now end
  0.55 us after PD falls.
  ff_hot, blown screen (MR = 10), PD at 498 ns: row 1's LD fell 3.1 ns after PD and D 1.0 ns after
  LD, row 0's 8 bits held (0 changed), strobes below 0.02 mV and VDDG at 1.7 mV in power-down,
  and the wake-up read right (0 of 32 bits wrong) with IREF_OK = 1, 0.448 us after PD fell.
- **R1 again after the read deck's first-word fix, ff_hot** (case r1: `--at t_down1=475n --at
  t_swap=2u --at t_release2=5.5u --at t_down2=6.1u --at t_end=7.3u`, steps of at most 0.3 ns,
  38 minutes of one thread on a loaded machine). PD rose at 475 ns, in row 1 of the first read,
  and CLK stopped for 5 us: the macro drew 17.7 nA over the last microsecond of the stop. The deck
  printed no first-read figure, as it now must for an aborted read; the re-read gave the complement
  right (rows 0x5A, 0xC3, 0x36, 0xFF) with IREF_OK = 1, and the power-down after it drew 23.6 nA
  (logic 4.84, shadow register 6.15, header and gated domain 12.65 nA; windows 4.6% apart).
- **A screen read cut by RST_N** (cases screen_rst, RST_N low for 40 ns in row 1, PD low). ss_cold,
  intact screen: while RST_N was low the word, READY and IREF_OK were all 0; the macro read again
  after RST_N rose and gave the word right with IREF_OK = 1, 0.430 us after RST_N rose.
  ff_hot, blown screen, RST_N at 498 ns: the same (all 0 while RST_N was low, the word right with
  IREF_OK = 1 0.428 us after RST_N rose), in its third attempt: with 2 ns steps it stopped at
  877.7 ns and with 0.3 ns at 757.8 ns, each time 2.7 to 2.8 ns after a GO ('timestep too small',
  node vdd); with 0.2 ns (`--at step_max=0.2n`, now in the case's line) it ran to its end.
- **The screen-mode runs at ff_hot stopped with 'timestep too small'** (node vdd) 2.7 ns after a
  GO in the read after PD (977.6 ns) or after RST_N (877.7 ns): `benches/modes_read.sp` had kept
  its 2 ns step bound and the default truncation tolerance. It now has the read deck's (0.3 ns,
  `trtol=4`).
- **The routed sequencer's strobe order at ss_cold** (`make go_reset`'s ss_cold run) did not finish
  in 60 minutes of one thread with the machine loaded; the order of KICK, the selects and LD_OK
  stands at ff_hot and at ff, -40 C (design notes, margin read and IREF check: sequencer and
  shell).
- **The header's discharge, measured.** The header's comment gave the 4 um discharge device's
  time to 10 mV as an estimate from its width. The read deck now prints `vddg_off_ns`, from HDR_N
  rising at the end of the first read (the header is off from there through power-down) to VDDG
  at 10 mV: 39.5 ns at tt (the normal read), 59.2 ns at ss_cold (the B4 runs above) and 54.9 ns at
  ff_hot (`--at t_end=0.9u --at step_max=0.3n`, 9.9 minutes), against 0.13 to 0.23 us with 1 um in
  the reviewer's runs. The comment now gives these.


### CI run of commit 68e344f

`.ci/run` on a clean clone beside the shared folder, with an empty HOME (`env -i`), on this 8-core
machine: exit 0 in 75.6 minutes, 332 CPU-minutes (user 314.6, system 18.0); SIGNOFF PASS edesense
(spec 25 of 25 in 3236 s, faults 4 of 4 in 1116 s, the lock compared) and SIGNOFF PASS sense_core
(faults 2 of 2); 257 tests. For its last 18 minutes a second CI run (of commit b0c986e) and for
most of it one or two runs of the mode changes shared the machine. Runs of one thread each:

| bench | corner or case | minutes |
|---|---|---|
| read | tt, ss_cold, ff_hot, sf_cold, fs_hot | 27, 28, 27, 28, 26 |
| read | margin_read's case (tt, 0.2 ns steps) | 19 |
| read | iref_absent's case (tt, 0.5 ns steps) | 21 |
| model | five corners | 7 to 9 |
| margin | five corners | 5 to 7 |
| iref | five corners | 2 to 3, ff_hot 10 |
| sense | five corners | 1 to 4 |

The issue's bound of 45 minutes on 8 cores is not met. The read runs take twice their time before
the IREF check (12.3 to 13.6 minutes in the CI run of 4f279dc): with the 0.5 ns bound the tt read
alone took 22.6 minutes on a loaded machine, so most of the rise comes with the new netlist (the
sequencer's 98 cells in place of 45, the 48 rppd segments of the legs, EN high 20 cycles in place of 16)
rather than with the 0.3 ns bound. The two rows' runs started 32 minutes in, after every other
bench's (they now stand first among the project's rows), and the four faults add 19 minutes after
the rows (sel_swap runs the margin bench and iref_stuck the iref bench at all five corners). The
shorter read of the next step cuts the read's cycles; the CI time stays open until then.

A second CI run, of commit b0c986e (the code as it stands; later commits touch only the docs), the
same way with the machine to itself but for its first 18 minutes: exit 0 in 65.3 minutes, 321
CPU-minutes; SIGNOFF PASS edesense (spec 25 of 25 in 2891 s, faults 4 of 4 in 888 s) and
sense_core; 258 tests. With the rows first, their two runs started 20 and 24 minutes in.

## A shorter read

### Settle count from VBP's measured settling
The sense slice (`signoff sim -j 1 signoff/edesense.toml sense --corner C --samples 0 --at
iref_scale=0.8`, today's cells, kick on for 140 ns) gives VBP within 0.5% of its level at row 0
(`vbp_settle_ns`, from EN) 36.2 ns at ss_cold, 42.6 ns at fs_hot and 29.2 ns at ff_hot with IREF
at 0.8 x 15 uA (CI of b0c986e at 1.0 x: 29.6 to 43.5 ns, fs_hot the slowest). The issue's rule,
ss_cold at 0.8 x with 1.5 x margin, gives 54.3 ns: three cycles (60 ns). That is 1.41 x fs_hot's
figure, and row 0's firing comes 2.5 cycles later (110 ns after EN), 2.6 x fs_hot's figure: the
read-current rows at every corner (read_current_low, read_current_high, at each firing instant)
hold VBP's accuracy where it counts.

## A shorter read: the pipelined sequencer

The schedule of the architecture's "a shorter read", as the lead fixed it for both workers (clock
edges counted from the edge E where EN rises; the gated clock runs from E+1; S = SETTLE = 5, a
parameter of `rtl/edesense_seq.sv`). EN, HDR_N and the mode selects from E; KICK from E to E+S;
the clamps open on E+S-1; IOK's first sample on E+S+1 and the decision on E+S+2; WL[r] from
E+S+2+r to E+S+3+r, RD from E+S+2 to E+S+6, GO in the low phase of each row's cycle, LD[r] from
the rising edge E+S+3+r to the next falling edge, D straight from QR through the core's clamp and
the shell; IOK sampled again on every row's ending edge; ld_ok in the high phase from E+S+7; EN,
ISO_N and READY on E+S+8 (13 cycles from E with S = 5, was 20). A failing first decision waits as
before; the 32nd failing decision gives up, ld_ok comes a cycle later and READY a cycle after
that (E+S+35; the design before gave up at the same decision and raised READY a cycle later).

- **Strobes (design reviews R2 and B1).** Every strobe comes from a flop or a kit latch. The rows
  are a shift register on the gated clock (WL0..WL3, then `fin`, ld_ok's cycle, then
  `last_cycle`); a give-up enters it at `fin`. Each of LD0..3 and ld_ok is a low-phase latch
  (sg13g2_dllrq_1, reset with the core) that holds its stage from the falling edge of the stage's
  cycle through the next high phase, followed by a high-phase latch (sg13g2_dlhrq_1) whose reset
  is the gated clock itself, so it passes the held stage in the high phase only. The data of that
  latch moves only after a falling edge, when its reset already holds it low, so it cannot glitch.
  GO is the same kind of low-phase latch of RD with its reset from the inverted gated clock
  (sg13g2_inv_1): high in the low phase of each row's cycle, low in every high phase, so that the
  comparators reset in each high phase. The GO latch's old reset from RD, and with it the removal
  check and the flow's hold buffer on it, are gone.
- **IREF_OK on the falling edge.** Each row's IOK sample is taken by `iok_seen` on the row's
  ending edge as before, but the last one, on E+S+6, would have reached `iref_ok` on E+S+7, the
  edge where ld_ok rises. `iref_ok` (the synchroniser's second stage for the row samples) is now
  a flop on the inverted gated clock, half a cycle after the sample (10 ns of resolution time for
  a kit flop), so the last row's sample is in `iref_ok` 10 ns before ld_ok rises and it never
  moves while ld_ok is high. It is set in row 0's cycle, after the first decision took IOK.
- **Settle count.** The count runs only while the clamps are closed; two gated flops (`armed`,
  `open`) give the cycle after the kick and the decisions, and a flop `waited` tells the wait's
  decisions from the first. The sync-flop-over-count layout stands (SPAN the largest power of two
  below S), so S from 4 up works; the RTL's assertion allows 4 to 32. A first cut cast `~iso_n`
  to the count's width, which widened iso_n before inverting it and added 3 a step: KICK high 60 ns
  in the bench; the count now adds a one-bit signal.
- **Cells.** `make logic`: 105 cells, 27 flip-flops (26 sg13g2_dfrbpq_1 and the power flop), 11
  latches (GO, five low-phase and five high-phase strobe latches), one clock gate; the stock
  flow's synthesis gives 107 cells, 2348 um2.
- **Logic bench** (`sh tb/run.sh`, the `logic` bench, 4 s of one thread). The bench now runs at
  S = 5, 4 and 6 (`failures` is the sum). Checks added: each LD is a half cycle (within 1 ns) and
  rises a cycle after its WL; D is still from 1 ns before each LD rises to 1 ns after it falls
  (B1, in the model's delays: the comparators fire 2 ns after GO); GO is low 2 ns into every high
  phase and high 2 ns into the low phase of every row's cycle; ld_ok is a half cycle; in a read
  with one settle and no reset READY comes on E+S+8 and ld_ok on E+S+7 with IREF present (four GO
  pulses), on E+S+35 and E+S+34 with IREF absent (no GO). ISO_N now falls half a cycle after the
  last LD or ld_ok, and the RTL's assertion says so. The cases of the wait's limit and of PD in
  the wait follow S. Run: `failures = 0` at S = 5, 4 and 6, `unknown_outputs = 0` on the RTL and on
  the gates. In the reset test PD now rises 3 ns after a clock edge: at the instant of a falling
  edge in a row's cycle it raced the GO latch's opening in zero time (the RTL's assertion "go rose
  in power-down" fired); in the macro the core's own PD input is tied low and the shell holds GO.
- **Faults.** `tests/faults/ld_full_cycle.patch` holds each LD for a full cycle (a flop on the
  gated clock in place of the two latches), so that row r+1's decision reaches D while LD[r] is
  high. Applied to a copy of the commit and run with `sh tb/run.sh`: `failures = 70537` (23508,
  24085, 22944 at S = 5, 4, 6: LD high 20 ns, D moving while LD is high, rows written with the next
  row's word). `early_clamp_release` no longer applied (line numbers) and was rewritten on the new
  RTL: `failures = 20304`. `clock_phase` still applies (`git apply --check`); it changes the sense
  core only and is caught by core_firing, which this work does not touch.
- **Flow.** `sh flow/run.sh` (2.2 minutes of one thread): `route_violations = 0`
  (`density_rules_open = 15` as before), `setup_slack_ns = 4.7519`, `hold_slack_ns = 0.1253`. The
  flow put no hold buffer anywhere; its clock tree has 26 sg13g2_buf_4.

### B1 on the routed sequencer's transistors

`benches/go_reset.sp` now runs the flow's routed core inside the hand-written shell
(`logic/flow_spice.py --shell logic/always_on.spice`: the shell with its wire loads, its core
instance on the routed core), with the shadow register, the header, the row drivers with the
array and the pin drivers of `benches/modes.sp`. The comparators are stand-ins: each column's QR
is an XSPICE flip-flop clocked by GO at the drivers' output (where the comparators see it), whose
data is the selected row's bit, put out tamp after GO's rise. tamp is the extracted comparator's
firing time from `benches/comp.sp` (core_firing in the drawn core's table: 2.55 ns tt, 3.68 ns
ss_cold, 1.96 ns ff_hot); sf_cold's was not measured, so it runs with the least one, 1.96 ns (a
shorter firing time moves D sooner after LD falls). Rows 0x5A, 0xA5, 0x3C, 0xC3 (every column
moves between rows 0 and 1 and between rows 2 and 3). The deck prints the least time from D's last
movement (between 10% and 90%) to LD's rise through 10% (`d_setup_ns`) and from LD's fall through
10% to D's next movement (`d_hold_ns`), over the four rows and eight columns, each taken on the
safe side by up to one time step (0.25 ns bound); LD's and GO's widths, GO's count, the word 20 ns
after READY, and VDDL's droop. Runs of `signoff sim -j 1 benches/long.toml go_reset --corner C
--at tamp=T`, PD falling at 200 ns, to 600 ns, one thread each, two at a time:

| corner (tamp) | bit errors | d_setup_ns | d_hold_ns | LD width ns | GO pulses, width ns | READY after PD ns | minutes |
|---|---|---|---|---|---|---|---|
| ff_hot (1.96 ns) | 0 | 6.50 | 1.95 | 9.63 | 4, 9.98 | 306.3 | 13.8 |
| sf_cold (1.96 ns) | 0 | 5.42 | 2.28 | 9.11 | 4, 9.95 | 307.4 | 15.8 |
| tt (2.55 ns) | 0 | 5.23 | 2.71 | 9.40 | 4, 9.96 | 306.8 | 14.8 |
| ss_cold (3.68 ns) | 0 | 2.30 | 4.21 | 8.48 | 4, 9.97 | 328.2 | 15.7 |

B1's window holds at both of its corners: D is still from at least 5.4 ns before each LD rises to
at least 1.95 ns (ff_hot) after it falls, against the 1 ns asked; rows stay one a cycle. The
least margin before LD's rise is at ss_cold (2.30 ns), where the comparator fires latest: GO
rises about a gate delay into the low phase and QR follows 3.68 ns later, so what is left of the
10 ns low phase is the margin. These runs have a 50% duty; at the clock's 45 to 55% (the pins
table) the low phase may be 9 ns, which would leave about 1.3 ns at ss_cold, and the high phase,
LD's width, 9 ns less the gates' 1.5 ns there (about 7.5 ns): not run. The word was right at
ss_cold with LD 8.5 ns wide: the shadow bit finishes a write that LD began, as long as D stays
(4.2 ns after LD there). The
stand-ins' delay as run was 1.967 ns from GO to QR at sf_cold (the ff_hot and tt runs did not save
QR1, which the delay is read on; fixed since). GO fell in every high phase (four pulses of 9.95 to
9.98 ns, the low phase less the latch's and the drivers' delays), and each word was read right.

### VDDL's droop and its MIM

The same runs read VDDL (the sequencer core's supply behind the shell's 60 um hv switch, with its
2 pF MIM) from EN's rise to READY. Every edge of the gated clock, rising and falling alike, pulls
it down, most about 0.9 ns after the edge, and it recovers within 3 ns; the free-running clock's
edges before EN (the synchroniser, power flop and clock gate alone) pull it 45 to 60 mV. Most
droop from EN to READY (`vddl_droop_mv`): 191 mV at tt, 230 mV at ff_hot, 167 mV at sf_cold, 163 mV
at ss_cold. A trial with the MIM at 72 um square (7.8 pF, about 11 pJ a read in place of 2.9,
since VDDL is charged from 0 V at each release), `signoff sim -j 1 benches/long.toml go_reset
--corner tt --at wave=1` (VDDL written out with `wave`; 14.5 minutes): 88 to 97 mV at each gated
edge, the word right, B1's margins as with 2 pF (5.23 / 2.60 ns); at ss_cold (`--at tamp=3.68n`,
15.3 minutes) 84 mV, the word right, 2.23 / 3.95 ns. Four times the MIM halved the droop: the edge
draws about 0.7 pC (7.8 pF x 90 mV) over about a nanosecond, partly through the header, so about
50 mV would take several times that MIM again, tens of pJ a read. The MIM stays at 2 pF: the 8 pF
trial was measured and not kept. With 163 to 230 mV of droop every word was right at the four
corners run, and the flow's 4.75 ns of setup slack at its slow corner is without droop. Means
that would cut the droop at its source, not tried here: a lighter clock tree (the flow's has 26
sg13g2_buf_4 for 39 clocked cells) and a stronger switch. The edge charge is also energy that the
read bench does not see: it runs the synthesised core, without the routed clock tree and wire.

### The always-on benches on the new timing

`benches/modes_runs.txt` places each PD, runt and IREF case in the same part of the pipelined read
as before (its header gives the new timeline: with PD falling at 200 ns, READY at 505 ns at
ff_hot); the "row r" cases now come 8 ns into LD[r]'s half cycle, so that LD is high when PD
rises, as the cases were meant. `benches/hold.sp` writes row 0 with LD0 high for a half cycle at
the clock's least duty (9 ns, parameter `ld_width`), D rising 5 ns before it. `signoff sim -j 1
benches/long.toml hold --corner ss_cold` and `--corner sf_cold` (about 3 minutes each): the row
keeps its ones with D falling up to 6.41 ns (ss_cold) and 7.56 ns (sf_cold) before LD0 falls
(`hold_need_ps = -6413.6`, `-7556.2`), so the 9 ns LD writes with room; B1 asks D to stay after
LD falls for the next row's sake, not for the write. The long cases were
not rerun here (the lead schedules them). One short check of `benches/modes.sp` on the new
sequencer (`signoff sim -j 1 benches/long.toml modes --corner tt --at t_end=600n`, 4.7 minutes):
the first read right (0 of 32 bits wrong, IREF_OK = 1), READY 306.8 ns after PD fell. The deck's
comparator stand-ins (kit latches in a short window after GO) decide about 0.3 ns after GO, well
before the comparators' 2 to 3.7 ns, which does not bear on its aborts but leaves B1's order to
`benches/go_reset.sp`.

## A shorter read: the analog side (issue 15)

The sense, margin and IREF slices and the model's column front end follow the new schedule:
release (EN) at the edge E, `settle_count` cycles with the kick on (5, a parameter of each deck:
`settle = settle_count x 20 ns`), IOK's first sample a cycle after KICK falls and its decision a
cycle later, then four rows pipelined one per cycle from E+S+2: WL back to back, RD (RDN low) over
all four rows, GO in the low phase of each row's cycle; the slices end two cycles after RD, where
the sequencer drops EN. Each deck checks that its transient reached its planned end. The sense
slice also prints the highest blown bit line at a firing instant (`bl_blown_max_mv`; with the
blown fuses open, `--at blown=1e9`, the open bit line's level) and its gated domain's energy by
block, from zero-volt probes as in the macro's netlist (`energy_gated_pj` is the header's supply
from the start to the transient's end: the whole gated domain and the header's gate driver; the
switch's gate, charged again when HDR_N rises, is not in it). Runs below are `signoff sim -j 1
signoff/edesense.toml BENCH --corner C --samples 0`, two at a time, unless called scratch runs.

### Pipelined rows on the cells as they were

- Sense slice at tt, cells of b0c986e, rows pipelined: least differential 51.07 mV (intact side
  52.20, blown 51.07), read current 15.018 to 15.038 uA, VDDG droop 13.1 mV, VBP settled 30.2 ns
  after EN; every decision right. The two-cycle rows gave 52.1 mV at tt.
- With the blown fuses open (`--at blown=1e9`), on the same cells: the intact side stayed at
  52.05 mV (tt) and 58.22 mV (ss_cold), with the open bit lines at 336 and 381 mV. Row 1 (all
  intact) follows row 0 (all open) in every column, so each intact bit line falls from the clamp
  level to its value within the half cycle before GO without losing margin.

### One clamp-level generator and one cascode follower (design review B2)

- **Moved into the bias.** The clamp-level leg (source, replica, rppd, hold MIM) and the cascode
  follower with its sink left `col_front`; the bias gives `VCAS` and `VCLAMP` beside VBP
  (`bias VDDG VSS IREF EN KICK VBP VCAS VCLAMP IOK`, `col_front VDDG VSS VBP VCAS VCLAMP RDN SEL_LO
  SEL_HI BL REF`). The master's cascode now takes the same VCAS line. Both lines carry 20 fF of
  estimated wire in the macro's netlist and in the sense and margin slices, as VBP does.
- **The follower** is 4x the column's (4u/1u over a 1.2u/20u sink) for seventeen cascode gates:
  VBP settles 24.7 to 43.6 ns after EN over the five corners, inside the five settle cycles.
- **On with EN, not only around RD.** The fixed ports bring no read enable into the bias, and the
  leg is cheap: a scratch run of the slice at tt gave 2.17 uA and 0.67 pJ for the leg from the
  start to where EN falls (the follower 5.5 uA, 1.54 pJ, against about 4 pJ for the eight column
  followers before). Gating the leg around RD's four cycles could save at most about 0.4 pJ and
  would leave the weak line to settle in the half cycle before row 0's GO. Not built, not
  measured.
- **The hold MIM set the open bit line's level, not the kick.** With one 1.2 pF MIM on the shared
  line an open bit line rose to 415 mV at ss_cold (388 mV at tt) against 381 mV with one 0.6 pF a
  column. Scratch runs of the slice with the blown fuses open at ss_cold: 447 mV with 2.4 pF,
  415 with 1.2, 393 with 0.6, 383 with 0.3 pF, and 401 mV with none, where the line charged up
  from below and reached its level 120 ns after EN (`clamp_ready_ns` 119.6). The MIM to VDDG and
  the clamp gates form a divider that starts the line near its level at release; a larger MIM
  leaves it higher at row 0. Kept: 0.3 pF.
- **With the blown fuses open (final cells):** intact side 51.43 mV (tt), 57.58 (ss_cold),
  44.63 mV (ff_hot), against 51.47, 57.54 and 44.81 mV with 8 kohm fuses; open bit line 341,
  383 and 303 mV (pending row open_fuse_clamp: 0.39 V at ss_cold before). The eight open
  columns of row 0 kick the shared line together and leave the other columns right.
- Energy of the slice at tt (from the start to where EN falls, cells as they were, then shared
  lines with the 1 mm header, then the final cells): 56.3, 46.6, 42.9 pJ; columns 35.5, 23.3,
  23.1 pJ (16 sources over four rows are 23 pJ); bias 5.8, 8.5, 7.9 pJ; comparators 7.0, 7.0,
  6.9 pJ; row driver 1.35 pJ each.

### Header and VDDG decap

- **Sized from the read's current.** Scratch runs of the slice (shared lines, 1.2 pF clamp MIM)
  at ss_cold and ff_hot: with 400 um and one 1.2 pF decap VDDG drooped 24.9 and 36.5 mV while the
  comparators fired, read current 14.90 to 15.00 uA, gated-domain energy 50.7 pJ at ff_hot against
  54.5 with 1 mm and 2.4 pF; 250 um with 1.2 pF drooped 35.4 and 51.0 mV (14.84 uA at ff_hot),
  250 um with no decap 40.9 and 58.2 mV (14.80 uA). The droop follows the switch's R_on against
  the comparators' firing current; the decap takes little off it. Kept: 400 um (gate about
  0.8 pF, 1.7 pJ less gate charge a read than 1 mm) and one 1.2 pF decap (1.7 pJ less).
- **Discharge.** Scratch runs of the slice with HDR_N rising and EN falling at 270 ns, ff_hot
  (shared lines): VDDG at 10 mV 19.9 ns after HDR_N with 400 um and 1.2 pF, 32.1 ns with 1 mm and
  2.4 pF. The read deck's `vddg_off_ns` on the macro is the lead's to rerun.
- Final cells (400 um, 1.2 pF decap, 0.3 pF clamp MIM), scratch runs as above: VDDG at 10 mV
  19.6 ns (ff_hot) and 34.3 ns (ss_cold) after HDR_N.

### The five corners (final cells)

Sense slice, `--samples 0` (38 to 51 s a corner):

| corner | least differential (mV) | intact / blown side | read current (uA) | VDDG droop (mV) | least V(IREF) (V) | VBP settled (ns after EN) | clamp ready (ns) | gated-domain energy (pJ) |
|---|---|---|---|---|---|---|---|---|
| tt | 51.45 | 51.47 / 51.45 | 14.924 to 15.019 | 29.1 | 0.535 | 28.3 | 3.0 | 42.9 |
| ss_cold | 45.23 | 57.54 / 45.23 | 14.896 to 14.968 | 25.1 | 0.368 | 33.9 | 6.2 | 36.6 |
| ff_hot | 44.81 | 44.81 / 57.78 | 14.895 to 15.000 | 36.7 | 0.716 | 24.7 | 2.0 | 49.9 |
| sf_cold | 51.80 | 52.02 / 51.80 | 14.926 to 15.004 | 23.9 | 0.426 | 27.8 | 4.2 | 37.1 |
| fs_hot | 50.58 | 51.61 / 50.58 | 14.941 to 15.233 | 27.0 | 0.414 | 43.6 | 4.4 | 36.7 |

Every decision right at every corner. The droop stays under 37 mV against the plan's 100 mV, and
VBP settles within 44 ns, well inside five settle cycles (100 ns); the lead's settle count from
ss_cold at 0.8 x IREF is not in these runs. The read current's top rose at fs_hot from 15.09 to
15.23 uA (cause not traced; limit 15.45).

Margin slice (3.6 to 4.9 minutes a corner):

| corner | trip ratio, intact screen | trip ratio, blown screen | normal trip (ohm) | least screen edge (mV) | at 0.8 x IREF (mV, printed) |
|---|---|---|---|---|---|
| tt | 0.8004 | 1.2064 | 4466 | 37.4 | 29.9 |
| ss_cold | 0.8012 | 1.2021 | 4868 | 30.4 | 24.1 |
| ff_hot | 0.7986 | 1.2236 | 4031 | 32.7 | 25.9 |
| sf_cold | 0.8006 | 1.2031 | 4460 | 37.8 | 30.3 |
| fs_hot | 0.8011 | 1.2026 | 4500 | 36.9 | 29.5 |

- **The smaller header moved the blown screen's trip ratio at ff_hot from 1.203 to 1.224** (limit
  1.236). At ff_hot the normal trip fell from 4095 to 4031 ohm and the intact screen's from 3277
  to 3219, while the blown screen's stayed (4927, 4932): the margin slice with the cells as they
  were gave 4095, 3277 and 4927 ohm, and a scratch run of the final cells with the 1 mm header and
  2.4 pF gave 4086, 3267 and 4921 ohm. So the header's larger droop shifts the two modes whose
  leg select switch is on, and not the one with both off; why is not traced. The normal trips at
  tt (4466, was 4499) are what the margin_read row's fuse values are set from.
- IREF slice (1.5 to 1.9 minutes a corner, ff_hot 1.6): no sample wrong at any corner;
  threshold 0.335 (fs_hot), 0.513 (ff_hot), 0.538 (tt), 0.552 (ss_cold), 0.582 (sf_cold) of
  15 uA. ff_hot no longer needs 10 minutes: with the shared lines its operating points converge
  after one short gmin stepping, as at tt, so no nodeset was added.
- Model (`signoff sim signoff/edesense.toml model --corner C`, about 6 minutes a corner):
  model_match 0.92% (tt), 0.85% (ss_cold), 4.89% (ff_hot), 0.58% (sf_cold), 0.92% (fs_hot);
  least margin 7.2 sigma (ff_hot), no wrong read in 10^6 draws at any corner. The modes' trips lie
  1.1 to 3.4% from the margin slice's (3.35% normal, ff_hot) and the least differentials 0.5 to
  5.2% (5.16% intact screen, ff_hot), against 1.1 to 2.0% and 0.2 to 2.6% in the CI run of
  68e344f. At ff_hot the model (one column on its own header) gives
  47.0 mV against the slice's 44.8 mV: the slice's intact side lost 1.3 mV to the header's droop
  with eight comparators firing, which the one-column front end does not see.
- Faults, each on a patched copy at tt (the patches still apply to the new files): column_slip
  gave sense_margin 20.4 mV (fails 30), sel_swap margin_trip_low 1.2495 (fails 0.776 to 0.824),
  iref_stuck iref_flag 10 samples wrong (fails 0).
- Mismatch, once at the end (`signoff sim -j 1 signoff/edesense.toml sense --corner tt --samples
  10`, 7.2 minutes with the nominal run): least differential 46.3 (sample 2) to 50.5 mV over the
  ten fixed-seed samples (48.7 to 51.1 in the CI run of 68e344f); read current 14.28 to 15.83 uA
  across them, as before moving with each sample's master.

### Settle count 3 on the merged design
With the shared clamp and cascode lines, the smaller header and the pipelined sequencer merged,
the settle count is set to 3 (`rtl/edesense_seq.sv`, SETTLE; the slices' `settle_count`):
- The counter's layout works at 3 (sync flop over one gated count flop; the clamps open on E+2,
  KICK falls on E+3). The logic bench (`sh tb/run.sh`) now runs at 3, 4 and 5: failures = 0 at
  each.
- The bench's model of the gated domain had VDDG settling 40 ns after HDR_N and VBP 65 ns after
  that, figures older than the bias's fast start; at 3 it reported row 0's current on before the
  bias settled. It now takes the sense slice's figures with margin: VDDG within 12 ns (4 to 10 ns
  measured), VBP within 50 ns after that (24.7 to 43.6 ns from EN measured at 15 uA, 36.2 and
  42.6 ns at ss_cold and fs_hot at 0.8 x).
- Sense slice at the five corners with settle_count 3 and the merged cells (`signoff sim -j 3
  signoff/edesense.toml sense --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 0`, about 1
  minute a corner): least differential 44.78 mV (ff_hot) to 51.79 mV (sf_cold), read current
  14.895 to 15.211 uA (fs_hot the highest), VDDG droop 23.9 to 36.8 mV, VBP settled 24.7 to
  43.6 ns after EN. At 0.8 x IREF (`--at iref_scale=0.8`): ss_cold 36.27 mV, 11.906 to 11.940 uA,
  VBP settled 32.4 ns; fs_hot 40.54 mV, 11.947 to 12.082 uA, 41.8 ns.

### The whole macro on the shorter read
Runs of the read deck on the merged design (`signoff sim -j N signoff/edesense.toml read --corner
C`, steps of at most 0.3 ns, 0.2 ns in margin_read's run, 0.5 ns in iref_absent's), settle count
3, the machine loaded to about 9 runs:

| corner | words | wake_us | energy_pj | read / comparators / gated and bias / logic, pJ | vddg_off_ns | minutes |
|---|---|---|---|---|---|---|
| tt | right, IREF_OK = 1 | 0.2665 | 62.03 | 22.86 / 6.56 / 11.43 / 21.18 | 22.7 | 21 |
| ff_hot | right, IREF_OK = 1 | 0.2660 | 78.44 | 25.29 / 8.27 / 13.77 / 31.11 | 18.4 | 21 |
| ss_cold | right, IREF_OK = 1 | 0.2876 | 51.13 | 20.37 / 5.40 / 9.13 / 16.22 | 33.7 | 27 |

- The rows' runs at tt: margin_read 0 bits wrong (fuses of 4.02 and 4.93 kohm, about 17
  minutes), iref_absent 0 failures (READY with IREF_OK = 0, the word kept; about 18 minutes).
- The logic line at tt: the sequencer with its shell 19.4 pJ, the shadow register 0.55 pJ, the
  drivers 1.47 pJ. In the read before (CI of b0c986e, profiled by hand at tt) the sequencer took
  24.4 pJ, of which 4.8 pJ in the first 30 ns after PD fell (its supply's 2 pF MIM and the core
  charged from 0 V) and about 0.85 pJ a cycle with EN high.
- **ff_hot's power-down windows.** With a 1.2 us tail (PD at 1.3 us, end at 2.5 us) the windows
  gave 17.23 and 16.21 nA, 6.3% apart (logic 5.83 and 4.99 nA, the shadow register 6.30 and
  6.13, the header 5.09 and 5.09): no ipd figure, which would leave powerdown_current unmeasured.
  The deck's tail is now 1.6 us (end at 2.9 us). The header's share fell from 12.6 nA (1 mm) to
  5.1 nA (400 um).
- **Settle count 3 failed the IREF check.** `signoff sim -j 3 signoff/edesense.toml iref --corner
  tt,ss_cold,ff_hot,sf_cold,fs_hot` at settle_count 3: at fs_hot the copy with IREF at 0.25 x
  read 'present' at its first sample, one cycle after the kick stopped (iref_flag 1); the
  threshold there is 0.335, and 60 ns of kick had not brought the kick loop to rest, so the copy's
  current was still above it 20 ns after the kick stopped. The rows' samples then read 'absent',
  so IREF_OK was 0, but the rows would have been written. With settle_count 4 (`--at
  settle_count=4`, all five corners) every sample is right. The settle count is 4: VBP's settling
  alone would allow 3, the IREF check asks 4.
- **wake at ss_cold a cycle later.** At ss_cold (and fs_hot in the CI run of b0c986e) the core's
  reset released after the bench's first clock edge, 25 ns after PD fell: the shell's delay chain
  alone released it 23.6 ns after PD fell at ss_cold (a scratch run of the chain), where the
  sequencer's supply vddl reaches 90% in 8.9 ns (its header and MIM with 1 pF of core). Each stage
  of the chain is now slow only in the direction that PD's rise takes through it (`logic_late_fall`,
  `logic_late_rise` in `logic/always_on.spice`): 10.8 ns on the release, 20.5 ns (was 19.4) from
  PD's rise to pd_late_n.

## Clock tree of the sequencer core and VDDL's MIM (issue 15)

The routed core's gated clock edges pulled VDDL down 191 mV at tt with the stock flow's tree (27
sg13g2_buf_4 in this work's run of it: 19 in the tree, 4 delay buffers and 4 dummy loads; and 5
inv_1 dummy loads; for 39 clocked cells). The flow now builds its tree of
sg13g2_buf_1 (`flow/config.mk`, each setting with its reason), and VDDL's MIM is sized from the
edge charge that remains (`logic/always_on.spice`).

- **What moves the tree.** The kit's Liberty sets `default_max_fanout 8`; the tree's H-tree stops
  splitting once a region holds 8 sinks or fewer and the tool clamps its sink clusters to 8 (its
  log: "clustered in groups of up to 8" with CTS_CLUSTER_SIZE = 40). A `set_max_fanout 40` in a
  scratch copy of the SDC left the tree as it was (an SDC limit can only lower the Liberty's), so
  it was not kept. CTS_CLUSTER_SIZE = 8, CTS_CLUSTER_DIAMETER = 80 and CTS_BUF_DISTANCE = 100 say
  what the block is (one cluster bounded by count, no repeaters in a core about 85 um across) and
  change nothing on it: the same 19 tree buffers (2, 3, 3 and 9 on the four clock nets clk,
  clk_regs, gclk and gclk_regs), 9 dummy loads and a few delay buffers stand in every run. Only
  the buffer list moves the charge: the stock flow characterised buf_4 and buf_8; a buf_1 drives
  a leaf of at most 8 clock pins and about 40 um of wire (in the finish report's worst paths the
  tree's slews are at most 0.17 ns at the slow corner, on the buffer with 8 loads).
- **Flow runs** (`sh flow/run.sh`, 2.2 minutes of one thread each; `build/flow` removed first,
  since the stock flow keeps its results when only `flow/config.mk` changes):

| tree | clock cells | route_violations | setup_slack_ns | hold_slack_ns |
|---|---|---|---|---|
| stock (HEAD, a copy of the worktree) | 27 sg13g2_buf_4, 5 inv_1 | 0 | 4.7577 | 0.1254 |
| CTS_BUF_LIST = sg13g2_buf_2 (trial) | 24 sg13g2_buf_2, 9 inv_1 | 0 | 4.6869 | 0.1247 |
| sg13g2_buf_1 (kept) | 26 sg13g2_buf_1 (19 tree, 7 delay), 9 inv_1 | 0 | 4.6194 | 0.1222 |
| buf_1 and `set_max_fanout 40` (trial) | the same tree | 0 | 4.6194 | 0.1222 |

  `density_rules_open = 15` in each, as before. The kept run's SPEF gives the clock nets 101 fF
  of wire (92 fF with the stock tree).
- **Edge charge.** The core's supply current is not in the go_reset deck, so for this one figure
  the deck as signoff composed it (`signoff sim -j 1 benches/long.toml go_reset --corner C --at
  t_end=330n --at wave=1`) was copied with a 0 V source between VDDL and the core's supply pin and
  that current written beside VDDL, then run with ngspice alone (one thread, 4.7 to 5.6 minutes a
  run); the charge of an edge is the current's integral from 1 ns before the edge to 9 ns after
  it, and the droop the most that VDDL falls below VDD in the 9 ns after it. The run ends at
  330 ns, before row 0: these are the settle count's edges and the first IOK sample's, where the
  gated clock runs and little data moves. Rising / falling gated edges, 2 pF:

| tree, corner | droop (mV) | charge (pC) |
|---|---|---|
| stock buf_4, tt | 189 to 191 / 176 | 0.95 to 1.00 / 0.78 to 0.80 |
| buf_2, tt | 160 to 162 / 143 to 144 | 0.79 to 0.84 / 0.62 to 0.63 |
| buf_1, tt | 146 / 122 to 123 | 0.74 to 0.79 / 0.57 to 0.58 |
| buf_1, ff_hot | 179 / 151 to 152 | 0.87 to 0.93 / 0.67 to 0.68 |

  The stock tree's 191 mV at tt is the figure the logic worker's runs gave. The buf_1 tree takes
  0.21 pC off a rising edge and 0.18 pC off a falling one at tt, about 5 pJ over the read's
  eleven gated cycles; the rest, about 0.76 pC a rising edge, is the 39 clocked cells'
  own clock pins and inverters and the logic behind them, which the tree's settings leave as
  they are.
- **MIM.** Seen from one edge, VDDL behaves as the MIM plus 3.0 to 3.2 pF (the core's own
  capacitance and what the header brings within the edge): 0.97 pC / 191 mV = 5.1 pF with 2 pF,
  0.97 pC / 90 mV = 10.8 pF with the earlier 7.8 pF trial, 0.76 pC / 146 mV = 5.2 pF with the
  buf_1 tree. About 100 mV at tt asks for 0.76 pC / 0.1 V - 3.2 pF = 4.4 pF: 54 um square
  (2916 um2 at 1.5 fF/um2), 6.3 pJ a read where 2 pF took 2.9 (VDDL is charged from 0 V at each
  release; the read bench, which holds the shell, counts it).
- **Runs with the kept tree and 54 um** (`signoff sim -j 1 benches/long.toml go_reset --corner C
  --at tamp=T`, PD falling at 200 ns, to 600 ns, one thread, two at a time; tt and ff_hot with
  `--at wave=1`; the settle count is 3 now, so READY comes about 40 ns sooner than in the runs of
  "B1 on the routed sequencer's transistors"):

| corner (tamp) | bit errors | d_setup_ns | d_hold_ns | LD width ns | GO pulses, width ns | READY after PD ns | vddl_droop_mv | minutes |
|---|---|---|---|---|---|---|---|---|
| tt (2.55 ns) | 0 | 5.20 | 2.65 | 9.48 | 4, 10.00 | 266.7 | 111.0 | 15.6 |
| ff_hot (1.96 ns) | 0 | 6.45 | 1.94 | 9.69 | 4, 9.98 | 266.2 | 138.6 | 14.6 |
| sf_cold (1.96 ns) | 0 | 5.31 | 2.22 | 9.30 | 4, 9.95 | 267.2 | 93.1 | 15.8 |
| ss_cold (3.68 ns) | 0 | 2.25 | 4.05 | 8.71 | 4, 10.13 | 287.9 | 93.5 | 16.2 |

  `vddl_droop_mv` is the most from EN to READY; at every corner it fell on the edge that raises
  READY, where the core's outputs move too. The tt and ff_hot waves, read as above (the most in
  the 9 ns after each edge), give 96 to 102 mV on the other rising gated edges at tt and 82 to
  87 mV on the falling ones; 120 to 128 mV and 103 to 110 mV at ff_hot. With 2 pF and the stock
  tree the logic worker's runs gave 191, 230, 167 and 163 mV (settle count 5). B1's margins moved
  by at most 0.16 ns from those runs (5.23 / 2.71, 6.50 / 1.95, 5.42 / 2.28, 2.30 / 4.21 ns; the
  settle count changed too), and every word was right. With 4.4 pF VDDL takes longer to come up
  after PD falls: 90% of VDD 8.2 ns after PD at tt and 5.1 ns at ff_hot (5.0 and 3.4 ns with
  2 pF, from the 330 ns runs). The core's reset is released by pd_late_n (27 ns after PD at
  ss_cold, mode changes on transistors); its instant at tt and ff_hot was not read in these runs.
  READY came 266 to 267 ns after PD at tt, ff_hot and sf_cold and a cycle later at ss_cold, as in
  the earlier runs.
- **Not done here.** The charge of an edge at ff_hot with the stock tree, the mode-change benches
  and the whole-macro read with the larger MIM (the read bench counts VDDL's charge, 3.4 pJ more a
  read at tt; it runs the synthesised core without the routed tree, so the tree's own charge is
  still not in its energy).

### The shorter read's rows: attempts
- **read_energy_budget (50 pJ at tt).** (1) Pipelined rows, settle count 3, one clamp-level
  generator and one cascode follower for all columns, a 400 um header and one 1.2 pF VDDG decap:
  62.0 pJ at tt on the whole macro (90.1 in the CI run of b0c986e). (2) Settle count 4, which the
  IREF check needs at fs_hot: 63.7 pJ in the CI run of commit ac3737a (below). (3) The sequencer's clock tree from
  sg13g2_buf_1 (0.21 pC less a rising gated edge on the routed core at tt), with VDDL's MIM kept
  at 2 pF from the measured edge charge: the read bench runs the synthesised core, so its figure
  does not move with the tree (pending row read_energy_routed_clock). Not met: the row stands in
  `signoff/pending`. What is left over is the logic line, 21.2 pJ against the specification's
  10: the sequencer and its shell take 19.4 pJ, 4.8 pJ of it charging its supply's MIM and core
  from 0 V at each wake and about 0.85 pJ a clocked cycle, most of it the 37 clocked cells'
  own clock pins; fewer clocked cells (the wait counter, the strobe latches) is the lever left.
- **wake_fast (0.30 us at every corner).** (1) Settle count 3: 0.2665 (tt), 0.2660 (ff_hot),
  0.2876 us (ss_cold), but the IREF check failed at fs_hot (above). (2) Settle count 4: a cycle
  more, 0.2876 us at ss_cold by hand with the release below. (3) The shell's release: the core
  caught the bench's first clock edge at tt and ff_hot but not at ss_cold and fs_hot, a cycle
  more there (0.467 against 0.446 us in the CI run of b0c986e); with the power-down delay's
  stages slow only in PD's rising direction the release follows vddl's rise: 0.286 to 0.288 us
  over the five corners in the CI run of commit ac3737a, met.

### Mode changes on the shorter read
`OUT=... JOBS=4 CORNERS="ff_hot ss_cold" sh benches/run_modes.sh hold settle row0 row1 row2 row3
done pulse3 pulse40 tail row0_high pulse3_row0 runt runt_half row0_long`, settle count 4, the
release chain as above, steps of at most 0.3 ns in `modes.sp` (below), four runs side by side
with the by-hand reads beside them (about 8 to 10 runs on 8 cores), 5 to 16 minutes a run. The
batch was stopped to leave the machine to CI after 17 runs; the cases not run are listed below.

| case (PD at ff_hot / ss_cold) | ff_hot | ss_cold |
|---|---|---|
| hold search | hold need -5594 ps (D may fall 5.6 ns before LD) | -6414 ps |
| settle (300 ns) | word kept; wake-up read right, IREF_OK = 1, READY 286.3 ns after PD fell | kept; right, 287.9 ns |
| row 0, LD0 high (393 / 413 ns) | kept; right, 293.3 ns | kept; right, 294.9 ns |
| row 1, LD1 high | kept; right, 293.3 ns | kept; right, 294.9 ns |
| row 2, LD2 high | kept; right, 293.3 ns | kept; right, 294.9 ns |
| row 3, LD3 high | kept; right, 293.3 ns | kept; right, 294.9 ns |
| read done, READY high | kept; right, 288.3 ns | kept; right, 289.9 ns |
| 3 ns pulse after a read, clock running | READY fell; new read right, 265.3 ns after the pulse | READY stayed high, no new read, word kept |
| 40 ns pulse after a read, clock running | kept; right, 288.3 ns | not run |

"Kept" means no bit of the held word changed in power-down; "right" that the wake-up read gave
the complement with 0 of 32 bits wrong. In every run that reached power-down READY stayed below
0.1 mV (10.9 mV at most in the cases after a read, as PD's edge passed), the strobes below 3.3 mV
(ss_cold) and D below 0.014 mV. pd_late_n fell 8.6 ns (ff_hot) and 26.0 ns (ss_cold) after PD rose.
- **A 3 ns PD pulse at ss_cold is filtered.** `active` now falls 3.42 ns after PD at ss_cold
  (3.0 ns in the runs before the margin read and IREF check; it now also holds the MR gates, KICK
  and the selects, 17 gates in all), longer than the pulse, so the core was never reset: READY
  stayed high and the word as it was. The datasheet now asks for PD pulses of 10 ns or more to
  request a read, and says that shorter ones may not.
- **modes.sp's step.** With steps of up to 2 ns every case at ss_cold stopped 6 ns after PD fell
  ('timestep too small', node vdd), where the pipelined sequencer's flip-flops and latches power
  up; with at most 0.3 ns and a truncation tolerance of 4 (as the read deck) they run.
- **Second batch** (`OUT=... JOBS=6 CORNERS="ff_hot ss_cold tt" sh benches/run_modes.sh tail
  row0_high pulse3_row0 runt runt_half b4_10 b4_30 b4_50 b4_70`, six side by side, after CI):
  - tail (READY not yet high): word kept, wake-up read right with IREF_OK = 1 at both corners
    (291.3 and 292.9 ns).
  - row 0, clock high, 2 to 5 ns after LD0 rose: ff_hot kept; at ss_cold row 0's 4 ones completed
    their write after PD rose, as before the shorter read (the latch mid-write); wake-up reads
    right at both.
  - 3 ns pulse in row 0: ff_hot, a new read, right (270.3 ns after). ss_cold: the pulse was
    filtered as above, the read in progress went on and READY came 71.9 ns after the pulse, with
    16 bits of the bench's expected complement wrong: the bench swaps the fuses in mid-pulse and
    expects a new read, so the word holds rows read before and after the swap. On a chip, whose
    fuses do not move, the read would simply finish; the datasheet's 10 ns minimum covers it.
  - RST_N runts of 0.1 to 3.8 ns, full and half swing: no runt cleared the word (16 ones kept at
    every width); READY fell from 0.5 ns (ff_hot) and 1.7 ns (ss_cold, 3.8 ns at half swing) on,
    as before.
  - B4, IREF starting 9, 29, 49 and 69 ns after KICK fell at tt (KICK fell 125.9 ns after PD):
    all four first reads right (0xA5 0x3C 0xC9 0x00) with IREF_OK = 1. At ss_cold KICK now
    falls 126.8 ns after PD, no longer a cycle later, so the cases' times put IREF 28 and 48 ns
    after it: both right with IREF_OK = 1; the 68 and 88 ns runs had not finished when these
    notes were written. Each run ends after the first word, so signoff sim exits 1 for the second
    read's rows, as before.
- **Not run on the shorter read:** pulse40 at ss_cold; row0_long; the whole-macro cases
  (read_settle, read_row1, read_pulse3, read_row0, screen_pd, screen_rst), r1 and discharge. They
  stay open.

### CI run of commit ac3737a
`.ci/run` on a clean clone of ac3737a beside the shared folder (`env -i PATH HOME=$(mktemp -d)
PDK_ROOT=/opt/pdk FLOW_HOME=/opt/orfs/flow bash .ci/run`), the machine otherwise idle: exit 0
in 63.2 minutes (3790 s), 275 CPU-minutes (321 for b0c986e). SIGNOFF OPEN edesense: spec 26 of
27 items in 2444 s, read_energy_budget missed and pending; faults 5 of 5 in 1208 s; the lock
compared. SIGNOFF PASS sense_core. 262 tests.
- **Figures.** Every word right at every corner; wake 0.286 (tt, ff_hot) to 0.288 us (ss_cold),
  so wake_fast is met at every corner; energy at tt 63.7 pJ (read currents 22.9, comparators
  6.6, gated domain and bias 12.0, logic 22.2), 81.0 pJ at ff_hot; power-down current at ff_hot
  15.7 nA with its windows 3.4% apart; VDDG to 10 mV 18.4 (ff_hot) to 33.7 ns (ss_cold) after the
  header's turn-off; margin_read 0 bits wrong, iref_absent 0 failures; sense_margin 44.8 mV
  (ff_hot); model_match 4.86% (ff_hot).
- **The read_energy_budget item** also carried an error: its `out_of_reach` list held the
  attempts as text, where signoff takes the names of record files. The key is gone since (the
  attempts stay in these notes); the row stands in `signoff/pending` as before. That change came
  after ac3737a and was not run in CI.
- **Time.** 63.2 minutes against the 45 asked. The five default reads started at once and took
  about 20 minutes each (27 and 28 before). The two rows' runs (margin_read, iref_absent) started
  only 16 and 19 minutes after the reads, after the limits file's rows had queued the offset
  samples, the model and the other slices, and took about 20 minutes: the rows ended 41 minutes
  in. The faults then
  took 20 minutes: signoff runs sel_swap's margin bench at its five corners one after another
  (about 4 minutes a corner) and iref_stuck's iref bench the same way. The means left: the margin
  bench's 0.8 x IREF transients (printed only) in a bench of their own, so that the fault's row
  runs half the transients; cheaper screen-mode and IREF-absent runs on the whole macro.

## Shadow register: the storage node and the output pin
- **A 0 written over a 1 did not take with slow nMOS at 85 C.** The storage node of `shadow_bit`
  was named `q`, and SPICE, blind to case, joined it to the output pin `Q`. The output driver
  (hv pMOS 1.2/0.4 and nMOS 0.6/0.45, gated by the complement) so drove the storage node itself:
  a write of 0 had to pull it down through two 1.2/0.45 hv nMOS in series against that pMOS as
  well as the 0.3/1 keeper, while a write of 1 met only the keeper on the other side. With slow
  hot nMOS at 1.08 V the stack lost. No bench showed it: the hold bench writes only ones over a
  cleared row, the read bench writes the complement over a held word only at the five corners,
  where the hv nMOS are cold or fast, and margin_read and iref_absent run at tt alone.
- **The rows that show it** (shadow_write, shadow_write_hot, screen_after_normal_hot,
  iref_absent_hot; `benches/shadow.sp` and the read deck), run on the cell as it was (signoff
  sim, one thread a run):
  - `shadow` at ss 1.08 V 85 C, sf 1.08 V 85 C and sf 1.32 V 85 C: 66 of 132 written bits wrong,
    every one a 0 that should have replaced a 1 (64 of the word, 2 of the IREF_OK latch); 0 at
    ss 1.32 V 85 C and at the five corners.
  - The whole macro at ss, 1.08 V, 85 C: the blown-screen read after a normal read gave 0xA5
    0x3C 0xC9 0x00 again, the six blown fuses of 5.17 kohm in the odd columns left at 1
    (margin_errors = 6, 21 minutes of one thread); after a good read, the read with IREF absent
    raised READY and kept the word, but IREF_OK stayed at 1 (iref_absent_failures = 1).
  - The fuse of 5.17 kohm: the margin bench at ss_cold with temp = 85 gives trips of 4930 ohm
    (normal) and 5909 ohm (blown screen), since the rppd legs are 10% long at wcs; the read deck
    expects each bit against the nominal 4.5 and 5.4 kohm legs, so the fuse lies between 4930 and
    5400 ohm.
- **Fix.** The storage nodes are `bit` and `bit_b`, and the output driver is an inverter from
  `bit_b` to Q, so the pin and its load stay off the latch. Every device and size is as before.
  The fault `shadow_store_on_pin` plants the old name again; on a copy, `shadow` at sf_cold with
  temp = 85 gave 66 bits wrong at 1.08 and at 1.32 V.
- **Runs on the mended cell** (by hand, outside CI, six to ten runs sharing the machine):
  - `shadow`: 0 bits wrong at the five corners and at ss, sf, ff and fs at 85 C with 1.08 and
    1.32 V. With shorter strobes every bit was written with LD 3.9 ns wide at the pin at ss 1.08 V
    85 C (2.4 ns failed) and 3.2 ns at sf 1.08 V 85 C (1.6 ns failed), against the 9 ns of the
    read; there the writes of 1 over 0 fail first.
  - The whole macro at ss, 1.08 V, 85 C: the blown-screen read gave 0x05 0x14 0x41 0x00, the
    odd columns' 5.17 kohm fuses read 0 and every other bit as before (margin_errors = 0, 18
    minutes of one thread); after a good read (IREF_OK = 1), the read with IREF absent raised
    READY, kept the word and stored IREF_OK = 0 (iref_absent_failures = 0, 23 minutes of one
    thread).
  - Hold (`make modes` case hold): D may now fall 1.88 ns (ff_hot) and 4.19 ns (ss_cold) before
    LD falls and a written one still holds, against 5.59 and 6.41 ns before. A 0 now overwrites a
    1 within the strobe, as it must in a latch that is open while LD is high. D stays at least
    1.94 ns after LD falls on the routed sequencer (design review B1), so the order keeps 3.8 ns
    or more.
  - Runts on RST_N (`make modes` cases runt and runt_half at ff_hot and ss_cold, and runt at
    ss_cold with temp = 85): after a read with 16 ones, runts of 0.1 to 3.8 ns, each 1.5 times the
    one before. At ff_hot the core's reset acted from 0.51 ns (0.76 ns at half swing) and the word
    was cleared at 3.84 ns, not at 2.56 ns; at ss_cold the core's reset acted from 1.71 ns (3.84
    ns at half swing), at ss 85 C from 1.14 ns, and no runt up to 3.84 ns cleared a bit. No runt
    cleared a bit while READY stayed high, so the order that the review of the power-gated core
    wanted still holds with the faster clear. A scratch bisection outside the project (the shadow
    deck with one runt after the first word) needed 2.73 ns at ff_hot and 4.79 ns at tt to clear a bit,
    against 5.09 ns and more than 6 ns on the old cell; at ss_cold 6 ns cleared nothing on
    either.
  - Leakage (`signoff sim -j 1 signoff/edesense.toml leak --corner ff_hot --at
    temp=-40,0,27,85`): at 85 C a bit draws 0.039 nA holding 0 and 0.052 nA holding 1, the same
    as the old cell's to 0.01% at 85 C; the datasheet's plot is drawn from this run.
- **CI run of commit ca1b684.** `.ci/run` on a clean clone beside the shared folder (`env -i
  PATH HOME=$(mktemp -d) PDK_ROOT=/opt/pdk FLOW_HOME=/opt/orfs/flow bash .ci/run`), the machine
  otherwise idle: exit 0 in 84.2 minutes, 397 CPU-minutes (63.2 and 275 for ac3737a). SIGNOFF
  OPEN edesense: spec 30 of 31 items in 2932 s, read_energy_budget missed and pending as before;
  faults 6 of 6 in 1909 s; SIGNOFF PASS sense_core; 269 tests.
  - The four rows met: shadow_write 0 bits at the five corners, shadow_write_hot 0 at ss and sf,
    85 C, 1.08 and 1.32 V (the `shadow` runs took 1.1 to 3.5 minutes), screen_after_normal_hot 0
    bits (19.0 minutes), iref_absent_hot 0 failures (24.9 minutes). The fault
    shadow_store_on_pin failed shadow_write_hot.
  - Energy at tt 63.70 pJ, of which the shadow register 0.39 pJ and the sequencer with its shell
    20.4 pJ; power-down current at ff_hot 15.66 nA, the shadow register 6.04 nA of it. Every row
    of the specification gave the figure of ac3737a's run to the digits that the README gives.
  - Time: the two new whole-macro runs, the nine shadow runs and the new fault's four runs take
    about 65 CPU-minutes. The other reads took 24 to 26 minutes each with them sharing the
    machine, against about 20 in ac3737a's run; we read that as load, not measured apart. The
    read bench's limit is 45 minutes. The CPU time is now past what a 2-core machine finishes
    in an hour.
