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
Ix only), or add a fifth fine bit. The row stands in the pending list with the
figures of attempt 2.
