# Bench times of one whole run

These times come from run Z: the clean-clone CI run of 2026-12-25 at commit dd1ac14 (`.ci/run`,
8 cores, up to 8 runs at once). It ran `signoff run` whole on `signoff/rastergray.toml` and then
on `signoff/rg_bitcell.toml`, with the bit cell extracted in all six positions. Each time is read
off a run folder's first and last file times.

- **CI total:** 1972 s (33 minutes), with both configurations ending SIGNOFF OPEN. The converter's
  rows took 1729 s and its planted fault 189 s (bench model at tt on the patched copy); the bit
  cell's configuration took under a minute. A later clean-clone run at commit 5b3cf56 took 1784 s
  with the same figures.
- **Against the aim.** 33 minutes is over the 30 aimed at (`signoff/pending`, ci-time).
  - The ss_cold mismatch samples have 1 to 25 stepped points each, and each stepped point costs
    seconds to minutes of gmin stepping on the extracted cell.
  - The fullscale point at ss, 1.32 V, -20 C runs to its 10-minute time-out.
  - Without the layout, the previous release's CI took 774 to 819 s on the schematic.
- **Thread time:** the rows used about 192 thread-minutes in all. The ramps took 139 of them.

| bench | runs | each (s) | DC points a run | notes |
|---|---|---|---|---|
| ramp | 4 corners + 20 samples at ss_cold | 179 to 776; 8354 in all | 4524 | the production trim (10 forced currents, 5 words), then one two-way sweep of 2 x 2262 points at 1/32 LSB. The slow runs are the samples with many stepped points |
| fullscale | 12 (3 processes x 4 points) | 80 to 596 | - | trim, then a search of 63 LSB +- 2 LSB at the point; ss, 1.32 V, -20 C ran to its time-out |
| model | 4 | 39 to 300 | - | block benches; at tt also the transistors' two ramps (words 17 and 16) |
| step | 4 | 142 to 159 | - | trim, locate code 32, two transients |
| powerup | 4 | 59 to 67 | - | a 10 us supply ramp, then a step, in one run |
| power | 1 | 104 | - | trim and a 10 uA transient |
| noise | 4 | 13 to 18 | - | one operating point and .noise |
| loops | 4 | 9 to 16 | - | six loop breaks, two AC runs each |
| trim | 4 | 4 to 5 | - | three operating points |
| stability | 16 | under 1 | - | two AC runs |
| cell (rg_bitcell.toml) | 4 | 9 to 14 | 2202 | two-way sweep of one cell, Magic's netlist as extracted |

The bench power_table has no row and is not run by `signoff run`; its figures in the datasheet come
from `signoff sim ... power_table`.
