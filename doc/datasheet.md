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
2. Transition 63 rises with the word, by about 0.58 LSB a word. A bisection over the 32 words finds
   the last word that still reads 63 at I_HI. That takes at most six words, so at most twelve
   forced currents and twelve reads.
3. That word is the answer if it reads below 63 at I_LO: transition 63 then lies within 0.35 LSB
   of 63 LSB.
4. The trim fails, and the part is rejected, in these cases:
   - no word reads 63 at I_HI (transition 63 not found);
   - the found word also reads 63 at I_LO (a DAC step wider than the 0.7 LSB window);
   - the word is 0 or 31 (the end of the range).

The tests in `tests/test_trim.py` give the procedure converters with a known transition 63: a word
placed by hand, a range of reference errors, a DAC with a broken step, a converter that never
reaches code 63, and a word at each end of the range.

RESULTS
