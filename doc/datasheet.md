# Edesense datasheet

Edesense is a 32-bit eFuse read macro for IHP SG13G2, on one supply of 1.08 to 1.32 V from -40 to
85 C. When PD falls it switches on a gated sense domain, reads its 4 x 8 fuse array one row at a
time, loads the word into an always-on shadow register, raises READY and switches the sense domain
off again. The word stays on Q0 to Q31 through power-down. An intact fuse is 1 kohm or less and
reads 0, a blown fuse is 8 kohm or more and reads 1. MR0 and MR1 select a normal read or a margin
read against a threshold 20% below or above the normal one, and IREF_OK says whether the reference
current flowed through the read (section Modes and the IREF check).

| block | function |
|---|---|
| header | 400 um thick-oxide pMOS between VDD and the gated supply VDDG, sized from the read's current (VDDG droops 24 to 37 mV as the comparators fire), with 1.2 pF of MIM decoupling on VDDG |
| bias | diode master mirrored to the 16 column sources from the 15 uA IREF, with a fast start whose kick has its own enable (KICK), a flag IOK that IREF flows, parked while EN is low; it also gives the eight columns one shared cascode gate (VCAS) and one shared clamp level (VCLAMP) |
| row driver | word lines, read enable (RDN), comparator start (GO) and the reference legs' selects (SEL_LO, SEL_HI) in the gated domain |
| fuse array | 4 x 8 cells, each a fuse over an nMOS select transistor |
| column front end (8) | two cascoded 15 uA sources, one into the bit line and one into a reference leg of six 0.9 kohm rppd segments over a replica select transistor (4.5 kohm in normal mode: two nMOS switches short one or two top segments), and a clamp on each side, on the shared VCAS and VCLAMP lines |
| sense core (8, drawn) | pMOS-input preamplifier with cross-coupled nMOS loads, pMOS latch fired by a local replica delay, output hold latch |
| sequencer | synthesised SystemVerilog on the kit's standard cells (100 cells, 26 flip-flops, 11 latches; rows one a clock cycle), on a supply switched off in power-down, inside an always-on shell of thick-oxide gates that holds every output |
| shadow register | 32 thick-oxide latches on VDD, written row by row through isolation clamps, cleared by RST_N |

A read drives 15 uA into each bit line and each reference leg for four clock cycles, one a row. The intact band
gives about 20 mV on the bit line against 72 mV on the reference, the blown band about 125 mV, so
the comparator sees about 52 mV on either side at tt. Each comparator fires its own latch from a
replica delay, about 2.5 ns after GO at tt, rather than on a clock edge.

## Pins

| pin | direction | description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V, always on |
| VSS | supply | ground |
| IREF | analog | 15 uA sink from the chip's reference. The macro draws it only while EN is high, and leaves the pin open otherwise |
| CLK | input | 50 MHz (20 ns period), duty 45 to 55% |
| RST_N | input | asynchronous reset, active low: word cleared, READY = 0, a read requested |
| PD | input | 1 = power-down. Its rising edge aborts a read and clears READY, its falling edge starts a read of every fuse |
| READY | output | 1 once a read has completed, 0 within a few ns of PD rising and until the next read completes |
| MR0, MR1 | input | read mode, thick-oxide gates: 00 and 11 normal, 01 intact screen, 10 blown screen; taken with the synchronised release and held for the read |
| IREF_OK | output | valid with READY: 1 when IREF flowed at every sample of the read; held through power-down, cleared by RST_N |
| Q0 .. Q31 | output | Q[8r + c] = 1 for a blown fuse in row r, column c. Held through power-down |

The inputs are CMOS levels on VDD. In the benches PD, RST_N, MR0 and MR1 come from an sg13g2_buf_2 and CLK
from an sg13g2_buf_4, and every output drives one sg13g2_inv_1. PD drives the gate of the sequencer's
60 um supply switch directly.

## Operation

