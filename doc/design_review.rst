Design review: findings and what covers them
============================================

One row for each finding of "rastergray: design review of the plan": R1 to R10 (its first
table), C1 and C2 ("Second reading of the plan"), R11 to R16 ("Review of the first cut"), R17
to R21 ("Review of the second release's plan") and R22 to R30 ("Review of the drawn release" and
of the third revision's plan). The fixes themselves are in "rastergray:
architecture and budgets".

- Severity: *high* where the plan as reviewed fails a locked row or lets a run pass falsely;
  *medium* where it fails only in part of the cases, or breaks CI's time.
- "CI 849b1f0" is an earlier clean-clone CI run (2026-12-25, commit 849b1f0, schematic, ngspice).
- "pending: NAME" is item NAME of the project's list of open items, which CI prints (a row's
  item by the row's name).
- "run W": the whole signoff run of 2026-12-25 at commit 394f5fb (schematic).
- "run Z": the clean-clone CI run of 2026-12-25 at commit dd1ac14: the bit cell drawn and
  extracted in all six positions, the production trim with two forced currents, the model
  (figures in the README and the datasheet).
- "run AA": the clean-clone CI run of 2026-12-25 at commit b9f8ee9, the same set-up with the
  selector bias's one-device boost and the ratio slip aimed at codes_tt too. Its figures equal
  run Z's except where this table names run AA.
- "run AB": the clean-clone CI run named in ``doc/bench-times.md``: the same circuit, its static
  sweeps crossing each point that DC continuation cannot reach by a window of transient
  staircase. Its figures equal run AA's except the rows that the ramp reads (codes, dnl,
  mismatch_yield and the stepped points), which run AA left void.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - id
     - finding
     - severity
     - test or run
     - status
   * - R1
     - A transient ramp measures comparator delay, not the static transfer (0.7 us late at
       0.5 LSB/us; fakes hysteresis and DNL at codes 31/32).
     - high
     - bench ``ramp``: one two-way static sweep in 1/32-LSB steps in one ngspice process, each
       point continuing from the last by DC or by a window of transient staircase (R22), a point
       from stepping voiding the run; ``tests/test_measure.py::test_known_hysteresis_read_back``
     - test met; no reported point from stepping at any corner or sample at run AB. ``make
       tramp``: its rate-halving test passes at 0.02 and 0.01 LSB/us (largest shift 0.019 LSB
       against 0.03; it failed at 0.2 LSB/us with 0.17, ``doc/records.md``); the staircase's
       halving test passes at tt and ss_hot (no transition moved, ``make staircase-halving``)
   * - R2
     - Trim arithmetic: IDAC summed into the diode that feeds the unit is a positive feedback;
       span_pct was undefined, so a one-sided DAC could pass.
     - high
     - bench ``trim`` (span_pct = min(-low, high) against the ideal 10 uA at the current cell 1
       draws), every corner; ``tests/test_span.py::test_one_sided_span_fails``
     - met at run Z: trim_span 12.68 % worst (ss_cold); crossings 12.54 % (ss_cold_bcs,
       ``doc/crossings.md``)
   * - R3
     - Reference polarity: the cell's input sinks, so RA and RB need sinks, not PMOS sources
       and two more NMOS mirrors per cell.
     - high
     - bench ``trim`` measures at RA with a cell as load; matched-ratio table in the
       ``rg_bitcell`` header
     - built (twelve NMOS sinks in ``rg_refmirror``); trim row met at CI 849b1f0; the table is
       estimates, no mismatch run
   * - R4
     - Full scale up to 0.9 LSB below 10 uA: a step from 10 uA starts over range and cells 2 to
       6 collapse to zero current.
     - high
     - bench ``ramp`` sweeps to 11.02 uA; bench ``step`` starts from 10 uA; bench ``cell`` sweeps r
       to 11 uA
     - built: past full scale Q clamps and MISO keeps 0.5 uA in the next cell. ``make steplow``
       (word 16, one below the chosen 17) settles from 10 uA in 467 to 877 ns over the four
       corners (``doc/records.md``)
   * - R5
     - Searches that end without finding a transition print passing numbers.
     - high
     - ``tests/test_measure.py``: test_missing_code, test_code_63_seen_one_way_only,
       test_settle_wrong_final_word_gives_window; ``tests/test_trim.py``: the production trim on
       converters with a known transition 63 (a broken DAC step, a transition never found, a word
       at each end of the range)
     - met at run Z (``make test``)
   * - R6
     - The switch from trim conditions (1.2 V, 27 C) to the corner is never checked.
     - high
     - every phase prints the temperature and supply read back; ``rastergray.phases``;
       ``tests/test_measure.py::test_phases_wrong_fail``
     - met at CI 849b1f0 (``make test``)
   * - R7
     - Mismatch, area and headroom: the 0.45 % sigma needed 300 to 930 um2 a device, while
       lower gm/ID breaks headroom slow-cold.
     - high
     - row mismatch_yield (bench ``ramp``, 20 samples, ss_cold); ``make mismatch100``;
       slow-cold operating points in each block header
     - open: the cell's matched ratios estimate 1.6 % below the fold and 3.4 % past it (rg_bitcell
       header) against 0.9 %; at run AB 17 of 20 samples have no missing code; ``make
       mismatch100`` reads 85 of 100 and the model 171 of 200 (``make modelyield200``,
       doc/model.md); the drawn cell is 27,613 um2 against 10,000; pending: mismatch_yield,
       bitcell-stack-cold, bitcell-area
   * - R8
     - Speed against accuracy and power: matched nodes are slow at small currents, a node cut
       off at zero is slower still; power under-budgeted.
     - high
     - rows settling (bench ``step``) and power (bench ``power``); node tables in the block
       headers; ``benches/blocks/mirror_tau.sp``
     - met at run Z: power 0.450 mW at tt; settling 630 to 854 ns (extracted cell)
   * - R9
     - CI cost counted without the trims inside each heavy run, the faults' re-runs and the
       extracted cell.
     - medium
     - CI's own time (``.ci/run``); "Bench times of one whole run"
     - met at run AB (``doc/bench-times.md``, with the 2-core estimate); run AA took 1295 s with
       three ramps void and ending early, run Z 1972 s, with the fullscale point at ss, 1.32 V,
       -20 C running to its time-out
   * - R10
     - model_match can fail on the trim quantiser: one word moves transition 63 by 0.52 LSB.
     - medium
     - row model_match: the model bench, at the transistors' word and at word 16
     - met at run Z: 0.0215 LSB at tt (model/rastergray.va, ``doc/model.md``)
   * - C1
     - The whole residue chain must settle precisely (r1 > 62, r2 < 4, r3 < 8, r4 < 16,
       r5 < 32 LSB), not only cell 1.
     - high
     - row settling (bench ``step``, the final word of the whole chain), every corner; node
       table in the ``rg_bitcell`` header
     - met at run Z: the word of the whole chain holds 110000 after 630 to 854 ns over the
       corners (bench ``step``, extracted cell)
   * - C2
     - Cell 1's 130 ns tau used PMOS matching for an NMOS doubling mirror; 0.25 % and 450 ns do
       not both close.
     - high
     - ``benches/blocks/mirror_tau.sp`` (tt, ss_cold); matched-ratio table in the
       ``rg_bitcell`` header; rows mismatch_yield and settling
     - open: 348 ns at tt, 298 ns at ss_cold (mirror_tau); first cut 0.76 % a ratio, about
       1.8 % weighted against 0.9 % (estimate). This release: 6u/3u units, 1.6 % / 3.4 %
       weighted (estimate) with settling met; the PMOS image stays the way to both (pending:
       mismatch_yield)
   * - R11
     - The fold does not track: the selector leaks before the fold when hot; VSEL came from a
       replica of the cascodes, not of the selector.
     - high
     - bench ``cell`` at every corner (the drawn cell's row cell_residue, signoff/rg_bitcell.toml);
       ``make crossings``
     - fold from one replica built; flip within 0.05 to 0.26 % of the fold over eight corners
       (``doc/crossings.md``); residue 0.70 to 0.96 % at tt, ss_cold, ss_hot, 1.51 % at
       ff_hot, the same on the extracted cell; pending: rg_bitcell:spec:cell_residue
   * - R12
     - Headroom at ss_cold: the stack of diode X, selector, cascode and mirror loses
       saturation; the macro reads code 63 at zero input.
     - high
     - stack table at ss, 1.08 V, -20 C in the ``rg_bitcell`` header; bench ``cell`` and bench
       ``ramp`` at ss_cold
     - stack table at ss_cold in the header; M2c keeps 0.08 V at r = 10 uA (pending:
       bitcell-stack-cold); code 0 at zero input at ss_cold (void ramp of run W reads 64 codes
       up to the two stepped points)
   * - R13
     - Settling: from full scale the word still reads 33 after 5 us; node X (9.4 pF) decays
       towards a 0.1 uA bleed.
     - high
     - row settling (bench ``step``) at every corner, from zero and from full scale; node
       table per cell
     - met at run Z: from zero 630 to 854 ns, from full scale 438 to 557 ns (extracted cell)
   * - R14
     - The static transfer has more than one DC solution: node A floats between a cut-off
       catch and a cut-off selector.
     - high
     - own rows ``stepped_points`` and ``stepped_points_samples`` (bench ``ramp``)
     - met at run AB: no reported point from stepping at any corner or sample (R22); no node
       floats at a stepped point (a sweep from zero and a cold point agree within 40 uV,
       ``doc/failures.md``), but over range a clamped cell's output node MD carries only an off
       current and lags its DC solution in a transient (pending: floors-over-range)
   * - R15
     - The reference mirror's thirteen feedback loops are not shown stable; its operating
       point from zero needs source stepping.
     - high
     - bench ``loops`` (row loops_stability), at RA 0.15 and 0.8 V, every corner; own row
       ``powerup`` (bench ``powerup``)
     - loops met at run Z: 69.3 deg worst; crossings 69.4 to 75.1 deg (before the start-up
       device SU); powerup met at run Z at every corner (SU in the mirror, a start-up comparator
       on VSN); the fullscale point that the start-up stalled (a node between two off boost
       devices) reads -0.58 LSB at run AA with one boost device; pending: refmirror-op
   * - R16
     - CI's 7 to 16 minutes hold only because failing corners end early; the planted fault
       re-runs a ramp.
     - medium
     - planted faults: ``doubling_ratio_slip`` aimed at the drawn cell's row cell_residue (bench
       ``cell``) and at codes_tt (``doubling_ratio_slip_codes``), ``cell_reference_wired_twice``
       at model_match, ``mirror_finger_wrong_drain`` (a layout slip) at LVS
     - the layout fault and the model fault are caught at run AA, and doubling_ratio_slip on
       codes_tt (doubling_ratio_slip_codes: 0 codes at tt); on cell_residue it cannot be, as
       the row fails without it at ff_hot (1.51 %); pending: rg_bitcell:faults:doubling_ratio_slip
   * - R17
     - The speed budget did not close by its own numbers (18 nodes in cascade, 28 tau), and
       was set at ss_cold only.
     - high
     - bench ``step`` (settle_from_zero_ns, settle_from_full_ns), every corner
     - met at run Z: 630 to 854 ns on the extracted cell (357 to 619 ns on the schematic, run W);
       the node table (``make nodetable``, doc/nodetable.md) estimates 1533 to 2058 ns against
       the 700 ns budget, and the step is set by the last bit's decision (doc/bitcell.md, Speed);
       pending: speed-budget, floors-over-range
   * - R18
     - A fixed 10 % floor cannot make matched nodes fast; the doubling mirror's polarity sets
       every block's port direction.
     - high
     - speed-and-matching table in the ``rg_bitcell`` header; the power table (bench
       ``power_table``, ``doc/datasheet.md``, Power); rows settling and power
     - NMOS polarity kept, k = 1 (``doc/bitcell.md``); floors of 1 uA on every residue node; power
       0.450 mW at tt at run Z, 0.418 mW for the macro's blocks alone (power table); matching
       open (R7)
   * - R19
     - A dead zone of 0.1 V breaks the fold's round-off budget: the residue dips 0.49 % and
       0.84 % of Iref against 0.3 %.
     - high
     - bench ``cell`` (fold_err_pct, flip_err_pct); ``doc/bitcell.md`` (crossing currents)
     - crossing current about 12 nA (tt), 11 (ss_cold), 15 (ss_hot) and 28 nA (ff_hot) against
       15 nA (``benches/blocks/bitcell_ratios.sp``); fold error -0.05 to -0.67 % over eight
       corners; pending: fold-crossing-current
   * - R20
     - The accuracy budget counted the DNL margin twice: 0.87 LSB at the narrowest code in
       all.
     - high
     - bench ``cell`` (the drawn cell's row cell_residue)
     - open: 0.70 to 1.51 % against the 0.3 % target; pending: rg_bitcell:spec:cell_residue
   * - R21
     - The cost table did not hold: a ramp took 320 to 351 s under load against 1.5 min; with
       every corner working about 200 thread-minutes.
     - medium
     - ``doc/bench-times.md`` from the clean-clone CI run
     - the coarse pass was dropped for one 1/32-LSB pass (2,257 points a direction) with windows of
       staircase where it fails; run AB's ramps, each run's windows and stairs, and the CI time
       are in ``doc/bench-times.md``
   * - R22
     - DC sweeps stepped at 5 / 5 / 1 points (ss_cold, ss_hot, ff_hot) and in 19 of 20 samples, so
       codes, dnl and mismatch_yield were void; at ss_hot a stepped point landed on a wrong code.
       The points are Newton failures at a comparator's rail-to-rail flip.
     - high
     - bench ``ramp``: DC continuation, a window of transient staircase across each point it
       cannot reach (``rastergray/sweep.py``), ``stepped_points`` and ``stair_windows`` at every
       corner and sample; ``tests/test_staircase.py`` (a Schmitt trigger of the kit's devices:
       the staircase against a slow transient ramp, a start that cannot agree; the window logic
       on a known circuit); the halving record (R29)
     - met at run AB: stepped_points 0 at every corner and in all 20 samples, with 0 / 4 / 4 / 1
       windows at tt / ss_cold / ss_hot / ff_hot and 0 to 11 a sample; codes 64 and DNL 0.06 to
       0.35 LSB at every corner. ``make mismatch100``: 100 samples, none void or failed. The
       halving record passes. Where a clamped cell's output node lags its DC solution, a window
       carries on until it agrees (pending: floors-over-range)
   * - R23
     - Yield: the doubling mirror's ratio sigma 1.43 %, the cell's weighted sigma 1.6 % below the
       fold and 3.4 % past it against 0.9 %; the model finds 171 of 200 at ss_cold.
     - high
     - ``make modelyield200``; row mismatch_yield (20 transistor samples); ``make mismatch100``
     - open: the third revision's table (header of ``ip/rg_bitcell.spice``) sums the device errors
       with M1 shared between M2/M1 and M3/M1: 1.3 % below the fold, 2.0 % above it, 2.7 % at
       full scale (the second revision by the same sums: 2.0, 3.1, 4.4 %), three attempts
       recorded; ``make modelyield200`` on the kept cell reads 188 of 200 with no missing code
       (94 %, 2026-12-26, commit 91530ba; doc/model.md); the row read 15 of 20 with no missing
       code in run AD (samples 3, 7 and 20 stopped at a cycle of a cell held at its fold, 18 at a
       window's cold operating point, 6 unfinished);
       pending: mismatch_yield, bitcell-matching-budget, bitcell-model-yield
   * - R24
     - The cell's residue error is 1.51 % at ff_hot (1.23 to 1.53 % at the crossings) against
       1.0 %: the doubling mirror's drains sit at different voltages hot.
     - high
     - bench ``cell`` at every corner and crossing; the ratio slip on the cell's row
     - met against the locked 1.0 %: regulated drains on M2 and M3, the D family cascoded with
       matched drains, MX4 and MA1 at their exact widths; cell_residue 0.61 / 0.55 / 0.56 /
       0.69 % at tt / ss_cold / ss_hot / ff_hot on the extracted cell, 0.47 to 0.69 % on the
       schematic at the four corners and four crossings (bitcell_ratios); the ratio slip is caught
       on the cell's row (signoff run on ``signoff/rg_bitcell.toml`` at commit 1cca464). Open: the
       0.3 % design target; pending: bitcell-residue-target
   * - R25
     - MX4 (10.15 um a finger) and MISO (L = 20 um) lie outside the kit's stated range.
     - medium
     - the cell netlist and its drawn copy
     - met: MX4 is 32 fingers of 10 um, MISO 10u/10u; every MOS of ``ip/`` has L from 0.13 to
       10 um and at most 10 um a finger (read from the netlists at commit 8229984)
   * - R26
     - k = 2 with the PMOS polarity cannot reach cell 1 (the conveyor passes its current with no
       gain), and the trim bench would still pass.
     - high
     - the ramp's codes at tt; the trim and node tables at the chosen k
     - met by the choice: the third revision keeps k = 1 and the NMOS polarity (cell header, Scale
       and polarity), where the case does not arise; codes 64 at every corner (run AC)
   * - R27
     - The plan's levers multiply to about 2.8 against the 3 to 4 that each weight-2 term needs.
     - high
     - the cell header's matched-ratio, power and stack tables; rows power and mismatch_yield
     - held: the header's tables (matched ratios with real device types, power against k, the
       slow-cold stack at r = 0 and 10 uA) show the budget out of reach at k = 1: the revision
       spends the speed that the regulated drains free on three times the mirror's area (0.58
       of the sigma), and k = 2 stays the next lever; pending: bitcell-matching-budget
   * - R28
     - 196 of 200 is a 2 % miss rate; an array of 128 copies needs 99.92 % of copies.
     - medium
     - ``make modelyield200`` with the per-copy miss probability
     - open: ``make modelyield200`` reports the per-copy miss probability from each code width's
       mean and sigma over the samples (``rastergray/mc.py``, ``tests/test_mc.py``): 0.060 on the
       kept cell (2026-12-26, commit 91530ba), almost all at codes 31 and 32, so a copy yields
       94 % against the 99.92 % an array of 128 needs;
       pending: bitcell-model-yield
   * - R29
     - The staircase was not costed, and its halving test was judged finer than one stair.
     - medium
     - windows of 1/8 LSB each side, the start moved back up to 1 LSB, more than 40 windows a
       run failing with the count (``tests/test_staircase.py``); windows, stairs and their time
       a run in ``doc/bench-times.md``; ``make staircase-halving`` judged at one stair
     - met: windows of 1/8 LSB each side, moved back up to 1 LSB, more than 40 a run failing; run
       AB's windows, stairs and their time a run in ``doc/bench-times.md``; the halving test
       passes at tt and ss_hot with no transition moved (``doc/records.md``)
   * - R30
     - Neither a tracking cascode gate nor a longer cascode matches the mirror's drains hot.
     - high
     - bench ``cell`` at ff_hot and the crossings; bench ``loops`` with the new loops
     - met: M2's and M3's drains held at IIN by two PMOS-pair amplifiers; M2/M1 and M3/M1 within
       0.18 % of 2 over the range at every corner but ff_hot (1.1 % at r = 0 only, where the
       amplifiers' gain falls, 0.05 % at r = 5 uA); the loops in bench ``loops`` (pm_c2, pm_c3 at
       r = 0, Iref / 2 and Iref): 53.5 to 87.5 deg over the four corners, the least at ss_cold and
       r = Iref (run AC); the slow-cold stack at 0 and 10 uA in the cell
       header

