# Bench times of one whole run

These times come from the CI run of 2026-12-25 in a clean clone, at commit 3d7c356. That run is
`.ci/run`, which runs `signoff run signoff/rastergray.toml` whole, on the schematic, with 8
cores and up to 8 runs at once. Each time is read off a run folder's first and last file times.

- **CI total:** 774 s, with `make check` ending SIGNOFF OPEN. The rows took 769 s and the planted
  fault 3 s (bench `cell` at four corners). A later clean-clone CI run, at commit 85e248e, took
  819 s with the same figures for every row.
- **Thread time:** the rows used about 100 thread-minutes in all, against the architecture's
  table of about 91.

| bench | runs | each (s) | DC points a run | notes |
|---|---|---|---|---|
| ramp | 4 corners + 20 samples at ss_cold | 96 to 270; 4160 in all | 5387 to 5516 | trim (3 to 4 readings of T63), then one two-way sweep of 2 x 2257 points at 1/32 LSB. The slow runs are those with stepped points (each costs seconds of gmin stepping) |
| step | 4 | 91 to 151 | - | trim, locate code 32, two transients |
| fullscale | 12 (3 processes x 4 points) | 51 to 100 | - | trim at 1.2 V, 27 C, then a local search at the point |
| powerup | 4 | 51 to 60 | - | a 10 us supply ramp, then a step, in one run |
| power | 1 | 52 | - | trim and a 10 uA transient |
| loops | 4 | 12 to 20 | - | six loop breaks, two AC runs each |
| trim | 4 | 4 to 7 | - | three operating points |
| cell | 4 | 2 to 3 | 2202 | two-way sweep of one cell |
| stability | 16 | under 1 | - | two AC runs |