PD = 1 acts at once. It forces every strobe toward the sense domain low, switches the header off,
clears READY and removes the supply of the sequencer's standard-cell core. Only the release is
synchronised. The shell holds the core in reset for about 11 ns after PD falls, while the core's
supply comes up, and the read then runs on the rising edges of CLK that follow.

| rising CLK edge after release | event |
|---|---|
| 1 | release synchronised |
| 2 (E) | EN = 1, HDR_N = 0: header on, bias starts; KICK = 1; SEL_LO and SEL_HI set from MR |
| 2 to 6 | settle count, 4 cycles, with the bias's fast-start kick on (VBP settles to 0.5% within 44 ns of EN at every corner, 36 ns at ss_cold with IREF 20% low) |
| 5 | ISO_N = 1: isolation clamps open |
| 6 | KICK = 0: from here only IREF holds VBP |
| 7 | IOK taken by the first flip-flop, one full cycle after KICK falls |
| 8 | second flip-flop decides (IREF present): WL0 = 1 and RD = 1, row 0's read current on; GO = 1 on the falling edge, the eight comparators fire themselves; GO returns to 0 on the next rising edge |
| 9, 10, 11 | rows 1, 2 and 3, one a cycle, RD held; on each of these edges LD of the row before is 1 for the high phase (half a cycle), with D straight from the comparators, and IOK is sampled again |
| 12 | RD = 0, WL = 0; LD3 for the high phase; IOK sampled for row 3 |
| 13 | the IREF_OK latch loads the AND of every sample, for the high phase |
| 14 | READY = 1, EN = 0, HDR_N = 1, ISO_N = 0: sense domain off |

READY thus rises 13 clock periods after the first counted edge, 260 ns at 50 MHz. The read bench
starts CLK 25 ns after PD falls, so its READY comes about 0.29 us after PD (design notes, a
shorter read; the electrical table below gives the CI run's figure at each corner). The edge
numbers are those of the RTL, which the logic bench checks in every read and abort, with each LD
half a cycle and D still from before it rises to at least 1 ns after it falls (design review B1;
on the routed sequencer's transistors D was still 1.9 ns or more after LD fell at ff_hot, sf_cold,
tt and ss_cold). A read of unchanged fuses rewrites the same values, so Q does not move while it
runs. The word then stays held until the next read, which the next fall of PD starts, or the
release of RST_N with PD low.

## Conditions of use

**Supply and reset.** Hold RST_N low while VDD ramps and until it is within 1.08 to 1.32 V. The read
bench releases it 50 ns after a valid VDD, and the logic bench covers power-up with PD = 1, RST_N
low and CLK stopped. Without this reset the shadow register and the sequencer power up in no defined
state. A reset during a read clears the word and READY and starts a new read once RST_N rises.
Each reset must hold RST_N low for at least 50 ns, as the read bench does. The word's clear line
is slow: in transistor runs of runts on RST_N a low pulse of 3.8 ns cleared the word at ff_hot and
one of 2.6 ns did not, and no pulse up to 3.8 ns cleared it at ss_cold, while the sequencer's reset
acted on 0.5 ns (ff_hot) to 1.7 ns (ss_cold). A shorter reset can therefore restart the sequencer
and leave the old word in place with READY low until the next read rewrites it. No runt in those
runs cleared the word with READY high (design notes, shadow register: the storage node and the
output pin).

**IREF.** The reference must be a sink of 15 uA within +-20%, flowing at its value before PD falls
and held until READY rises. The read current follows IREF within 0.5%. It must keep its current
down to 0.35 V on the pin, since the pin fell to 0.357 V at 1.2 times IREF and to 0.377 V at ss_cold
in the sense slice. While EN is low the pin is open, so the reference must tolerate being left
without a load between reads. The IREF check's threshold and flags (rows iref_flag and
iref_threshold) hold for a reference of high output resistance, as in the benches (a current
source with 100 Mohm). With a transistor-mirror sink the first sample can read a weak IREF as
present at fast-pMOS hot corners, and the read then runs, with IREF_OK = 0 from the rows' samples.

