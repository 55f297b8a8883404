# Edesense

Edesense is a 32-bit eFuse read macro for a power-management chip on IHP SG13G2 (VDD 1.08 to
1.32 V, -40 to 85 C). When PD falls it switches on a gated sense domain, reads a 4 x 8 fuse array
one row a clock cycle through eight pMOS-input dynamic comparators, loads the word into an
always-on shadow register, raises READY and gates the sense domain off again. MR0 and MR1 select a normal
read or a margin read against a threshold 20% below or above the normal one, and IREF_OK says
whether the reference current flowed through the whole read. Every circuit is SPICE on the
kit's devices; the sequencer is synthesisable SystemVerilog mapped onto the kit's standard cells.

```
 VDD (always-on) ──┬─────────────────────────────────────────────┬─────────────────────────────
                   │ header: hv pMOS 400/0.4 <── HDR_N            │ edesense_logic <── CLK RST_N PD
                 VDDG (gated) ── bias <── IREF (15 uA sink)      │  hv gates in (MR0 MR1 via hv)
                   │             │ VBP, VCAS, VCLAMP <── KICK    │  stdcell sequencer behind an hv
                   │             │ (shared lines) ──> IOK        │  switch, hv outputs
   WL[3:0] <─ gdrv ┤  efuse_array 4x8 ── BL[c] ─> col_front[c] ─> sense_core[c] ─> QR[c]
   RDN, GO <─ gdrv ┤  (fuse + select)    REF[c] ─┘ (15 uA x2, segmented rppd leg)       │
   SEL_LO, SEL_HI <┘ (mode: short 0, 1 or 2 of the leg's six 0.9 kohm segments)        │
                                                  isolation clamps (and2, ISO_N) <┘
                                                  D[7:0], LD[3:0] ─> shadow_reg (hv) ─> Q[31:0]
                                                  iref_ok, its LD ─> shadow_bit (hv) ─> IREF_OK
```

## Results

Worst value of each row over its corners, from the CI run of commit ca1b684 (`.ci/run` on a
clean clone beside the shared folder, with an empty HOME: `signoff run` of each configuration
within `make test`; 84.2 minutes, design notes, shadow register: the storage node and the output
pin). Its
verdicts: SIGNOFF OPEN for edesense, all that failed being on the pending list (the project's
own row read_energy_budget, missed), and SIGNOFF PASS for sense_core; the lock compared. Which
netlist each figure comes from: the sense core is the drawn core extracted with its capacitance
in every bench that holds it; the header, columns, bias, array, shadow register and sequencer are
schematics with estimated wire loads (so signoff calls every row "met on the schematic"). Items
still open stand in `signoff/pending` with their reasons. Rows marked "project row" are the
project's own, not the specification's.

