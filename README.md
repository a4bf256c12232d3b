# rastergray

A 6-bit current-input Gray-code algorithmic ADC, a hard macro on IHP SG13G2 (sg13_lv devices only,
1.08 to 1.32 V, -20 to 85 C), one copy for each channel of a 128-element photodiode array in an
optical encoder. The photodiode sinks 0 to 10 uA out of IIN; six identical folding cells turn the
current into a static Gray word G5..G0, one bit a cell, with no clock and no logic. A 5-bit trim
word scales the reference so that full scale lands on 10 uA.

This release has the bit cell drawn and extracted back into all six positions of the chain, the
converter's Verilog-A model, the production trim as a tester runs it, and the datasheet
(`doc/datasheet.md`). Its bit cell is the third revision: regulated drains on the doubling
mirror's copies, which hold its ratios hot, a matched-drain reference family, and three times the
mirror's area (doc/bitcell.md). The other blocks are simulated from their schematics. Each unmet
row stands in `signoff/pending` with its figure and reason.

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

Each cell (`rg_bitcell`, third revision) doubles its input with an NMOS 1:2:2 mirror whose two
copies have regulated drains (two small amplifiers hold them at the diode's voltage, so the
ratios hold hot), and takes the two-input maximum of 2r and Iref at node A. At A, a selector and a
catch are biased from one replica (`rg_selbias`) so that each carries 7 to 14 nA at the crossing:
one conducts as the other stops. The cell gives r_out = min(2r, 2 Iref - 2r), and the bit (2r >= Iref) from a comparator
on A against the replica's crossing level. This is the folding cell of section 2.3 of "A
high-speed algorithmic ADC based on Maximum Circuit".

A standing current Is = 1.5 uA rides along the residue chain, and every node keeps at least 1 uA.
The reasons and measurements are in `doc/bitcell.md` and `doc/refmirror.md`.

| block | file | job |
|---|---|---|
| `rg_conveyor` | `ip/rg_conveyor.spice` | regulated-cascode input: holds IIN still, gives iph + Is to cell 1 |
| `rg_bitcell` (x6) | `ip/rg_bitcell.spice` | doubling mirror with regulated drains, fold pair at node A, comparator on A |
| `rg_bitcell_brk` | `ip/rg_bitcell_brk.spice` | generated (`make brk`, `rastergray/brk.py`): the cell with its two loops brought out, for bench `loops` |
| `rg_term` | `ip/rg_term.spice` | a cell's input, as cell 6's load |
| `rg_selbias` | `ip/rg_selbias.spice` | the fold pair's gates VSN, VSP and crossing level VAX from a replica; VSEL |
| `rg_refmirror` | `ip/rg_refmirror.spice` | D0, D1 and twelve regulated sinks of Iref_eff (R1A..R6B) |
| `rg_trimdac` | `ip/rg_trimdac.spice` | 5-bit current-steering trim DAC |
| `rastergray` | `ip/rastergray.spice` | the level above: instances, terminator, estimated wire loads |
| layout | `layout/rg_bitcell.py` | the bit cell drawn with gdstk from the kit's PCells (`doc/layout.md`) |
| model | `model/rastergray.va` | the converter as its equations, for OpenVAF and ngspice (`doc/model.md`) |

## Results (ngspice, IHP SG13G2 models)

Each figure names the run that made it:

