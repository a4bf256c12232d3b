# The converter's model

`model/rastergray.va` is the converter as its equations, in Verilog-A for OpenVAF and ngspice
(`make model` compiles it to `build/model/rastergray.osdi`). The command bench `model`
(`rastergray/model.py`, `python3 -m rastergray model`) fills it from block benches run at the
corner, runs its long two-way ramp, and at tt compares it with the transistors. It serves the rows
model_match (tt) and model_inl (stretch, every corner).

## What the model holds

Pins as on the macro, less IREF (the bench's 10 uA; what reaches each cell is a parameter):
VDD, VSS, IIN, TRIM4..TRIM0, G5..G0. All currents are totals with their floors, as the blocks
carry them.

- **Conveyor.** x1 = gain iph + offset. The offset holds the standing current Is (about 1.5 uA).
  IIN sits at vin and moves by rin per A (cosmetic: no figure depends on it).
- **Reference against the trim word.** IREF_eff,k(w) = IREF_eff,k(16) (1 + (w - 16) d), with d
  the measured change a word below 16 (dac_lo) and above it (dac_hi).
- **Six cells.** Cell k is a current-mode block scaled by its reference. With u = x / IREF_eff,k
  and t = u - fold:
  - below the fold, y / IREF_eff = peak + glo t + hlo t^2 + klo t^3 (ideally peak + 2 t);
  - past the fold, y / IREF_eff = peak - ghi t + hhi t^2 + khi t^3 (ideally peak - 2 t);
  - the output is the smooth minimum of the two, with the shortfall `round` at the fold. This is
    the architecture's r_k = min(2 r, 2 Iref - 2 r), with the floors, both doubling gains, their
    bow and the reference as measured;
  - it is held above the clamp `ymin`, with its softness `clampw`. Beyond the fitted range each
    branch goes on along its tangent;
  - the bit is high once x passes IREF_eff fold + os, where os is the comparator's offset
    against the fold, through a steep tanh (10 pA wide), so that a DC sweep converges.
  - The cells showed no hysteresis (below 0.01 nA at every corner run), and the model has none.
- No cross, timer, transition, idtmod or absdelay is used: the model is DC and
  continuous-time only.

## How each parameter is measured (bench `blocks`, written by the Python)

The deck is `model_blocks.sp` in the run folder. It holds the macro's blocks with the residue
links cut. It uses the transistor netlists that the other benches simulate: signoff's netlist
holds rg_bitcell, extracted in the converter's configuration, and the other leaf blocks come from
ip/. The reference mirror, the trim DAC and the selector bias are the real ones. One swept
current x is copied by F sources:

- into the conveyor's input, as a photodiode (rg_pd) sinking x out of IIN;
- into each cell's input, cell k getting x + (k - 1) 20 nA. The six identical cells would
  otherwise flip on the same sweep point, and such a point needed gmin stepping.

The conveyor and every cell drive a cell input (rg_term) through a 0 V meter. Each cell's RA and
RB reach their own sinks through 0 V meters, and each G drives the output load.

| parameter | analysis | how |
|---|---|---|
| conv_gain, conv_offset | coarse sweep, x 0 to 14 uA in 50 nA steps | least-squares line of the conveyor's output over iph = 0 to 11 uA |
| vin, rin | the same | line of V(IIN) |
| ck_iref | operating point at word 16, x = 3 uA | (I(RA) + I(RB)) / 2 of cell k |
| dac_lo, dac_hi | operating points at words 0, 16, 31 | the mean of the twelve sinks' changes a word |
| ck_glo .. ck_khi, ck_fold, ck_peak | coarse sweep | cubic fits of each branch: below the fold from 0.14 IREF_eff of input; past it until the output falls to 0.15 IREF_eff; 0.03 IREF_eff either side of the flip left out. The fold is where the fits meet. They are refitted four times to the data less what the round-off and the clamp add |
| ck_round | fine sweep up, 2 nA steps, 0.2 uA across the flips | the fitted peak less the output measured at the fold |
| ck_ymin, ck_clampw | coarse sweep past full scale | the least output; the softness that fits the points past the upper branch's end best |
| ck_os | fine sweep up | where G passes VDD / 2, less the fold |
| hysteresis (printed, not in the model) | fine sweep down | the up flip less the down flip |

The benches run at 1.2 V and 27 C for the model's own trim, and again at the corner's supply and
temperature for its ramp; at tt these are one run. Every analysis prints its phase line (temper
and supply read back from the simulator). A run takes about 25 s a set of conditions.

## The model bench

1. At tt only, the transistors run first. The production trim procedure runs on them
   (rastergray.trim.production_trim, 1.2 V, 27 C: two forced currents a visited word). Then the ramp bench's two-way static sweep (0 to
   11.02 uA and back, 1/32 LSB) runs at the word that the trim chose and at word 16 (R10).
2. Block benches, as above.
3. The model is loaded with the trim's parameters. The same trim procedure runs on it, each read
   a two-point model sweep through the tester's two currents, and chooses the word.
