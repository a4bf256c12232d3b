# Records outside CI

Long runs that the design review asks to be recorded, with their results, failures included. Each
is a make target on the drawn bit cell (extracted, `make layout`), with the corner headers of
`rastergray/deck.py` (typical passives), one ngspice thread a run.

## Transient ramp and its rate-halving run (R1): `make tramp`

The photocurrent ramps from 29.5 to 34.5 LSB and back at tt, across the MSB's fold, where a
comparator decides on the least overdrive. It runs at a rate and then at half of it (0.02 and 0.01 LSB/us in `make tramp`; 0.2
and 0.1 LSB/us in the first run), after the production trim (word 17). The transitions read off
the transient's word are compared, each direction with itself. R1's test is that halving the rate moves no transition by more than
0.03 LSB.

| run | result |
|---|---|
| `python3 -m rastergray.records tramp --rate 0.2` (tt, 0.2 and 0.1 LSB/us, word 17), 2026-12-25 | **fails**: halving the rate moves the up transitions T30..T34 by +0.065 to +0.098 LSB, and the down ones by -0.089 to -0.167 LSB, against 0.03 |
| `make tramp` = `python3 -m rastergray.records tramp --rate 0.02` (tt, 0.02 and 0.01 LSB/us, word 17), 2026-12-25, code at commit 53abf31 on the extracted cell of that commit, 40 minutes | **passes**: halving the rate moves the up transitions T30..T34 by +0.008 to +0.012 LSB and the down ones by -0.011 to -0.019 LSB; largest 0.019 LSB against 0.03 |

- **Cause of the first run's failure.** That run took about 6 minutes. In one run the up and down transitions lie 0.3 to 0.5
  LSB apart: T32 reads 32.12 LSB up and 31.71 LSB down at 0.2 LSB/us, and 32.04 and 31.83 LSB
  at 0.1 LSB/us. That is R1's point: a comparator deciding on a slope S trips about sqrt(2Q/S) late, 1.6 us at 0.2 LSB/us (31 nA/us) for Q = 39 fC. That lag scales with the square
  root of the rate, so halving the rate moves each transition by about 0.3 of the lag.
- **What passes.** At 0.02 LSB/us (250 us a direction) and 0.01 LSB/us the largest shift is
  0.019 LSB, 7 to 9 times smaller than at 0.2 LSB/us, more than the square root of ten (3.2)
  that the lag's law alone predicts. The two directions still lie 0.025 to 0.033 LSB apart at
  0.01 LSB/us (T32: 31.970 up, 31.937 down), the lag that remains. The run took 40 minutes, so `make tramp`
  now runs at this rate (`--rate 0.02`).
- **The static transfer.** It comes from the DC sweeps of the bench ramp. Their hysteresis is 0 at
  tt.

## The transient staircase's halving test (R1, R29): `make staircase-halving`

The static sweeps cross each point that DC continuation cannot reach by a window of transient
staircase (`rastergray/sweep.py`): stairs of 1/32 LSB with 10 ns edges, each held at least 1 us
and then until no saved node moves more than 0.1 mV in 250 ns. To read every transition through
the staircase, this record forces a window across each code change that a locating DC sweep finds,
both ways (126 windows a run, about 1,010 stairs), after the production trim (word 17), at tt and
at ss_hot, once at the full hold and once with the hold's least time, its extensions and its
settling span halved (0.5 us, 0.25 us, 125 ns). R1's test for the staircase: halving the hold
moves no transition by more than one stair (1/32 LSB).

| corner | full hold | half hold | largest shift | result |
|---|---|---|---|---|
| tt | 126 windows, 1,008 stairs, 1,816 s in windows | 126 windows, 1,008 stairs, 1,912 s | 0.0000 LSB (all 126 transitions read alike) | **passes** |
| ss_hot | 126 windows, 1,011 stairs, 1,694 s | 126 windows, 1,011 stairs, 1,784 s | 0.0000 LSB | **passes** |

Run: `make staircase-halving`, 2026-12-25, commit fae503e, extracted bit cell, the four runs at
once beside `make mismatch100` (so the seconds are under load); 35 minutes.

- **Against the DC sweep.** Every transition that the forced windows read equals, to the grid
  point, the one that the ramp bench read at the same word at tt and at ss_hot, both ways (runs
  of `python3 -m rastergray.sim` made the same day before commit bafbedd, word 17; at tt its
  sweeps had no window, at ss_hot four): where DC continuation succeeds, the staircase and the
  DC sweep agree.
- **A first attempt that ran out of memory.** The first start of this record saved every node of
  every analysis and kept every plot; after about 100 windows a run held 12 GB and three of the
  four runs were killed. Each analysis now drops the plots before it (`Converter.fresh`): a
  whole sweep with its windows stays under 300 MB.

## Step from 10 uA at the word below the chosen one (R4): `make steplow`

The production trim at the corner's process, 1.2 V and 27 C, chooses word 17 at every corner. The
centre of code 32 is found at that word, at the corner's supply and temperature. The word is then
set one lower (16), where full scale sits lowest and 10 uA lies furthest over range, and the
photocurrent steps from 10 uA to that centre. The settling time is read as the bench step reads
it; the limit is 1000 ns.