| IREF in the sense slice | read current (uA) | least differential (mV) | result |
|---|---|---|---|
| 15 uA | 15.01 to 15.09 | 44.6 (ss_cold) | every decision right, limit 30 mV met |
| 0.8 x 15 uA | 11.97 to 12.04 | 36.9 (ss_cold) to 42.1 | every decision right, limit met |
| 1.2 x 15 uA | 18.02 to 18.13 | 54.7 (ss_cold) to 62.5 | every decision right, limit met |
| absent during the read (1 us late) | 3.0 to 19.5 | 7.1 (ss_cold), 14.5 (tt) | decisions right by chance, limit not met |

Without IREF the fast start of the bias relaxes and the sources run uncontrolled, so the word can
be wrong while READY still rises. These runs predate the IREF check, which now waits for IREF and,
if it never comes, keeps the word and flags the read with IREF_OK = 0 (section Modes and the IREF
check; on the whole macro in row iref_absent of the CI run of commit 68e344f, and with IREF 10 to
70 ns late by hand, design notes, margin read and IREF check on the whole macro). The slice runs are those of
the design review's rows R6 and R9, at all five corners for the 20% cases and at tt and ss_cold for
the late one (design notes, read current and corners).

**Clock.** CLK runs at 50 MHz with a duty cycle of 45 to 55%. GO rises on the falling edge, so the
high phase sets how long the blown bit lines settle (at least 9 ns) and the low phase how long the
comparators have to decide (at least 9 ns against 3.7 ns from GO to the latch firing at ss_cold).
The benches run CLK at 20 ns and 50% only. CLK may stop, low, whenever PD = 1 or READY = 1, and
PD may rise in either phase of it. CLK must run within two cycles after PD falls and must not stop
during a read, since the header, the bias and, inside a row, the 16 read sources stay on until it
resumes. Edges in the first 11 ns or so after PD falls are not counted.

**Power-down.** PD may rise at any time. A read in progress is aborted: the strobes fall within
about 2 ns, READY stays 0, and the rows written so far keep their new values. A PD pulse of 10 ns or
more requests a new read. Shorter pulses are not guaranteed to: in the RTL any pulse does (0.1 to
400 ns in the logic bench), but on transistors the shell's reset line `active` falls 1.7 ns
(ff_hot) to 3.4 ns (ss_cold) after PD rises, and a 3 ns pulse at ss_cold left the core running,
READY high and the word as it was, with no new read (design notes, a shorter read: mode changes). The power-down current is
given with CLK stopped.

## Modes and the IREF check

This section describes the margin read and the IREF check of the architecture's first step beyond
the specification: the leg select in `col_front` with its drivers in `gdrv`, KICK and IOK in
`bias`, and the sequencer's mode, kick and IREF check. Each figure names its run.

### Pins

| pin | direction | description |
|---|---|---|
| MR0, MR1 | input | read mode, CMOS levels on VDD into thick-oxide gates, so that a pin held high in power-down drives no unpowered thin-oxide gate. Sampled with the synchronised release and held for the whole read: MR moving during a read acts at the next read |
| IREF_OK | output | 1 when IREF was present at every sample of the last read; valid with READY; held in an always-on latch through power-down; cleared by RST_N |

### Read modes

| MR[1:0] | mode | reference leg | trip, nominal | an intact fuse reads 0 if | a blown fuse reads 1 if |
|---|---|---|---|---|---|
| 00 | normal | 4.5 kohm | 4.5 kohm | below the normal trip | above the normal trip |
| 01 | intact screen | 3.6 kohm | 0.80 x normal | below 0.8 x the normal trip | above 0.8 x the normal trip |
| 10 | blown screen | 5.4 kohm | 1.20 x normal | below 1.2 x the normal trip | above 1.2 x the normal trip |
| 11 | normal | 4.5 kohm | 4.5 kohm | as 00 | as 00 |

