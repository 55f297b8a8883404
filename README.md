# Edesense

Edesense is a 32-bit eFuse read macro for a power-management chip on IHP SG13G2 (VDD 1.08 to
1.32 V, -40 to 85 C). When PD falls it switches on a gated sense domain, reads a 4 x 8 fuse array
one row at a time through eight pMOS-input dynamic comparators, loads the word into an always-on
shadow register, raises READY and gates the sense domain off again. Every circuit is SPICE on the
kit's devices; the sequencer is synthesisable SystemVerilog mapped onto the kit's standard cells.

```
 VDD (always-on) ──┬──────────────────────────────────────────────┬─────────────────────────
                   │ header: hv pMOS 1000/0.4 <── HDR_N            │ edesense_logic
                 VDDG (gated) ── bias <── IREF (15 uA sink)       │  hv switch, stdcell
                   │             │ VBP                            │  sequencer, hv output
   WL[3:0] <─ gdrv ┤  efuse_array 4x8 ── BL[c] ─> col_front[c] ─> sense_core[c] ─> QR[c]
   RDN, GO  <─ gdrv┘  (fuse + select)    REF[c] ─┘ (15 uA x2, rppd, clamps)       │
                                                  isolation clamps (and2, ISO_N) <┘
                                                  D[7:0], LD[3:0] ─> shadow_reg (hv) ─> Q[31:0]
```

## Results

Figures from the schematic (no layout is drawn yet). "read tt" is `signoff sim
signoff/edesense.toml read --corner tt`; the other runs are `signoff sim` of the named bench at the
named corners, all of this landing's netlists. The whole-macro read does not yet run to the end at
the four corners other than tt (see `signoff/pending` and the design notes).

| row (limit) | figure | corners | run |
|---|---|---|---|
| bits correct (0 wrong) | 0 of 64 wrong (pattern 0x00C93CA5, then its complement) | tt; others not measured | read tt |
| wake-up to READY (2 us) | 0.366 us | tt; others not measured | read tt |
| read energy (100 pJ) | 72.8 pJ: read currents 39.8, bias 7.3, gated domain 6.2, comparators 3.9, logic and drivers 15.6 | tt | read tt |
| power-down current (250 nA at ff_hot) | not measured at ff_hot; 1.84 nA at tt (sequencer 0.12, shadow register 0.48, header and gated domain 1.24) | tt | read tt |
| sense margin (30 mV) | 51.3 mV worst (ss_cold); 62.0 mV at tt | all five | sense |
| comparator offset sigma (6 mV, extracted) | 3.64 mV, 50 samples, schematic | tt | offset --samples 50 |
| comparator energy (300 fJ, extracted) | 121 fJ, schematic (73.7 before the decision, 6.3 after) | tt | comp |
| comparator noise (0.5 mV, stretch) | 0.41 mV at tt, 0.49 mV worst (ff_hot), estimate from .noise | all five | noise |
| READY low in power-down (project row) | 0 reads with READY high 10 ns after PD rises | tt | read tt |

The sequencer synthesises to 45 standard cells with 15 flip-flops (settle count 7 cycles).

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, always on |
| IREF | input | 15 uA sink from the chip's reference; the macro draws it only while reading |
| CLK | input | 50 MHz, duty 45 to 55%; may stop while PD = 1 and must run within 2 cycles after PD falls |
| RST_N | input | asynchronous reset: word cleared, READY = 0, a read requested |
| PD | input | 1 = power-down; its fall starts a read of every fuse |
| READY | output | 1 once a read has completed; 0 at once when PD rises and until the next read completes |
| Q0 .. Q31 | output | Q[8r + c] = 1 for a blown fuse in row r, column c; held through power-down |

## Set-up

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Yosys, Python 3 and `signoff`,
the sign-off command of this workplace. `signoff` judges every figure against the specification's
limits; its last line is the verdict, and only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means
that everything that failed is on the pending list).

```
make read    # the read bench at the typical corner: the two words read and the macro's figures
make test    # builds the logic, runs signoff on each configuration in signoff/, prints signoff/pending
```

`make sim BENCH=sense CORNER=ss_cold` runs one bench at one corner.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `write_arrays.py` types out the two regular parents |
| `rtl/` | the sequencer in SystemVerilog |
| `logic/` | synthesis script, the always-on shell of the sequencer, and the generator of its SPICE netlist |
| `benches/` | ngspice decks, one a bench |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/`, `docs/` | design review, review table, design notes |