4. The model is loaded with the corner's parameters. At that word it runs the long two-way
   ramp: 0 to 11.02 uA and back, 1/256 LSB steps, 18,049 points a direction, under a second in
   all. Bits are decided at VDD / 2, transitions and the endpoint INL as in
   rastergray.linearity. It prints `inl_max_lsb`, `model_dnl_max_lsb` and `model_trim_word`.
5. At tt the model's two-way ramps run at the transistors' word and at word 16. It prints
   `match_chosen_lsb` and `match_w16_lsb`: the largest difference of the 63 transitions, both
   directions. `match_lsb` is the larger of the two.

The bench fails (exits non-zero) on any ngspice error, a model point needing stepping, a flip or
transition not found, a fit that finds no fold, or the model's trim failing. Files it leaves in
the run folder: the block deck and its raw sweeps (`model_blocks_*.json`), each model deck with
its parameters (`model_*.sp`, `model_*.json`), and at tt both sets of transitions
(`model_match.json`).

## Figures

In run Z (the clean-clone CI run at commit dd1ac14, production trim with two forced currents):
match_lsb 0.0215 at tt; inl_max_lsb 0.233 (tt), 0.181 (ss_cold), 0.154 (ss_hot), 0.429 (ff_hot);
the model fault caught (the faults check passed). The table below is the first cut's, made
before the trim procedure changed; the figures are the same.

Runs of `signoff sim` on a copy of `signoff/rastergray.toml` with the bench entry added
(`/tmp/rg_model.toml`: the converter's configuration with the extracted rg_bitcell, plus
`[[bench]] name = "model"`), one ngspice thread a run, on the working tree at commit 8689e3b with
this work not yet committed (2026-12-25). The extraction is C-only, so the DC figures equal those of the
schematic: a development run on the schematic at tt gave the same figures to four digits.

| corner | inl_max_lsb | model_dnl_max_lsb | model trim word | match_lsb (chosen word / word 16) | run time |
|---|---|---|---|---|---|
| tt | 0.233 | 0.198 | 17 | 0.0215 (0.0215 at word 17 / 0.0215 at word 16) | 324 s |
| ss_cold | 0.181 | 0.077 | 17 | not run (tt only) | 63 s |
| ss_hot | 0.154 | 0.099 | 17 | not run | 65 s |
| ff_hot | 0.429 | 0.355 | 17 | not run | 58 s |

At tt the transistors' trim chose word 17, as the model's did. The largest difference is
0.0215 LSB in both directions: at T52 at word 17, and at T58 (up) and T31 (down) at word 16. The
run time at tt is the whole bench. It is mostly the transistors: their trim, then two two-way
ramps, 9,901 DC points in 291 s, of which 4 points needed gmin stepping (printed, not voided).
The block benches took 26 s at tt and 51 to 70 s at the other corners (two sets of conditions).
The cells' hysteresis printed as 0.00 nA everywhere (fine sweeps of 2 nA steps, flips
interpolated).

The cells' parameters from these runs (cell 1; cells 2 to 6 agree within 0.0001 in fold, 0.004
in gain, 1 nA in round-off and 0.5 nA in offset):

| conditions | IREF_eff (word 16) | fold | peak | gain below / past | round-off | comparator |
|---|---|---|---|---|---|---|
| tt | 9.977 uA | 0.6502 | 1.1532 | 2.010 / 2.033 | 42 nA | -5.0 nA |
| ff_hot (85 C, 1.32 V) | 10.043 uA | 0.6477 | 1.1627 | 2.053 / 2.039 | 138 nA | +8.2 nA |

The conveyor's gain at tt was 0.99933 and its offset 1.5518 uA, on a line within 1.0 nA.
IREF_eff of cell 1 was 8.548, 9.977 and 11.318 uA at words 0, 16 and 31.

**Planted fault** `tests/faults/cell_reference_wired_twice.patch` (cell 6's RB on R6A at the
level above). The same bench at tt was run on a patched copy of the project. The transistors'
trim read T63 0.66 LSB higher than without the patch and chose word 16. The model, which does not
see the level above, kept its figures. match_lsb was 0.6895 (at words 16 and 16) against 0.0215
without the patch, in 199 s; the row's limit is 0.25.