The reference leg is six 0.9 kohm poly segments over a replica of the select transistor; SEL_HI
shorts the top segment (normal), SEL_LO the top two (intact screen), neither for the blown screen.
The trip is the fuse value at which a column flips, its select transistor included.

**What each screen catches.** An intact fuse that reads 0 in the intact screen has 20% of margin
below the normal threshold: a read of 1 there flags an intact fuse whose resistance has grown (a
damaged or partly programmed link) that the normal read still calls intact. A blown fuse that reads
1 in the blown screen has 20% of margin above the normal threshold: a read of 0 there flags an
under-programmed fuse that the normal read still calls blown. A word that reads the same in both
screens as in the normal mode has every fuse at least 20% of the threshold away from it. The
screens judge fuses only: a screen read's margin against the comparator is smaller (below).

### Trip resistance per corner

Targets on the sense slice with IREF at 15 uA (architecture, margin read): intact screen 0.80 and
blown screen 1.20 times the normal mode's trip within 3%, and every band-edge fuse (1 kohm intact,
8 kohm blown) right in every mode with at least 26 mV in a screen mode (6 sigma of the extracted
comparator offset) and 30 mV in normal mode. The table is written from the margin bench's figures
of a full run by `benches/datasheet_table.py`; corners not yet run say so.

<!-- trip table generated by benches/datasheet_table.py from the CI run of commit ca1b684 (.ci/run on a clean clone beside the shared folder, empty HOME); edit the generator, not this table -->

Figures of the margin bench (sense slice, IREF 15 uA; last column 12 uA) from the CI run of commit ca1b684 (.ci/run on a clean clone beside the shared folder, empty HOME).

