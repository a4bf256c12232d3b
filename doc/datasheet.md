# rastergray datasheet

rastergray is a 6-bit current-input Gray-code algorithmic ADC, a hard macro on IHP SG13G2
(sg13_lv devices only). It turns a photocurrent of 0 to 10 uA into a static Gray word, with no
clock and no logic, and serves each channel of a 128-element photodiode array in an optical
position encoder. Six identical folding bit cells in cascade each give one bit. A 5-bit trim word
scales the reference so that full scale lands on 10 uA.

Status: **not signed off.** The last line of `signoff run` is SIGNOFF OPEN: rows below that are
not met stand in `signoff/pending` with their figures. Every figure names the run that made it
(section Runs).

## Pins

| pin | kind | what |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IIN | analog in | photodiode cathode; the photodiode (anode on VSS) sinks 0 to 10 uA out of this pin, held at 0.15 to 0.5 V by the input conveyor. Over-range up to 11 uA gives code 63 and harms nothing |
| IREF | analog in | 10 uA sourced into an NMOS diode; pin voltage at most VDD - 0.3 V |
| TRIM4..TRIM0 | digital in | static CMOS trim word; 10000 (16) is nominal |
| G5..G0 | digital out | static CMOS Gray word, G5 the MSB; each drives a kit cell input plus 50 fF |

## Operating conditions

| quantity | range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| input | 0 to 10 uA full scale (11 uA over-range) |
| reference | 10 uA into IREF |
| process corners simulated | tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C), ff_hot (1.32 V, 85 C), and 20 fixed-seed mismatch samples at ss_cold |

## Production trim

The word is chosen once per part, at 1.2 V and 27 C, and then held over supply and temperature
(`rastergray/trim.py`, `production_trim`).

1. The tester forces two input currents at each word it visits: I_LO = 62.65 LSB and
   I_HI = 63.35 LSB (9.789 and 9.898 uA, 1 LSB = 10 uA / 64). It approaches each from below and
   reads the output word at each.
2. Transition 63 rises with the word: by 0.64 to 0.67 LSB a word near the target at tt
   (`make trimcurve` on the second revision of the bit cell, not rerun on the third; 0.58 LSB
   from the DAC's unit alone). A bisection over the 32 words finds the last word that still
   reads 63 at I_HI. That takes at most six words, so at most twelve forced currents and twelve
   reads. Each forced current is read at the end of a static sweep that approaches it from
   0.25 LSB below I_LO (`Converter.read_codes`). At run AB it visited 5 words (10 forced
   currents) at every corner.
3. That word is the answer if it reads below 63 at I_LO: transition 63 then lies within 0.35 LSB
   of 63 LSB.
4. The trim fails, and the part is rejected, in these cases:
   - no word reads 63 at I_HI (transition 63 not found);
   - the found word also reads 63 at I_LO (a DAC step wider than the 0.7 LSB window);
   - the word is 0 or 31 (the end of the range).

The tests in `tests/test_trim.py` give the procedure converters with a known transition 63: a word
placed by hand, a range of reference errors, a DAC with a broken step, a converter that never
reaches code 63, and a word at each end of the range.

## Runs

- **run AD:** the clean-clone CI run at commit 91530ba (`.ci/run`, which runs `signoff run` on
  `signoff/rastergray.toml` and `signoff/rg_bitcell.toml`), with the third revision of the bit
  cell. The bit cell is drawn and extracted (capacitance only) in all six positions of the chain.
  The other blocks are simulated from their schematics, as the output says where it notes them.
  The static transfer is read by DC continuation in 1/32-LSB steps, with a window of transient
  staircase across each point that continuation cannot reach (`rastergray/sweep.py`). The
  converter's decks carry a 1 GOhm shunt from every node to ground (doc/failures.md, Cold
  operating points).
- **run AE:** the clean-clone CI run at commit 1568140 (2026-12-27, `.ci/run`, 4409 s), with the
  set-up of run AD: the commits between them change documents, the pending list, docstrings, a
  block bench, a test, a fault patch's line numbers and the merge's device order, and no device
  or net of the cells. The worst-case figure of each met row equals run AD's. Only the untrimmed
  figures are taken from it; in it the ramp of 6 of the 20 samples gave no figure (samples 1, 3,
  6, 7, 18 and 20; sample 1 by time-out).
- **sim B C:** `signoff sim signoff/rastergray.toml B --corner C -j 1` on the same tree, extracted
  cell.
- **records:** the make targets of `doc/records.md` (`make steplow`, `make tramp`,
  `make trimcurve`, `make staircase-halving`, `make mismatch100`), extracted cell.

## Results after trim

