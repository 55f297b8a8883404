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
| READY | output | 1 once a read has completed; 0 at once when PD rises and until the next read completes |
| Q0 .. Q31 | output | Q[8r + c] = 1 for a blown fuse in row r, column c; held through power-down |

## Set-up

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Yosys, KLayout, Python 3 and
`signoff`, the sign-off command of this workplace. `signoff` judges every figure against the
specification's limits and runs DRC, LVS and extraction of the drawn core; its last line is the
verdict, and only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means that everything that failed is
on the pending list, `signoff/pending`, which `make test` prints).

```
make read    # the read bench at the typical corner: the two words read and the macro's figures
make test    # builds the logic and the core's layout, runs signoff on each configuration in
             # signoff/, our own LU.b and wide-metal measure on the core, prints signoff/pending
```

`make sim BENCH=sense CORNER=ss_cold` runs one bench at one corner; `make layout` draws the sense
core into `build/layout/sense_core.gds`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `write_arrays.py` types out the two regular parents |
| `rtl/` | the sequencer in SystemVerilog |
| `logic/` | synthesis script, the always-on shell of the sequencer, and the generator of its SPICE netlist |
| `benches/` | ngspice decks, one a bench |
| `signoff/` | the configuration, the locked limits and the pending list |
| `layout/` | the drawn sense core (klayout.db script) and our own measure of two kit rules on it |
| `tests/faults/` | deliberate test bugs, each a patch that signoff applies to a copy |
| `doc/` | design review with its review table, design notes, layout plot |
