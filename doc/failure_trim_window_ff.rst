Trim window at the fast corner
==============================

Symptom
-------

After the production trim at 27 C and 1.80 V, code 12 read 1.162 to 1.185 MHz
over the supply range at ff_070C_1v89, against 0.97 to 1.03 MHz for row
fc_trimmed (trim bench, extracted core). The trim chose Vc code 3 and fine
code 0, the end of the fine range. At tt and ss the trimmed cutoff holds
(0.988 to 1.006 MHz with fine 2, 0.988 to 0.999 MHz with fine 14).

Cause
-----

The production trim runs at 27 C, so it sees each process at 27 C. There the
cutoff at code 12 spans 0.755 to 1.008 MHz over fine 0 to 15 on the ss process
(Vc code 0) and 1.173 to 1.576 MHz on the ff process (Vc code 3), so the two
processes lie a ratio of 1.55 apart at equal fine code, while the fine range
covers 1.36 (35 to 65 units of Iu). Most of the spread is the process itself
with the capacitors at their corner values; with Vc at code 31 the ff cutoff at
fine 0 is still 1.081 MHz, so the Vc search's low code adds about 8.5%.

Attempts
--------

1. First cut: the cutoff moved 4% with the supply (see the note on supply
   dependence); fixed by the vdd-referenced copy cascodes.
2. Revision: the supply dependence is gone (1.8% over 1.71 to 1.89 V at tt),
   but the fast corner runs out of fine range as above.
3. Trim order changed so that the cutoff came first: when fine ran out at code
   0, Vc was raised to the lowest code at which fine 0 reached 1.0 MHz. At ff
   even Vc code 31 leaves 1.081 MHz at fine 0 at 27 C, so the trimmed cutoff
   read 1.068 to 1.094 MHz, and the cell error at the production codes rose to
   0.73 uA (trim bench, extracted core). The row still missed and the cell got
   much worse, so the change was taken out again.

A wider fine range in four bits gives steps of about 6% of cutoff at its low
end, which the 3% row cannot absorb. The fix must cut the corner spread of the
cutoff at 27 C, or the Vc search's effect on it (a Vc device that acts at high
Ix only), or add a fifth fine bit.

Fix
---

The spread was measured by term (doc/spread_table.rst, made by ``make
spread``). On the design above the integrating node gave 1.225, the
converters' beta 1.056 under the square root, the loop's lags 1.088 and the
static damping 1.042, together 1.533 at equal codes. The kit's figure of 1.283
for the converters' beta did not reproduce: the sqlaw_beta block bench reads
1.100 for nfet_01v8_lvt w=0.86 l=4 between ss and ff at 27 C, because only the
width offset and VT of that device move with process. Three attempts were made
on the new converters and Vc string, whose counts start again here.

1. Converters and the vcm replica at nfet_01v8 w=2 l=4 (beta near 35 uA/V2
   by the plan's choice), MIMs at 23.4 and 20.8 um squares for 1.05 MHz at
   tt. The three-copy AC run of the tune bench at ss_000C_1v71 found no
   working operating point (every gain near 0.001, ratio 0) while the
   single-copy ac bench worked. nfet_01v8_lvt at w=2 l=4 (beta 34 to 35
   uA/V2) was tried in the sqlaw block alone: there the top of the input at
   code 63, fine 14, ss_000C_1v71 drove I1 past cell C's range and v1 to the
   rail (headroom table, schematic). Both withdrawn.
2. Converters at nfet_01v8_lvt w=2 l=10 (beta 18.6 and 19.4 uA/V2 at ss and
   ff, 1.045), MIMs unchanged, and the Vc string on a diode reference, on
   which the search lands on codes 13 to 15. tt trimmed to fine 6, ss to
   fine 15 (0.988 to 1.007 MHz) and ff to fine 0 (1.016 to 1.041 MHz, trim
   bench, schematic): ff still missed by 1%.
3. As 2, with the MIMs at 18.1 and 16.1 um squares, so that the untrimmed
   cutoff (1.021 MHz at tt, ac bench, schematic) sits at the geometric centre
   of the two ends. tt trims to fine 7 (0.994 to 1.016 MHz), ss to fine 15
   (0.976 to 0.995 MHz) and ff to fine 0 (1.003 to 1.028 MHz), trim bench,
   schematic. The row is met at the three corners with about 0.5% to spare
   at each end, so ss and ff use the fine range's ends as the plan allows.