| row (limit, corners) | worst value | where | state |
|---|---|---|---|
| bits_correct (0 bits wrong, all five) | 0 | every corner, pattern and complement | met |
| read_typical (0 bits wrong, tt) | 0 | tt | met |
| wake_to_ready (2 us, all five) | 0.288 us | ss_cold (0.286 us at tt and ff_hot) | met |
| wake_fast (0.30 us, all five; project row) | 0.288 us | ss_cold | met |
| read_energy (100 pJ, tt) | 63.7 pJ | tt (81.0 pJ at ff_hot) | met |
| read_energy_budget (50 pJ, tt, the specification's own split; project row) | 63.7 pJ | tt: read currents 22.9 (25), comparators 6.6 (7), gated domain and bias 12.0 (8), logic 22.2 (10) | missed, pending |
| powerdown_current (250 nA, ff_hot) | 15.7 nA | ff_hot, 1.6 us after PD | met |
| ready_clears_in_powerdown (0, all five; project row) | 0 | every corner | met |
| sense_margin (at least 30 mV, all five) | 44.8 mV | ff_hot | met |
| sense_margin_mismatch (at least 30 mV, 10 fixed-seed samples at tt; project row) | 46.3 mV | tt, sample 2 | met |
| read_current_low (at least 14.55 uA, all five; project row) | 14.90 uA | ff_hot | met |
| read_current_high (at most 15.45 uA, all five; project row) | 15.22 uA | fs_hot | met |
| margin_trip_low (0.776 to 0.824, all five; project row) | 0.7986 to 0.8012 | ff_hot | met |
| margin_trip_high (1.164 to 1.236, all five; project row) | 1.202 to 1.224 | ff_hot | met |
| margin_edges (at least 26 mV, all five; project row) | 30.4 mV | ss_cold, blown screen | met |
| margin_read (0 bits wrong, both screen modes, tt; project row) | 0 | tt, fuses of 4.02 and 4.93 kohm and the band edges | met |
| iref_flag (0 wrong samples, all five, with a reference of high output resistance; project row) | 0 | every corner, IREF at 0 to 1.2 x | met |
| iref_threshold (0.3 to 0.7 x 15 uA, all five, with a reference of high output resistance; project row) | 0.335 to 0.582 | fs_hot to sf_cold | met |
| iref_absent (0 failures, tt; project row) | 0 | tt: READY with IREF_OK = 0, word kept | met |
| screen_after_normal_hot (0 bits wrong, ss at 1.08 V and 85 C; project row) | 0 | a normal read, then a blown-screen read: the 5.17 kohm fuses turn from 1 to 0 | met |
| iref_absent_hot (0 failures, ss at 1.08 V and 85 C; project row) | 0 | after a good read: READY with IREF_OK = 0, word kept | met |
| shadow_write (0 bits wrong, all five; project row) | 0 | every corner, each value written over each | met |
| shadow_write_hot (0 bits wrong, ss and sf at 85 C, 1.08 and 1.32 V; project row) | 0 | every crossing | met |
| comparator_offset (sigma at most 6 mV, 50 samples at tt, extracted core) | 4.36 mV | tt | met |
| comparator_energy (at most 300 fJ, tt, extracted core) | 214.1 fJ | tt | met |
| core_energy (at most 300 fJ, tt, drawn core's own configuration) | 213.8 fJ | tt | met |
| core_firing (at least 1.5 ns, tt ss_cold ff_hot; project row) | 1.96 ns | ff_hot | met |
| comparator_noise (stretch, at most 0.5 mV, estimate from .noise) | 0.395 mV | ff_hot | met |
| powerdown_current_stretch (stretch, 100 nA, ff_hot) | 15.7 nA | ff_hot | met |
| logic_bench (0 failed checks; bench through a model of the always-on shell, settle counts 4, 3 and 5) | 0 | tt (RTL) | met |
| logic_reset (0 unknown outputs after reset, Icarus, RTL and mapped gates) | 0 | tt (RTL) | met |
| flow_routed (0 violations, stock OpenROAD flow) | 0 | slow and fast in one run | met; the kit's 15 global density and fill rules are printed apart (see `signoff/pending`) |
| flow_setup (slack at least 0, 5% derate) | 4.62 ns | slow and fast in one run | met |
| flow_hold (slack at least 0, 5% derate) | 0.127 ns | slow and fast in one run | met |
| model_match (at most 10%, all five; model against the sense slice) | 4.86% | ff_hot | met |

The drawn core (`make layout`) is DRC clean and matches its schematic in LVS; our own measure of
LU.b and of the wide-metal space rule on it (`make rules`) passes (worst tie distance 2.33 um
against 20 um). The sequencer synthesises to 100 standard cells with 26 flip-flops, 11 latches and
one clock gate (settle count 4 cycles, rows one a cycle with half-cycle LD strobes from latches,
the read modes and the IREF check with its 32-sample wait).
The error and noise model (`model/edesense_model.py`, bench `model`) takes its parameters from its
own block runs at each corner and predicts no wrong read in 10^6 fuse draws at any corner (least
margin 7.2 sigma, ff_hot; the noise in it is an estimate from .noise). It also gives each read mode's
trip and least band-edge differential from its equations: in the CI run of commit ac3737a its
trips lie 1.2 to 3.4% and its least differentials 0.5 to 5.1% from the margin slice's over the
five corners (figures
model_trip_MODE_err_pct and model_min_diff_MODE_err_pct of the model bench). The faults of `tests/faults/`
are each caught: a dummy wired as a device (LVS), a replica that fires the latch early (row
core_firing), isolation clamps released before the header settles (row logic_bench), reference
legs at half their length (row sense_margin), the leg selects SEL_LO and SEL_HI swapped (row
margin_trip_low: 1.249 at tt), the IREF flag stuck at 'present' (row iref_flag: 10 samples
wrong at tt), each LD held a full cycle, so that the next row's decision reaches D while LD is
high (row logic_bench), and the shadow bit's storage node on the output pin's net, so that the
output driver fights each write of 0 (row shadow_write_hot).

## Departures from the specification

- **The sequencer's stdcell core is not on the always-on supply in power-down.** The
  specification says that the sequencer stays on the always-on supply. Here only its shell of hv
  gates does: the lv stdcell core sits behind an hv switch that PD opens, because each of the
  kit's lv flip-flops leaks 21 to 26 nA at ff_hot (sg13g2_dfrbpq_1 at ff, 85 C, 1.32 V: 20.9 nA
  holding 0 and 25.8 nA holding 1, from a 200 ns transient with the states forced), and fifteen of
  them would take over half of the power-down budget. Every core state is reset in power-down
  anyway; the shell holds the outputs, and each release starts a full read. See the design notes,
  sequencer and shadow register.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, always on |
| IREF | input | 15 uA sink from the chip's reference; the macro draws it only while reading |
| CLK | input | 50 MHz, duty 45 to 55%; may stop while PD = 1 and must run within 2 cycles after PD falls |
| RST_N | input | asynchronous reset: word cleared, READY = 0, a read requested |
| PD | input | 1 = power-down; its fall starts a read of every fuse |
| MR0, MR1 | input | read mode, taken with the synchronised release and held for the read: 00 and 11 normal (reference leg 4.5 kohm), 01 intact screen (3.6 kohm), 10 blown screen (5.4 kohm); a change acts at the next read; hv gates, may be high in power-down |
| READY | output | 1 once a read has completed; 0 at once when PD rises and until the next read completes |
| IREF_OK | output | valid with READY: 1 when IREF flowed at the first sample and at every row; 0 when it was missing (after a wait of 32 cycles no row is written and the word stays) or dropped at a row; cleared by RST_N; held through power-down |
| Q0 .. Q31 | output | Q[8r + c] = 1 for a blown fuse in row r, column c; held through power-down |

## Set-up

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Yosys, KLayout, Python 3 and
`signoff`, the sign-off command of this workplace. `signoff` judges every figure against the
specification's limits and runs DRC, LVS and extraction of the drawn core; its last line is the
verdict, and only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means that everything that failed is
on the pending list, `signoff/pending`, which `make test` prints).

