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

T63 at each of the 32 words at tt, 1.2 V, 27 C, on the extracted cell, read by static sweeps. It
runs from 51.95 LSB at word 0 to 72.22 LSB at word 31, and reads 62.42 LSB at word 16 and 63.06
LSB at word 17. The step is 0.64 to 0.67 LSB near the target (62.42 - 61.75 at word 15,
63.70 - 63.06 at word 18).

The production trim chose word 17 after visiting 5 words (10 forced currents, 10 reads). The plot
is `doc/ds_trim.png` (`make plots`).

## Mismatch run of 100 samples at ss_cold (R7): `make mismatch100`

The ramp bench (production trim at ss, 1.2 V, 27 C, then the two-way 1/32-LSB sweep at 1.08 V,
-20 C) on 100 fixed-seed mismatch samples (seeds 1 to 100 of the project's own headers, which are
not the draws of signoff's 20 samples), one process a sample, 7 at once, extracted bit cell.
Run: 2026-12-25, commit 81b7b19, 59 minutes; the table is doc/mismatch100.md.

| figure | result |
|---|---|
| samples with no missing code (the row's figure) | **0 of 100** |
| samples void by R1 (a point that needed stepping) | 99, with 1 to 26 stepped points (median 9.5) |
| samples with no stepped point | 1 (seed 8), which misses a code (DNL 1.0 LSB) |
| DNL of the worse direction, void runs included | at most 0.8 LSB in 42 of 98 samples, under 1 LSB in 47; 2 samples gave no DNL (a transition not crossed one way) |
| trim word chosen | 13 to 22 (23 samples at 17) |

- **Reading.** The row cannot be read from the transistors while the sweeps need stepping: a
  stepped point can land on a wrong code (the spikes of the void runs), so the DNL column of a
  void run is no yield figure either, and its 47 of 98 under 1 LSB is not set against the
  model's estimate of 171 of 200 (doc/model.md). The cause is that of the pending rows
  stepped_points and mismatch_yield.