- **run AD**: the clean-clone CI run at commit 91530ba (`.ci/run` with an empty HOME, 2026-12-26,
  4265 s on 8 cores; its bench times were not tabulated, `doc/bench-times.md` is run AB's). It runs
  `signoff run` whole on each configuration. Verdicts: rastergray SIGNOFF OPEN (13 of its 15 rows
  met, mismatch_yield and stepped_points_samples open and pending; both faults caught),
  rg_bitcell SIGNOFF PASS; CI passed. The commits after it change docs, notes and
  `signoff/pending`'s texts only. Run AC (commit 5ebc47e) was the one before it; the drawing of the comparator's nets and
  the merged netlist's device order changed between them, so their mismatch samples are different
  circuits.
  The bit cell is drawn and extracted in all six positions; the other blocks are simulated from
  their schematics.
- **sim B C**: `signoff sim signoff/rastergray.toml B --corner C`, extracted cell, at the commit
  named.
- **records**: the make targets of `doc/records.md`, extracted cell.

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_hot
(1.32 V, 85 C). Every figure is after the production trim at 1.2 V, 27 C (word 17 at tt, ss_cold
and ss_hot, 16 at ff_hot). "extracted" means the bit cell is the drawn one in every position of
the bench; the other blocks are schematic. The static transfer is read by DC continuation in
1/32-LSB steps, with a window of transient staircase across each point that continuation cannot
reach (`rastergray/sweep.py`); no reported point comes from gmin or source stepping. The
converter's decks carry a 1 GOhm shunt from every node to ground (`.options rshunt=1e9`), with
which their cold operating points converge; it moves the tt ramp's transitions by at most 0.031
LSB (doc/failures.md, Cold operating points). The full table is in `doc/datasheet.md`.

| row | limit | figure | cell | run | status |
|---|---|---|---|---|---|
| codes_tt | 64 codes in order at tt | 64 | extracted | run AD | met |
| codes | 64 at every corner | 64 at tt, ss_cold, ss_hot and ff_hot | extracted | run AD | met |
| dnl | at most 0.8 LSB | 0.07 tt, 0.10 ss_cold, 0.07 ss_hot, 0.16 ff_hot | extracted | run AD | met |
| mismatch_yield | 18 of 20 samples at ss_cold | 15 of 20: samples 1, 2, 4, 5, 8 to 17 and 19 have no missing code; samples 3, 7 and 20 failed (a stair at a cell's fold did not settle: cell 1, 6 or 4 in a slow cycle, doc/failures.md, Limit cycle at a fold), sample 18 failed (a window's cold operating point: timestep too small) and sample 6 gave no figure (its bench was ended in a cold operating point's stepping); the row reads not measured | extracted | run AD | open (pending) |
| settling | at most 1000 ns | 531 tt, 513 ss_cold, 686 ss_hot, 796 ff_hot (worse of the two steps) | extracted | run AD | met |
| fs_error | within +-1 LSB at 12 points | -0.39 to +0.48 LSB | extracted | run AD | met |
| power | at most 1.0 mW | 0.492 mW at tt | extracted | run AD | met |
| trim_span | at least 12 % | 13.18 tt, 12.68 ss_cold, 12.94 ss_hot, 13.82 ff_hot | schematic (the DAC and mirror) | run AD | met |
| conveyor_stability | at least 45 deg | 62.2 deg worst (ss_cold, 1 pF, 0 uA) | - | run AD | met |
| loops_stability | at least 45 deg | 64.3 tt, 53.5 ss_cold, 64.0 ss_hot, 65.7 ff_hot (worst loop: the cell's regulated drains at r = Iref at ss_cold; the reference mirror's 69.2 to 93.1) | schematic cell 1 (its loops), schematic mirror | run AD | met |
| model_match | at most 0.25 LSB at tt | 0.049 LSB | extracted, model | run AD | met |
| model_inl (stretch) | at most 0.5 LSB | 0.24 tt, 0.25 ss_cold, 0.24 ss_hot, 0.32 ff_hot | model | run AD | met |
| stepped_points (own) | 0 | 0 at every corner; windows of staircase 6 tt, 7 ss_cold, 2 ss_hot, 5 ff_hot | extracted | run AD | met |
| stepped_points_samples (own) | 0 | 0 in the 15 samples that gave a figure; samples 3, 6, 7, 18 and 20 gave none (above) | extracted | run AD | open (pending) |
| powerup (own) | word after power-up equals word after a step | 21/21 tt, 22/22 ss_cold, 21/21 ss_hot, 21/21 ff_hot | extracted | run AD | met |
| noise_estimate (own) | at most 0.1 LSB rms | 0.026 tt, 0.026 ss_cold, 0.026 ss_hot, 0.027 ff_hot LSB rms | schematic | run AD | met |

The staircase's halving test (`make staircase-halving`, doc/records.md) is the second revision's
record; it was not rerun on the third.

The bit cell's own configuration (`signoff/rg_bitcell.toml`, kind analog; `signoff run` in run
AD, and the same at the commit before it): DRC clean in the kit's KLayout deck, LVS matched (59
devices, 11 ports), area 31,564 um2, wiring 2157 fF. cell_residue is 0.61 % at tt, 0.55 % at
ss_cold, 0.56 % at ss_hot and 0.69 % at ff_hot, against 1.0 % (met; the second revision read
1.51 % at ff_hot). The layout fault is caught by LVS and the doubling mirror's ratio slip on the
cell's row; the same slip, aimed at codes_tt in the converter's configuration, and the model
fault (cell 6's second reference input wired to the first one's sink, aimed at model_match) are
faults of run AD.