| corner | trip, normal (ohm) | trip, intact screen (ohm) | trip, blown screen (ohm) | intact / normal | blown / normal | least edge, normal (mV) | least edge, intact screen (mV) | least edge, blown screen (mV) | least screen edge at 0.8 x IREF (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4466 | 3574 | 5387 | 0.8004 | 1.206 | 51.38 | 38.04 | 37.41 | 29.86 |
| ss_cold | 4868 | 3900 | 5852 | 0.8012 | 1.202 | 45.21 | 43.02 | 30.36 | 24.11 |
| ff_hot | 4030 | 3219 | 4932 | 0.7986 | 1.224 | 44.83 | 32.67 | 43.92 | 25.9 |
| sf_cold | 4460 | 3570 | 5365 | 0.8006 | 1.203 | 51.75 | 38.55 | 37.84 | 30.24 |
| fs_hot | 4500 | 3605 | 5411 | 0.8012 | 1.203 | 50.56 | 38.25 | 36.92 | 29.46 |

<!-- end of the generated trip table -->

Before that run, the margin slice ran inside the model bench at two corners (`signoff sim -j 2
signoff/edesense.toml model --corner tt,ss_cold`, on the cells of commit 29325f6
and the margin deck before it was committed; IREF 15 uA, last column 12 uA):

| corner | trip, normal (ohm) | trip, intact screen (ohm) | trip, blown screen (ohm) | intact / normal | blown / normal | least edge, normal (mV) | least edge, intact screen (mV) | least edge, blown screen (mV) | least screen edge at 0.8 x IREF (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4499 | 3604 | 5384 | 0.8011 | 1.197 | 51.13 | 38.70 | 37.69 | 30.03 |
| ss_cold | 4896 | 3925 | 5848 | 0.8017 | 1.195 | 44.99 | 43.63 | 30.56 | 24.25 |

Every band-edge bit read right in every mode, at 15 uA and at 12 uA. The same run at 15 uA on the
cells and decks of commit 00003ae (the bias's floor sink changed) gave the same
figures within 0.1% (design notes, error and noise model, read modes). At 0.8 x IREF the blown
screen's edge at ss_cold, 24.25 mV, is below the 26 mV of 6 sigma of offset (design review B5; the
review's hand count was 25.3 mV): hence the condition on IREF below.

**Differential against fuse resistance in each mode.** The model's column at tt, from the model
bench's run on the cells of commit 00003ae (its `fuse_sweep.csv`, drawn by
`benches/datasheet_plots.py`) in its three modes: BL - REF at the firing
instant against the fuse value, with each mode's trip where its line crosses zero, beside the
transistors' points of the normal mode's one-column sweep. The shaded band is +-26 mV. The model
sets each trip 1.1 to 1.7% above the slice's (4567 against 4499 ohm in normal mode at tt): its one
kickback share, taken between the band edges, overstates the reference near balance, where the
transistors' reference dips by about 1 mV (design notes, error and noise model, read modes). Its
trip ratios, 0.798 and 1.194 at tt, are within 0.3% of the slice's.

![Differential against fuse resistance in each read mode](modes_vs_fuse.png)

### Sequence with the IREF check

The IREF check's edges are in the sequence table of the operation section above: KICK stops at
the end of the settle count (edge E+4, E the edge on which EN rises), the first flip-flop takes
IOK one full cycle later (E+5) and the second decides on E+6, where row 0 starts; each row's
ending edge (E+7 to E+10) samples IOK again, and the IREF_OK latch loads the AND of every sample
in the high phase of E+11, the cycle before READY.

If the first sample finds IREF absent, the sequencer waits with KICK off, deciding every cycle, up
to 32 failing samples in all; on a good sample it runs the settle with KICK again before the first sample. After
32 failing samples it writes no row (the held word stays), stores IREF_OK = 0 and raises READY.

| event | IREF_OK | word |
|---|---|---|
| IREF present at every sample | 1 with READY | the fuses, in the selected mode |
| IREF absent at the first sample and for 32 cycles after | 0 with READY | unchanged from before the read |
| IREF dropped at a row's sample | 0 with READY | every row written; a row read without IREF may be wrong |
| RST_N low | 0 | cleared |

### Condition of use: IREF for a screen read

A screen read wants IREF within 5% of 15 uA for its full margin (design review B5). At 0.8 x IREF
the blown screen's band edge falls below the comparator's 6-sigma offset at ss_cold (24.25 mV in
the run above, 26 mV wanted). The normal mode keeps the +-20% of the IREF condition above.

## Electrical characteristics

The table holds every row of the specification and the project's own rows, with the least value,
the value at tt and the worst value over the row's corners. Corners are tt (1.2 V, 27 C), ss_cold
(1.08 V, -40 C), ff_hot (1.32 V, 85 C), sf_cold (1.08 V, -40 C) and fs_hot (1.08 V, 85 C). The
column "from" says which netlist each figure comes from: the sense core is the drawn core,
extracted with its capacitance, in every bench that holds it, and the other blocks are schematics
with estimated wire loads. "Run" names the signoff configuration.

<!-- generated by benches/datasheet_table.py from the CI run of commit ca1b684 (.ci/run on a clean clone beside the shared folder, empty HOME); edit the generator, not this table -->

Figures from the CI run of commit ca1b684 (.ci/run on a clean clone beside the shared folder, empty HOME).

| row | limit | least | typical (tt) | worst | worst at | from | run | state |
|---|---|---|---|---|---|---|---|---|
| Bits read wrong, every corner (`bits_correct`) | at most 0 bits | 0 | 0 | 0 | tt | schematic, extracted core | edesense | met |
| Bits read wrong, tt (`read_typical`) | at most 0 bits | 0 | 0 | 0 | tt | schematic, extracted core | edesense | met |
| PD falling to READY (`wake_to_ready`) | at most 2 us | 0.286 | 0.2865 | 0.2876 | ss_cold | schematic, extracted core | edesense | met |
| Energy of one read, wake-up included (`read_energy`) | at most 100 pJ | 63.7 | 63.7 | 63.7 | tt | schematic, extracted core | edesense | met |
| Least BL - REF differential at the band edges (`sense_margin`) | at least 30 mV | 44.8 | 51.44 | 44.8 | ff_hot | schematic, extracted core | edesense | met |
| Comparator offset, sigma of 50 samples (`comparator_offset`) | at most 6 mV | 4.364 |  | 4.364 | tt, sigma of 50 samples | extracted core | edesense | met |
| Comparator energy per decision (`comparator_energy`) | at most 300 fJ | 214.1 | 214.1 | 214.1 | tt | extracted core | edesense | met |
| Power-down current, word held (`powerdown_current`) | at most 250 nA | 15.66 |  | 15.66 | ff_hot | schematic, extracted core | edesense | met |
| Model against transistors, least differential (`model_match`) | at most 10 % | 0.618 | 0.968 | 4.855 | ff_hot | model | edesense | met |
| Failed checks, sequencer bench (`logic_bench`) | at most 0 checks | 0 | 0 | 0 | tt | RTL and mapped gates | edesense | met |
| Unknown outputs after reset (`logic_reset`) | at most 0 outputs | 0 | 0 | 0 | tt | RTL and mapped gates | edesense | met |
| Routing and DRC violations, sequencer (`flow_routed`) | at most 0 violations | 0 | 0 | 0 | tt | routed gates | edesense | met |
| Setup slack, slow and fast, 5% derate (`flow_setup`) | at least 0 ns | 4.623 | 4.623 | 4.623 | tt | routed gates | edesense | met |
| Hold slack, slow and fast, 5% derate (`flow_hold`) | at least 0 ns | 0.1273 | 0.1273 | 0.1273 | tt | routed gates | edesense | met |
| Comparator noise, rms, estimate from .noise (`comparator_noise`) | at most 0.5 mV (stretch) | 0.2418 | 0.3214 | 0.3954 | ff_hot | extracted core | edesense | met |
| Power-down current, word held (`powerdown_current_stretch`) | at most 100 nA (stretch) | 15.66 |  | 15.66 | ff_hot | schematic, extracted core | edesense | met |
| Bits read wrong in both screen modes, whole macro (`margin_read`) | at most 0 bits | 0 |  | 0 | tt mr_first=1 mr_second=2 r_blown_odd=4.93k r_intact_odd=4.02k step_max=0.2n swap=0 t_down2=2u t_end=1.2u | schematic, extracted core | edesense | met |
| Failures of a read with IREF absent, whole macro (`iref_absent`) | at most 0 reads | 0 |  | 0 | tt iref_second=0 step_max=0.5n t_down2=2.2u t_end=1.75u | schematic, extracted core | edesense | met |
| Bits wrong, blown-screen read after a normal one, ss 1.08 V 85 C (`screen_after_normal_hot`) | at most 0 bits | 0 |  | 0 | ss_cold mr_first=0 mr_second=2 r_blown_odd=5.17k step_max=0.2n swap=0 t_down2=2u t_end=1.2u temp=85 | schematic, extracted core | edesense | met |
| Failures of a read with IREF absent after a good one, ss 1.08 V 85 C (`iref_absent_hot`) | at most 0 reads | 0 |  | 0 | ss_cold iref_second=0 step_max=0.5n t_down2=2.2u t_end=1.75u temp=85 | schematic, extracted core | edesense | met |
| Bits written wrong, shadow register and IREF_OK latch (`shadow_write`) | at most 0 bits | 0 | 0 | 0 | tt | schematic | edesense | met |
| Bits written wrong, shadow register and IREF_OK latch, slow nMOS at 85 C (`shadow_write_hot`) | at most 0 bits | 0 |  | 0 | ss_cold temp=85 vdd=1.08 | schematic | edesense | met |
| Energy of one read against the specification's own split (`read_energy_budget`) | at most 50 pJ | 63.7 | 63.7 | 63.7 | tt | schematic, extracted core | edesense | missed on the schematic |
| PD falling to READY, shorter read (`wake_fast`) | at most 0.3 us | 0.286 | 0.2865 | 0.2876 | ss_cold | schematic, extracted core | edesense | met |
| READY high 10 ns after PD rises (`ready_clears_in_powerdown`) | at most 0 reads | 0 | 0 | 0 | tt | schematic, extracted core | edesense | met |
| Least read current at firing (`read_current_low`) | at least 14.55 uA | 14.9 | 14.92 | 14.9 | ff_hot | schematic, extracted core | edesense | met |
| Greatest read current at firing (`read_current_high`) | at most 15.45 uA | 14.97 | 15.02 | 15.22 | fs_hot | schematic, extracted core | edesense | met |
| Least differential, 10 mismatch samples (`sense_margin_mismatch`) | at least 30 mV | 46.34 |  | 46.34 | tt sample 2 | schematic, extracted core | edesense | met |
| Intact-screen trip over normal trip (`margin_trip_low`) | 0.776 to 0.824 ratio | 0.7986 | 0.8004 | 0.7986 | ff_hot | schematic, extracted core | edesense | met |
| Blown-screen trip over normal trip (`margin_trip_high`) | 1.164 to 1.236 ratio | 1.202 | 1.206 | 1.224 | ff_hot | schematic, extracted core | edesense | met |
| Least band-edge differential, screen modes (`margin_edges`) | at least 26 mV | 30.36 | 37.41 | 30.36 | ss_cold | schematic, extracted core | edesense | met |
| IREF flags wrong at 0 to 1.2 x IREF, with a reference of high output resistance (`iref_flag`) | at most 0 samples | 0 | 0 | 0 | tt | schematic | edesense | met |
| IREF flag threshold, with a reference of high output resistance (`iref_threshold`) | 0.3 to 0.7 x 15 uA | 0.335 | 0.5375 | 0.335 | fs_hot | schematic | edesense | met |
| Read errors in 10^6 fuse draws, ppm (`error_ppm`) | none | 0 | 0 | 0 | ff_hot | model | edesense | printed |
| Comparator noise, rms, mV, estimate from .noise (`vn_est_mv`) | none | 0.2418 | 0.3214 | 0.3954 | ff_hot | model | edesense | printed |
| Drawn core energy per decision (`core_energy`) | at most 300 fJ | 213.8 | 213.8 | 213.8 | tt | extracted layout | sense_core | met |
| GO to latch firing, drawn core (`core_firing`) | at least 1.5 ns | 1.962 | 2.559 | 1.962 | ff_hot | extracted layout | sense_core | met |

<!-- end of the generated table -->

The rows of the whole-macro read come from the read bench at each corner: the pattern 0xA5 0x3C
0xC9 0x00 with every fuse at its band edge, a power-down in which every fuse swaps to the other
band, the complement, and 1.6 us of power-down with the word held and CLK stopped, whose current
counts when its last two 0.4 us windows agree within 5% (at ff_hot, the row's corner, 3.4% apart
in the CI run of commit ca1b684, 6.0 nA of the 15.7 nA in the shadow register). The energy of the first read at tt splits into 22.9 pJ for the
read currents, 6.6 pJ for the comparators, 12.0 pJ for the gated domain and bias and 22.2 pJ for
the logic and drivers (63.7 pJ in all; 81.0 pJ at ff_hot), against the specification's own
shares of 25, 7, 8 and 10 pJ. A second pattern with fuses at both ends of each band
(100 ohm to 1 Gohm) read right at all five corners outside CI before the shorter read (design
notes, second pattern); it was not run on the shorter read.

To refresh the table from a full run, run `python3 benches/datasheet_table.py CLONE/build/signoff`
after `make test` or CI in that clone. It rewrites the table between its markers from each
configuration's `spec/table.md` and `spec/values.csv`, and names the commit of the clone.

## Curves

`make datasheet` runs the benches that the plots need and then `benches/datasheet_plots.py`, which
writes each plot into `doc/` or says which run it lacks. It installs matplotlib if python3 lacks it.
The plots of the sense differential, the read modes, the offset, the energy split and the
wake-up below were drawn by that script from the CI run of commit ac3737a (its read, model and
offset runs); the power-down plot comes from the leak run named below it.

**Sense differential against fuse resistance.** The model's column front end at tt, one column read
through its sense core with the fuse swept from 100 ohm to 20 kohm (`signoff sim -j 1
signoff/edesense.toml model --corner tt`), beside the model's straight-line column. The shaded
bands are the intact and blown bands, the red band the specification's 30 mV. The model follows
the transistors within 1.8 mV up to 12 kohm (it bends less, since the reference moves with the
comparator's state in a way that its one kickback share only averages) and runs above them beyond,
where the clamp starts to limit the bit line. At the band edges the column gives -52.8 mV at 1 kohm and 50.9 mV at 8 kohm.

![Sense differential against fuse resistance](sense_vs_fuse.png)

**Comparator offset.** 50 fixed-seed mismatch samples of the extracted core at tt (`signoff sim -j 1
signoff/edesense.toml offset --corner tt --samples 50`): mean -0.92 mV, sigma 4.36 mV, from
-10.54 to 6.49 mV. The sigma equals that of the CI run.

![Comparator offset histogram](offset_histogram.png)

**Energy split of one read.** The read at tt in the CI run of commit ca1b684 (the plot is drawn
from that of commit ac3737a, whose figures are the same to the digits given here), first read, from PD
falling to the header's turn-off: 63.7 pJ against the limit of 100 pJ, of which 22.9 pJ for the
sixteen read currents, 7.5 pJ for the bias with the shared clamp-level and cascode lines, 6.6 pJ
for the eight comparators, 22.2 pJ for the sequencer, the shadow register and the drivers (the
shadow register 0.39 pJ, the sequencer with its shell 20.4 pJ), and
4.6 pJ for the rest of the gated domain (its decap and wiring charged from 0 V, since the header
holds VDDG at VSS in power-down). Against the specification's own split of about 50 pJ (read
currents 25, comparators 7, gated domain and bias 8, logic 10) the logic line is the excess; the
project's row read_energy_budget stands open in `signoff/pending`.

![Energy split of one read at tt](read_energy.png)

**Wake-up.** The same run, from PD falling: HDR_N falls at the second counted clock edge, 45 ns
after PD, and VDDG follows within a few ns; EN rises with it, the settle count runs four cycles
while the bias settles, GO fires once a cycle for rows 0 to 3, and READY rises 0.286 us after PD
fell, with HDR_N rising and EN falling on the same edge; VDDG then falls to 10 mV through the
header's discharge device in 22.7 ns.

![Wake-up waveform at tt](wake_up.png)

**Power-down current against temperature.** The `leak` bench at ff and 1.32 V (`signoff sim -j 1
signoff/edesense.toml leak --corner ff_hot --at temp=-40,0,27,85`) holds one shadow bit at 0 and
one at 1 and puts the sequencer into power-down with CLK stopped. The header and the gated domain
are not in this bench, so its figures are parts of the power-down current, not the whole. At 85 C
a shadow bit draws 0.039 nA holding 0 and 0.052 nA holding 1, so the 32 bits take at most 1.65 nA,
and the sequencer 1.95 nA (run of that command on the cell with its own storage nodes, design
notes, shadow register: the storage node and the output pin).

![Power-down current against temperature](powerdown_leakage.png)

## Layout

The sense core is drawn by a klayout.db script and is 42.8 x 14.7 um. It is clean in the kit's DRC
and matches its schematic in LVS (`signoff run` of the sense core's configuration in the CI run of
commit 4f279dc). The input pair and the latch inputs are common-centroid between dummies, and INP
and INM run between grounded shields. The plot below comes from the layout script
(design notes, drawn sense core).

![Drawn sense core](sense_core_layout.png)