**Development runs (not the bench's):**
- The first fit refitted nothing: cubic branches away from the fold, round-off and clamp added
  on top. On the schematic at tt it gave match_lsb 0.080 (0.072 at word 17). Its transitions
  lay 0.06 LSB low at T1 and 0.07 LSB high at T63.
- With that first fit, cells measured at word 24 and at word 16 were compared at tt, both
  scaled to word 24 by IREF_eff. The two models' transitions differed by up to 0.05 LSB, near
  T63: a gain-like error, which leaves the endpoint INL alone.

## Yield estimate through the model: `make modelyield200`

**Third revision** (the circuit of run AD). Run: `JOBS=6 make modelyield200`, 2026-12-26, commit
91530ba, extracted bit cell, about 70 minutes (6 at once, the first 10 minutes beside run AD's
last benches); the table is doc/modelyield.md.

| figure | result |
|---|---|
| samples with no missing code | **188 of 200 (94 %)**, against at least 196 (R23) |
| samples with a missing code | 10 |
| runs that failed | 2 (seeds 21 and 48: the model's ramp did not cross a transition one way, so no DNL; counted as failed, not as passes) |
| per-copy probability of a missing code (R28) | **0.060**, over the 198 completed runs; almost all of it at codes 31 and 32 (mean width 0.92 and 0.94 LSB, sigma 0.49 LSB each: P 0.031 and 0.028), then 0.0001 each at codes 15, 16, 47 and 48 |
| model DNL, worse direction | median 0.38 LSB; 28 of 198 above 0.8 LSB |
| model INL (endpoint) | median 0.61 LSB |
| trim word chosen | 13 to 20 (66 samples at 17) |

Reading: the third revision's matched ratios (1.3 / 2.0 / 2.7 % below the fold, above it and at
full scale, against 0.9 %) leave the MSB's pair of codes, 31 and 32, with a width sigma of 0.49
LSB; a copy misses a code about 6 times in 100, so a 128-channel chip still does not yield, and
the row's 18 of 20 holds about 88 times in 100 at this rate (binomial). The second revision read
171 of 200 (85.5 %). Listed in signoff/pending (bitcell-model-yield, bitcell-matching-budget).

**Second revision** (for comparison):

The bench model runs on 200 fixed-seed mismatch samples at ss_cold (seeds 1 to 200, one process
and one run folder a sample, rastergray/mc.py). In each sample the block benches run on that
sample's transistors (every block of the macro carries the same draw), fill the model at the trim's
conditions (ss, 1.2 V, 27 C) and at the corner's (1.08 V, -20 C), the production trim runs on the
model, and the model's two-way ramp at the corner gives `model_no_missing` (0 also where the trim
fails, as in the ramp bench). The block benches' fine window covers every cell's flip, which
mismatch moves by more than the 20 nA stagger.

Run: `make modelyield200` with 4 jobs, 2026-12-25, commit f22d948, extracted bit cell, 61 minutes
(about 55 s a sample); the table is doc/modelyield.md.

| figure | result |
|---|---|
| samples with no missing code | **171 of 200 (85.5 %)** |
| samples with a missing code | 29 (3 of them with no DNL at all: a transition not crossed one way) |
| model DNL, worse direction | median 0.74 LSB, largest 1.93 LSB; 94 of 197 above 0.8 LSB |
| model INL (endpoint) | median 1.02 LSB |
| trim word chosen | 12 to 22 (42 samples at 17) |
| block points that needed stepping | 0 to a few a sample (printed; they do not void the estimate) |

Reading:

- **Against the row.** mismatch_yield asks for at least 18 of 20 samples with no missing code.
  At 85.5 % a set of 20 samples meets it with a probability of about 0.43 (binomial). The cell's
  matched ratios were estimated at 1.6 % below the fold and 3.4 % past it against the 0.9 %
  budget (rg_bitcell header), and the model confirms the shortfall.
- **The trim absorbs the reference's spread** (words 12 to 22, 0.9 % a word), but not the cells'
  own gain and fold errors, which set the DNL.
- **What the estimate leaves out.** The model is DC. It is an estimate: the model's fit residues
  (a few nA) and the stepped block points enter it. Since the static sweeps cross the points that
  DC continuation cannot reach by the transient staircase, the transistors give their own figure:
  85 of 100 samples at ss_cold (`make mismatch100`, doc/records.md), and 17 of 20 for the row (run
  AB); the two estimates agree.

## Misses and limits

- **Compared only at tt.** The model meets the transistors only at tt, which is the row. The INL
  figures at ss_cold, ss_hot and ff_hot come from the model alone.
- **ff_hot's round-off has another shape.** At ff_hot (85 C, 1.32 V) the fold's round-off is
  138 nA. The model's smooth minimum (a hyperbola) does not have the measured shape there: the
  fitted cell misses the block bench's output by up to 23 nA below the fold, against 5 nA at tt.
  The ff_hot INL, 0.43 LSB, is the least certain figure.
- **Other words by scaling.** The cells are measured at word 16 only, and other words come from
  scaling by IREF_eff. A development check at word 24 put the cost at up to 0.05 LSB near T63
  (see above). The words compared at tt (16 and 17) are one word apart.
- **No point of the transistors' ramps comes from stepping.** They use the ramp bench's static
  sweep, with a window of transient staircase where DC continuation fails (one window at tt in
  run AB, named in doc/bench-times.md), and the bench fails if a reported point came from
  stepping. In the first runs, before the staircase, 4 of 9,901 points needed gmin stepping and
  were printed, not voided.
- **Only the larger direction is printed.** match_chosen_lsb and match_w16_lsb are the larger of
  the two sweep directions. At tt the two directions gave the same figure.
- **The model has no IREF pin, no supply current and no dynamics.** It is DC only, so the
  settling, power and power-up rows stay on the transistors.
- **The model is built by `make model`** (part of `make check`) before the bench, which fails on
  a missing or stale OSDI; the bench and the model fault are entries of signoff/rastergray.toml.