Case C1: the residue chain must settle precisely, not only cell 1
-----------------------------------------------------------------

Held. For the step to the centre of code 32 (32.5 LSB) the residues end at r1 = 63, r2 = 2, r3 = 4,
r4 = 8, r5 = 16 (in LSB of the cell input, Iref / 64). G0 stays 0 only while 2 r5 < 64; each fold
doubles an error, so every residue must settle to half an LSB referred to the input, not just to
the right side of a distant threshold. The plan's budget (cells 2 to 6 within 100 ns together)
was wrong. The settling row judges the whole chain through the step bench, which decodes the
final word. The first cut's node table (``rg_bitcell`` header) shows the slow node: node X of
every cell carries only the bleed (about 0.1 uA) near its fold and has 9.4 pF on it.

Case C2: cell 1's speed budget used PMOS matching for an NMOS doubling mirror
-----------------------------------------------------------------------------

Held. The architecture's 130 ns tau at 5 uA, gm/ID 10 and 0.25 % sigma uses the PMOS AVT; the
doubling mirror is NMOS (current flows into IIN). A 1:2:2 NMOS mirror whose units are sized for a
0.25 % ratio sigma at gm/ID 10 (495 um2 a unit, from AVT 3.9 mV um and Abeta 0.5 % um) has a
small-signal tau of 348 ns at tt and 298 ns at ss, 1.08 V, -20 C (run: ``python3 -m
rastergray.blockrun benches/blocks/mirror_tau.sp --cells '' --corner tt`` and ``--corner ss_cold``,
schematic). 4.2 tau is 1.3 to 1.5 us against the 450 ns given to all of cell 1. The choice between
more current, a PMOS doubling mirror with the chain's polarity reversed, or a looser per-ratio
split of the 0.9 % budget is release-2 work.
