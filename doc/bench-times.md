# Bench times of one whole run

These times come from run AA: the clean-clone CI run of 2026-12-25 at commit b9f8ee9 (`.ci/run`,
8 cores, up to 8 runs at once). It ran `signoff run` whole on `signoff/rastergray.toml` and then
on `signoff/rg_bitcell.toml`, with the bit cell extracted in all six positions. Each time is read
off a run folder's first and last file times.

- **CI total:** 1295 s (22 minutes), with both configurations ending SIGNOFF OPEN, against the 30
  minutes aimed at. The converter's rows took 1065 s and its two planted faults 182 s, side by
  side (the ramp at tt on the ratio slip's copy, the bench model at tt on the model fault's); the
  bit cell's configuration took under a minute.
- **Against run Z** (1972 s at commit dd1ac14): the fullscale point at ss, 1.32 V, -20 C no longer
  runs to its 10-minute time-out (the selector bias's start-up, `doc/failures.md`), and every
  fullscale point takes 64 to 80 s.
- **Thread time:** the rows used about 126 thread-minutes in all. The ramps took 92 of them; the
  ss_cold samples' stepped points each cost seconds of gmin stepping on the extracted cell.

| bench | runs | each (s) | DC points a run | notes |
|---|---|---|---|---|
| ramp | 4 corners + 20 samples at ss_cold | 114 to 453; 5546 in all | 4524 | the production trim (10 forced currents, 5 words), then one two-way sweep of 2 x 2262 points at 1/32 LSB. The slow runs are the samples with many stepped points |
| fullscale | 12 (3 processes x 4 points) | 64 to 80 | - | trim, then a search of 63 LSB +- 2 LSB at the point |
| model | 4 | 31 to 206 | - | block benches; at tt also the transistors' two ramps (words 17 and 16) |
| step | 4 | 112 to 121 | - | trim, locate code 32, two transients |
| powerup | 4 | 47 to 51 | - | a 10 us supply ramp, then a step, in one run |
| power | 1 | 80 | - | trim and a 10 uA transient |
| noise | 4 | 9 to 13 | - | one operating point and .noise |
| loops | 4 | 7 to 11 | - | six loop breaks, two AC runs each |
| trim | 4 | 3 to 4 | - | three operating points |
| stability | 16 | under 1 | - | two AC runs |
| cell (rg_bitcell.toml) | 4 | about 3 each (12 s the row) | 2202 | two-way sweep of one cell, Magic's netlist as extracted |

The bench power_table has no row and is not run by `signoff run`; its figures in the datasheet come
from `signoff sim ... power_table`. The records (`doc/records.md`), `make nodetable` and
`make modelyield200` run outside CI.