```
make read    # the read bench at the typical corner in normal mode, over 20 minutes of one
             # thread: the two words read and the macro's figures (power-down to 4.1 us)
make test    # builds the logic and the core's layout, runs signoff on each configuration in
             # signoff/, our own LU.b and wide-metal measure on the core, the tests of our
             # measurement code and of the model (make measure), prints signoff/pending
```

`make sim BENCH=sense CORNER=ss_cold` runs one bench at one corner; `make layout` draws the sense
core into `build/layout/sense_core.gds`. Four longer jobs stay outside CI: `make datasheet` runs
the benches behind the datasheet's plots and draws them (29 minutes of one thread), `make modes`
runs the mode changes on transistors of the design review (PD in each phase, PD pulses, runts on
RST_N, IREF late, and the margin read's and IREF check's cases: IREF 10 to 70 ns after the settle
count, PD or RST_N in a screen read; 1 to 40 minutes a case, three at a time), and `make pattern2` reads a second
fuse pattern with fuses at both ends of each band at the five corners (design review L2; five
threads, 15 minutes), and `make go_reset` reads the order of LD, D and GO and the core supply's droop on the flow's
routed sequencer inside the always-on shell, at ff_hot, sf_cold, tt and ss_cold (design review
B1; two threads, about 16 minutes a corner).

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `write_arrays.py` types out the two regular parents |
| `rtl/` | the sequencer in SystemVerilog |
| `logic/` | synthesis script, the always-on shell of the sequencer, and the generator of its SPICE netlist |
| `benches/` | ngspice decks, one a bench; `long.toml` and the mode-change decks for runs outside CI; the datasheet's plot and table scripts |
| `tb/` | the Icarus reset test and the sequencer's self-checking bench with its models of the shell and the analog part |
| `flow/` | the kit's stock OpenROAD flow on the sequencer core |
| `signoff/` | the configuration, the locked limits and the pending list |
| `layout/` | the drawn sense core (klayout.db script) and our own measure of two kit rules on it |
| `model/` | the error and noise model and its column front-end deck |
| `tests/` | tests of the benches' measurement code, the scripts and the model; `cases/` holds their inputs |
| `tests/faults/` | deliberate test bugs, each a patch that signoff applies to a copy |
| `doc/` | datasheet with its plots, design review with its review table, design notes |
