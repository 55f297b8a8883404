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

RESULTS_TABLE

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
