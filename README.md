# rastergray

A 6-bit current-input Gray-code algorithmic ADC, a hard macro on IHP SG13G2 (sg13_lv devices only,
1.08 to 1.32 V, -20 to 85 C), one copy for each channel of a 128-element photodiode array in an
optical encoder. The photodiode sinks 0 to 10 uA out of IIN; six identical folding cells turn the
current into a static Gray word G5..G0, one bit a cell, with no clock and no logic. A 5-bit trim
word scales the reference so that full scale lands on 10 uA.

This release has the bit cell drawn and extracted back into all six positions of the chain, the
converter's Verilog-A model, the production trim as a tester runs it, and the datasheet
(`doc/datasheet.md`). The other blocks are simulated from their schematics. Each unmet row stands
in `signoff/pending` with its figure and reason.

## Block diagram

```
   IREF (10 uA in)                 TRIM4..TRIM0
        |                              |
  +-----v-------------------------+  +-v----------+
  | rg_refmirror: D0 (IREF only) -|->| rg_trimdac |  unit u = 0.9 % of IREF, from D0
  |  D1 sums IREF - 16u + w u  <--|--|  w u       |  Iref_eff = IREF (1 + (w - 16) u)
  |  12 regulated NMOS sinks      |  +------------+
  +--+---------------------+------+
     | R1A R1B .. R6A R6B  | IBC, IBS (bias)            rg_selbias: VSEL from IBS
 IIN +-------------+ iph+Is +-------+ r1+Is +-------+       +-------+ r6+Is +---------+
 ----| rg_conveyor |------->| cell1 |------>| cell2 |--...->| cell6 |------>| rg_term |
 PD  | regulated   |        +---+---+       +---+---+       +---+---+       +---------+
     | cascode     |            G5              G4              G0
     +-------------+
```

Each cell (`rg_bitcell`) doubles its input with an NMOS 1:2:2 cascode mirror and takes the
two-input maximum of 2r and Iref at node A. At A, a selector and a catch are biased from one
replica (`rg_selbias`) so that each carries 10 nA at the crossing: one conducts as the other
stops. The cell gives r_out = min(2r, 2 Iref - 2r), and the bit (2r >= Iref) from a comparator
on A against the replica's crossing level. This is the folding cell of section 2.3 of "A
high-speed algorithmic ADC based on Maximum Circuit".

A standing current Is = 1.5 uA rides along the residue chain, and every node keeps at least 1 uA.
The reasons and measurements are in `doc/bitcell.md` and `doc/refmirror.md`.

| block | file | job |
|---|---|---|
| `rg_conveyor` | `ip/rg_conveyor.spice` | regulated-cascode input: holds IIN still, gives iph + Is to cell 1 |
| `rg_bitcell` (x6) | `ip/rg_bitcell.spice` | doubling mirror, fold pair at node A, comparator on A |
| `rg_term` | `ip/rg_term.spice` | a cell's input, as cell 6's load |
| `rg_selbias` | `ip/rg_selbias.spice` | the fold pair's gates VSN, VSP and crossing level VAX from a replica; VSEL |
| `rg_refmirror` | `ip/rg_refmirror.spice` | D0, D1 and twelve regulated sinks of Iref_eff (R1A..R6B) |
| `rg_trimdac` | `ip/rg_trimdac.spice` | 5-bit current-steering trim DAC |
| `rastergray` | `ip/rastergray.spice` | the level above: instances, terminator, estimated wire loads |
| layout | `layout/rg_bitcell.py` | the bit cell drawn with gdstk from the kit's PCells (`doc/layout.md`) |
| model | `model/rastergray.va` | the converter as its equations, for OpenVAF and ngspice (`doc/model.md`) |

## Results (schematic, ngspice, IHP SG13G2 models)

Each figure names the run that made it:

- **run W**: the whole `signoff run signoff/rastergray.toml` of 2026-12-25 at commit 394f5fb.
- **sim B C**: `signoff sim signoff/rastergray.toml B --corner C`.

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_hot
(1.32 V, 85 C). Every figure is after the production trim at 1.2 V, 27 C.