## Set-up

The project's Python runs from a virtual environment under `build/` (Debian's own python3 refuses
`pip install` outside one). On a Debian machine with python3 3.11 or newer and its venv module
(`apt-get install python3-venv` where it is missing), from the project's root:

```
python3 -m venv build/venv
build/venv/bin/pip install -r requirements.txt
```

`make` does the same itself (`make venv`) when the environment is missing, and every target and
signoff's command benches run `build/venv/bin/python`. KLayout's Python stays `$PYTHON_EXE`.
The machine's tools (`signoff`, ngspice with libngspice, OpenVAF, Magic, Netgen, KLayout and the
kit under `$PDK_ROOT`) are checked by `.ci/run`, not installed.

## Commands

- `make sim` — the main job: the two-way static sweep of the whole converter at typical after trim,
  on the drawn (extracted) bit cell (DC continuation, with a window of transient staircase across
  any point that continuation cannot reach, `rastergray/sweep.py`); prints each code's transitions
  and widths and writes `build/sim/transfer_tt.png`.
- `make layout` — the bit cell's GDS (`layout/rg_bitcell.py`), its extraction by `signoff extract`,
  and the same netlist with parallel fingers and resistor segments merged (`layout/merge.py`);
  `make rules` — the project's own LU.b and wide-line spacing check on the GDS
  (`layout/rules.py`); `make layout-png` — the layout's picture in `doc/`.
- `make model` — the Verilog-A model compiled by OpenVAF.
- `make check` — the test command of CI (`.ci/run`): builds the gm/ID tables (`make tables`), the layout and the model, runs the tests
  (`make test`) and the own layout rules, then `signoff run` on each configuration in `signoff/`,
  each to its end.
- Records outside CI (`doc/records.md`): `make tramp` (the transient ramp and its rate-halving
  run, R1), `make steplow` (the step from 10 uA at the word below the chosen one, R4),
  `make trimcurve` (T63 against the word), `make staircase-halving` (R1's test for the transient
  staircase at tt and ss_hot), `make plots` (the datasheet's plots from the last
  signoff run), `make crossings` (`doc/crossings.md`), `make nodetable` (the bit cell's node
  table, `doc/nodetable.md`), `make modelyield200` (the yield estimate through the model),
  `make mismatch100` (100 samples at ss_cold; `doc/mismatch100.md`).

Other targets: `make tables`, `make test`, and the block benches through
`build/venv/bin/python -m rastergray.blockrun benches/blocks/NAME.sp --corner tt`.

## Sign-off

The project needs `signoff`, the sign-off command of this machine (`signoff help`). It judges the
specification's rows on the simulations that the project's benches make; it builds nothing.
`signoff/rastergray.toml` (kind models) lists the leaf blocks and the benches and includes
`signoff/rastergray.limits.toml`, an equal copy of the locked limits; `signoff/rg_bitcell.toml`
(kind analog) holds the drawn bit cell with its own locked row (`signoff/rg_bitcell.limits.toml`). The last line of a
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed is listed in `signoff/pending`, which CI prints.

## Layout of the repository

`ip/` blocks (hand-written SPICE, sizing reasons beside each device, header tables of stacks,
matched ratios and nodes); `layout/` the bit cell's gdstk script, the PCell maker, the netlist
merge, the own rule check; `model/` the Verilog-A model; `benches/` the bench-side include, the signoff decks and the block
benches; `rastergray/` Python (gm/ID tables, Gray decoding, linearity, the trim procedure, deck
writing, the static sweep and its transient staircase, the command benches, plots); `tests/` (unit
tests, `schmitt_bench.py` the staircase's runs on a Schmitt trigger, `cases/` the rule check's
cases and the Schmitt trigger's deck, `faults/` the planted faults);
`signoff/` the configuration, the locked limits' copy and `pending`; `doc/` the review table,
the design-review cases, the design failures, the layout, the model, the records and the
datasheet.

## CI

`.ci/run` installs what it uses (make, git, rsync and Python's venv module from Debian where they
are missing; the Python packages of `requirements.txt` into `build/venv`; it checks for ngspice,
signoff, OpenVAF, the kit and KLayout's Python module), runs `make check` and prints
`signoff/pending`. Run AB's time, bench by bench with each run's windows and stairs, and the
estimate for 2 cores are in `doc/bench-times.md`.