Rows of the specification and the project's own rows, each at every corner where it is judged.
The trim word is the one that the production trim chose (17 at tt, ss_cold and ss_hot, 16 at
ff_hot in run AD). "ext." is the extracted bit cell; the other blocks are schematic. "model" is
the Verilog-A model.

| row | limit | tt | ss_cold | ss_hot | ff_hot | judged on | status |
|---|---|---|---|---|---|---|---|
| codes in order (codes_tt, codes) | 64 | 64 | 64 | 64 | 64 | ext. | met |
| DNL | at most 0.8 LSB | 0.07 | 0.10 | 0.07 | 0.16 | ext. | met |
| INL (endpoint; no row) | - | 0.24 | 0.26 | 0.24 | 0.33 | ext. | - |
| hysteresis (no row) | - | 0.00 | 0.00 | 0.00 | 0.00 | ext. | - |
| mismatch yield (20 samples at ss_cold) | at least 18 of 20 | - | 15 of 20: samples 1, 2, 4, 5, 8 to 17 and 19 have no missing code; 3, 7 and 20 failed at a stair held at a cell's fold (a slow cycle), 18 at a window's cold operating point, 6 gave no figure (ended in a cold operating point's stepping); not measured | - | - | ext. | pending |
| mismatch yield, 100 samples at ss_cold (`make mismatch100`) | (the row: 18 of 20) | - | not rerun on the third revision (the second revision's record: 85 of 100) | - | - | ext. | not run |
| mismatch yield, estimate through the model (`make modelyield200`) | (the row: 18 of 20) | - | 188 of 200 (94 %); per-copy probability of a missing code 0.060 (2026-12-26, commit 91530ba) | - | - | model | pending (196 of 200) |
| settling, from zero / from full scale | at most 1000 ns | 531 / 438 | 513 / 413 | 686 / 517 | 796 / 558 | ext. | met |
| full-scale error, at (-20 C, 1.08 V) (-20 C, 1.32 V) (85 C, 1.08 V) (85 C, 1.32 V) | within +-1 LSB | +0.05, +0.20, +0.33, +0.48 | -0.17, -0.02, +0.11, +0.27 | (process ss: see ss_cold) | -0.39, -0.23, +0.05, +0.23 | ext. | met |
| power at 10 uA input | at most 1.0 mW | 0.492 | - | - | - | ext. | met |
| trim span, min(-low, high) | at least 12 % | 13.18 | 12.68 | 12.94 | 13.82 | schematic | met |
| conveyor loop phase margin (worst of 1 and 10 pF, 0 and 10 uA) | at least 45 deg | 62.4 | 62.2 | 68.6 | 64.8 | schematic (the conveyor) | met |
| loops: the reference mirror's and cell 1's regulated drains, worst phase margin | at least 45 deg | 64.3 | 53.5 | 64.0 | 65.7 | schematic | met |
| model against transistors (word 17 and word 16) | at most 0.25 LSB | 0.041, 0.049 | - | - | - | model, ext. | met |
| model INL over a long two-way ramp (stretch) | at most 0.5 LSB | 0.24 | 0.25 | 0.24 | 0.32 | model | met |
| stepped points (own) | 0 | 0 (6 windows) | 0 (7 windows) | 0 (2 windows) | 0 (5 windows) | ext. | met |
| stepped points in the 20 samples (own) | 0 | - | samples 3, 6, 7, 18 and 20 gave no figure (above); 0 in the others | - | - | ext. | pending |
| power-up word equals step word (own) | equal | 21/21 | 22/22 | 21/21 | 21/21 | ext. | met |
| noise, input-referred, 1 Hz..1 MHz (own, estimate) | at most 0.1 LSB rms | 0.0260 | 0.0261 | 0.0261 | 0.0273 | schematic | met |
| bit cell residue error (the cell's own configuration, commit 1cca464) | at most 1.0 % | 0.61 | 0.55 | 0.56 | 0.69 | ext. (cell alone) | met |

- **Full-scale error.** It is judged at the four extremes of supply and temperature for each
  process (tt, ss and ff), with the word trimmed at 1.2 V, 27 C for that process. The ss row lists
  them under ss_cold, and the ff row under ff_hot.
- **The point at ss, 1.32 V, -20 C** read no value before this release: a node of the selector
  bias's start-up, held only by two off devices, stalled every DC point there (`doc/failures.md`,
  Start-up). With one boost device it reads -0.58 LSB.
- **Windows of staircase.** Where DC continuation cannot reach a point (a comparator swinging
  rail to rail in one step), the sweep crosses it by stairs of 1/32 LSB held until every node has
  settled, from a start that agrees with the continued sweep within 1 mV, to an end where DC
  continuation resumes from a state that agrees within 1 mV (architecture, Benches and figures).
  No reported point comes from gmin or source stepping. The release before read the ss_cold,
  ss_hot and ff_hot ramps as void, and at ss_hot gmin stepping had landed on wrong codes at
  7.03 uA (DNL 41.9 LSB); the staircase reads one clean code change there.

## Untrimmed figures (word 16, nominal)

At tt, 1.2 V, 27 C, with the trim word left at 16 (the transistors' two-way ramp that the bench
model runs at word 16, run AE, extracted bit cell and schematic other blocks; `make plots` prints
it from the run folder):

| figure | up sweep | down sweep |
|---|---|---|
| full-scale error, T63 - 63 LSB | -0.39 LSB | -0.39 LSB |
| DNL | 0.06 LSB | 0.06 LSB |

The same bench's ramp at word 17, the word that the production trim chose, reads T63 at
63.23 LSB both ways (+0.23 LSB; run AE), so the word moves T63 by 0.625 LSB here. The second
revision's untrimmed figures (run AB) do not hold for this cell. The untrimmed figures at the
other corners are not run.

## Plots

- `doc/ds_linearity.png`: the transfer, DNL and INL against the code at each corner, both sweep
  directions (run AD, bench ramp; `make plots`).
- `doc/ds_steps.png`: the decoded word after the two steps to the centre of code 32, at each
  corner (run AD, bench step).
- `doc/ds_trim.png`: transition 63 against the trim word at tt, with the tester's window
  (`make trimcurve`; the second revision's run, not rerun on the third).
- `doc/rg_bitcell_layout.png`: the bit cell's layout (`make layout-png`; `doc/layout.md`).

![linearity](ds_linearity.png)

![steps](ds_steps.png)

![trim](ds_trim.png)

![layout](rg_bitcell_layout.png)

## Noise (estimate)

An estimate from `.noise`, not a simulation of the conversion (devices are silent in a
transient). The bench noise runs it on the whole macro at the nominal word, with the photocurrent
at 5 uA (the MSB's fold, transition 32). It takes the voltage between cell 1's fold node A and
the comparator's reference VAX, referred to the photocurrent and integrated over 1 Hz to 1 MHz.
The result is 0.026 LSB rms at tt, ss_cold and ss_hot and 0.027 LSB rms at ff_hot (run AD),
against 0.1 LSB rms.

## Area

The bit cell is 349.5 x 90.3 um, 31,564 um2 (signoff's `rg_bitcell.area_um2` in run AD), so the
six cells take about 0.189 mm2. The other blocks are not drawn yet.
The architecture's budget for a cell was 10,000 um2 (R7); the drawn cell is 3.1 times that. Its
row-and-channel wiring plan gives the Metal3 track channels about a third of the cell's height
(`doc/layout.md`). The area is listed in `signoff/pending`.

## Power

The row power is judged on the bench power: 0.492 mW at tt, 1.2 V, 10 uA input, after trim (run AD), against 1.0 mW. The table below gives each block's supply
current at full-scale input (10 uA), nominal word, from one operating point (bench power_table,
`sim power_table C`, extracted cell). The macro's own power excludes the bench's IREF source and
the output loads.

| block | tt (uA) | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| rg_conveyor | 29.5 | 29.4 | 29.4 | 29.5 |
| six rg_bitcell | 307.7 | 298.9 | 302.3 | 331.3 |
| rg_selbias | 8.4 | 7.9 | 8.1 | 8.8 |
| rg_refmirror | 27.2 | 26.9 | 26.9 | 27.4 |
| rg_trimdac | 4.2 | 4.2 | 4.2 | 4.2 |
| total | 376.9 | 367.3 | 370.8 | 401.3 |
| macro power (uW) | 452 (1.2 V) | 397 (1.08 V) | 400 (1.08 V) | 530 (1.32 V) |

(`signoff sim signoff/rastergray.toml power_table --corner C` at commit 5ebc47e, the devices of
run AD, whose cell differs only in its wiring; the third revision's cells draw 4 to 6 uA more each than the second's, mostly the two
amplifiers' 2 uA tails.)

Against the internal scale k (R18): this design has k = 1. The cells' references, floors and
residue currents, and the reference mirror's sinks, scale with k. At k = 2 nearly all of it would
double, to about 0.87 mW at tt (the cell header's power table). That figure is scaled from this
table, not simulated.

## Model

`model/rastergray.va` holds the conveyor's gain and offset, six cells (each with its doubling
gains, reference, fold round-off and comparator offset), and IREF_eff against the word. The
bench model measures each parameter from block benches at the corner, in the same run. At tt it
compares the model with the transistors at the word that the procedure chose, and at word 16
(`doc/model.md`): 0.041 LSB at word 17 and 0.049 LSB at word 16, against 0.25 LSB (run AD). The
model's INL over its long two-way ramp is 0.24, 0.25, 0.24 and 0.32 LSB at tt, ss_cold, ss_hot
and ff_hot.