| row | limit | figure | run | status |
|---|---|---|---|---|
| codes_tt | 64 codes in order at tt | void (1 stepped DC point); 64 before voiding | run W | open (pending) |
| codes | 64 at every corner | void everywhere (1 to 10 stepped points) | run W | open (pending) |
| dnl | at most 0.8 LSB | void runs read 0.18 tt, 0.11 ss_hot, 0.35 ff_hot, 51.8 ss_cold | run W | open (pending) |
| mismatch_yield | 18 of 20 samples at ss_cold | all 20 samples void | run W | open (pending) |
| settling | at most 1000 ns | 436 tt, 357 ss_cold, 579 ss_hot, 619 ff_hot (worse of the two steps) | run W | met |
| fs_error | within +-1 LSB at 12 points | -0.59 to +0.85 LSB | run W | met |
| power | at most 1.0 mW | 0.449 mW at tt | run W | met |
| trim_span | at least 12 % | 12.68 % worst (ss_cold) | run W | met |
| conveyor_stability | at least 45 deg | 62.2 deg worst (ss_cold, 1 pF, 0 uA) | run W | met |
| loops_stability | at least 45 deg | 69.4 deg worst (ss_cold, the loop of D1) | run W | met |
| model_match | at most 0.25 LSB | no model yet | - | open (pending) |
| stepped_points (own) | 0 | tt 1, ss_cold 10, ss_hot 2, ff_hot 5 | run W | open (pending) |
| cell_residue_sch (own) | at most 1.0 % | 0.75 tt, 0.70 ss_cold, 0.96 ss_hot, 1.51 ff_hot | run W | open (pending) |
| powerup (own) | word after power-up equals word after a step | see signoff/pending | run W | open (pending) |

- **INL.** The void runs read 0.26 LSB at tt and 0.17 LSB at ss_hot.
- **Trim.** The trim chose word 17 at every corner.
- **Crossings.** The bit cell at ff 1.08 V 85 C and at ss 1.32 V -20 C reads 1.23 % and 1.53 %.
  Every block bench at every corner and crossing is in `doc/crossings.md`.

The plot below is of the first cut at typical. `make sim` writes it again; this release has not
rerun it:

![transfer at tt](doc/transfer_tt.png)

## Commands

- `make sim` — the main job: the two-way DC sweep of the whole converter at typical after trim;
  prints each code's transitions and widths and writes `build/sim/transfer_tt.png`.
- `make crossings` — each block's shortest bench at the corners and the crossings (`doc/crossings.md`);
  `make mismatch100` — the ramp on 100 fixed-seed samples at ss_cold (not run yet).
- `make check` — builds the gm/ID tables from the kit's models (`make tables`), runs the tests
  (`make test`) and runs `signoff run` on each configuration in `signoff/`.

Other targets: `make tables`, `make test`, and the block benches through
`python3 -m rastergray.blockrun benches/blocks/NAME.sp --corner tt`.

## Sign-off

The project needs `signoff`, the sign-off command of this machine (`signoff help`). It judges the
specification's rows on the simulations that the project's benches make; it builds nothing.
`signoff/rastergray.toml` (kind models) lists the leaf blocks and the benches and includes
`signoff/rastergray.limits.toml`, an equal copy of the locked limits. The last line of a
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed is listed in `signoff/pending`, which CI prints.

## Layout of the repository

`ip/` blocks (hand-written SPICE, sizing reasons beside each device, header tables of stacks,
matched ratios and nodes); `benches/` the bench-side include, the signoff decks and the block
benches; `rastergray/` Python (gm/ID tables, Gray decoding, linearity, the trim procedure, deck
writing, the command benches, plots); `tests/` (unit tests, `faults/` the planted fault);
`signoff/` the configuration, the locked limits' copy and `pending`; `doc/` the review table,
the design-review cases and the design failures.

## CI

`.ci/run` installs what it uses, builds the tables, runs `make check` and prints `signoff/pending`.
The last CI run (2026-12-25, clean clone, commit 85e248e) took 819 s (14 minutes) on 8 cores and ended
SIGNOFF OPEN.