| corner | centre of code 32 (LSB) | settle from 10 uA at word 16 (ns) | result |
|---|---|---|---|
| tt | 32.547 | 466.9 | passed |
| ss_cold | 32.234 | 877.3 | passed |
| ss_hot | 32.578 | 553.6 | passed |
| ff_hot | 32.859 | 562.1 | passed |

Run: `make steplow`, 2026-12-25, on the extracted bit cell.

- **A first run that failed, and why.** It read 3200 ns (the whole window) at tt. The record's
  trim had left the converter at the last word that the bisection visited, not at the chosen one,
  so code 32's centre was found at another word. After the fix (the record sets the chosen word
  before its search), the run above passed.
- **The tramp table above** was run after the same fix.

## Transition 63 against the trim word: `make trimcurve`

**The second revision's run.** It ran on 2026-12-25 (recorded at commit dd1ac14) on the second
revision of the bit cell and was not rerun on the third, the shipped one: its figures do not hold
for the shipped cell. The shipped cell's T63 at words 16 and 17, from the bench model's ramps in
run AE, are in the rastergray datasheet, section Untrimmed figures.

T63 at each of the 32 words at tt, 1.2 V, 27 C, on the extracted cell, read by static sweeps. It
runs from 51.95 LSB at word 0 to 72.22 LSB at word 31, and reads 62.42 LSB at word 16 and 63.06
LSB at word 17. The step is 0.64 to 0.67 LSB near the target (62.42 - 61.75 at word 15,
63.70 - 63.06 at word 18).

The production trim chose word 17 after visiting 5 words (10 forced currents, 10 reads). The plot
is `doc/ds_trim.png` (`make plots`).

## Mismatch run of 100 samples at ss_cold (R7): `make mismatch100`

**Not rerun on the third revision of the bit cell.** The table and figures below are the second
revision's (run of 2026-12-25). Two runs on the third revision were started in its session and
stopped: the first when the cell's amplifiers were changed for settling, the second when cold
operating points of the whole converter were found to fail every stepping (doc/failures.md, Cold
operating points), which made a sample's trim alone take over 20 minutes. The third revision's
transistor yield in this session is the row's own 20 samples (run AD; README). In the session of
2026-12-26 it was not started: the row's samples took 15 to over 30 minutes each in run AD (8 at
once), so 100 samples would take about four to six hours on this machine's 8 cores, longer than
the session had left after tracing the limit cycle at a fold, and three of the row's 20 samples
still end at such a cycle. Listed in signoff/pending (mismatch100-third-revision).


The ramp bench (production trim at ss, 1.2 V, 27 C, then the two-way 1/32-LSB static sweep at
1.08 V, -20 C, each point DC continuation or a stair of a window of transient staircase) on 100
fixed-seed mismatch samples (seeds 1 to 100 of the project's own headers; seeds 1 to 20 are the
draws of signoff's 20 samples: each gives the same trim word and figures as signoff's sample of
that number), one process a sample, 8 at once, extracted bit cell. Run: 2026-12-25,
started at commit fae503e, 93 minutes (the first 35 beside `make staircase-halving`); the table
is doc/mismatch100.md.

| figure | result |
|---|---|
| samples with no missing code (the row's figure) | **85 of 100** |
| runs that failed (a window that could not start or end in agreement, a time-out) | 0 |
| stepped_points | 0 in every sample |
| windows of staircase a sample | 0 to 16, median 7 (704 in all; none resumed from a new DC analysis) |
| stairs a sample, and their time | 0 to 413 stairs, median 212; 0 to 421 s, mean 181 s |
| time a sample | 138 to 989 s, median 382 s (under load) |
| codes in order | 64 in 85 samples, 63 in 2, 62 in 13 |
| DNL of the worse direction | at most 0.8 LSB in 61 samples; 2 samples give none (a transition not crossed one way) |
| trim word chosen | 13 to 22 (23 samples at 17) |

- **Two estimates of one yield.** From the transistors, 85 of 100 samples have no missing code
  (85 %); from the model, 171 of 200 (85.5 %, `make modelyield200`, doc/model.md). The row asks
  for 18 of 20: at 85 % it holds about 40 times in 100 (binomial), so the row stays pending; the
  cell's matched ratios (1.6 % below the fold and 3.4 % past it against 0.9 %) are the cause.
- **Sample by sample.** Both runs use seeds 1 to 100, but their decks are not the same: the
  model's block benches instantiate the blocks in another order, so a seed draws other device
  values there. The trim word agrees in 12 of 100 seeds, and the two verdicts agree in 71 of the
  99 seeds that both read (68 pass in both, 3 miss in both, 16 pass on the transistors only, 12
  in the model only), which is what two independent draws at 85 % and 81 % give (0.85 x 0.81 +
  0.15 x 0.19 = 0.72). So only the two yields compare, not the samples.
- **Where the windows were.** Near every comparator flip where DC continuation failed, and in most
  samples at and past full scale, where a window carries on until the output node MD of a cell
  whose Q is clamped agrees with the DC solution again (doc/failures.md, The transient
  staircase). The carried windows are the long ones (up to about 200 stairs).
- **The first 100-sample run** (commit 81b7b19, the DC sweep alone) read 0 of 100: 99 samples were
  void by R1 (1 to 26 stepped points), and the one without stepping missed a code.
