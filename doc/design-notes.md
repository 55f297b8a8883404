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
  READY low within about 2 ns; D is held by a signal about 11 ns late, so it always falls after LD
  (design review R2). The sequencer leaks 1.65 nA at ff_hot (`leak`).
- **A delay chain with an even number of inversions.** The core's reset followed PD the wrong way
  and EN dropped in the middle of a read. The chain has three inversions.
- **Short PD pulses set no read request.** The reset was asserted and released on the slow path, so
  a pulse shorter than the delay never reset the core. The reset now asserts on the fast path and
  releases on the slow one.
- **17 flip-flops with GO on a falling-edge flop.** GO is a latch open while the gated clock is low
  and cleared when RD falls; the first synchroniser flop becomes the top bit of the settle counter
  once EN is up. The sequencer has 15 flip-flops with the settle count of 7 cycles.

## Whole-macro read bench

- **ngspice stops the whole-macro read with 'timestep too small' at every corner but tt.** The
  step falls to 1e-21 s from a converged point, at the release of PD (ss_cold, sf_cold) or at the
  first GO (ff_hot, fs_hot), and the node named is always the macro's VDD. A step that small means
  that Newton iteration fails where capacitors pin every node, so the cause is a model evaluation,
  not the integration. An operating point taken with PD = 0 at ss_cold came out NaN at every node;
  it converged once the cores, the columns or the sequencer were removed, and also once the eight
  isolation clamps (thin-oxide and2 gates driven by QR from the gated domain) were made of hv
  devices. The working hypothesis is that Newton steps across thin-oxide gates that tie the gated
  VDDG island to the always-on logic overflow the gate-current exponentials. What was tried in
  scratch runs without success at the failing corners: gear and trapezoidal integration, reltol
  1e-3 to 5e-3, abstol 1e-11 to 1e-9, vntol 1e-5, itl4 of 200, gmin of 1e-10, rshunt of 1e10 to
  1e12, KLU and Sparse, 1 nF of supply decoupling, an ideal supply, a sequencer that stays powered,
  hv isolation clamps, and plain capacitors in place of the MIM models. The tt run passes with
  trapezoidal integration, abstol of 100 pA, KLU, a step ceiling of 2 ns and 0.1 ohm of supply
  grid; gear or 1 pA stopped it at the first GO. This stays open.
- **A `>` in a `.control` let line is a redirection.** `let b = q > vhalf` wrote a file named
  vhalf and left b equal to q, so every bit read as wrong. The comparisons use `gt`.
- **The fuse swap.** The bench changes all 32 fuses to the complement while PD = 1 by stopping the
  transient, altering each fuse resistor and resuming, so one run reads both words with a
  power-down between them.
- **The sense slice starts from an operating point that only the transient fallback finds.**
  signoff notes it: the gated domain floats behind the open header at time zero. The figures are
  taken well after release, and the slice is driven from EN = 0 as the design review asks.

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
