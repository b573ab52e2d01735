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

The Vc search runs first and chooses the code that zeroes the cell error at
I2 = 10 uA. At ff that is code 3, while tt and ss end at code 0. A low Vc puts a
large triode drop under the Ix diode, which also raises the cells' gain at the
filter's operating point: at ff the cutoff at fine 8 is about 1.41 MHz with Vc
code 3 against 1.19 MHz with Vc at mid scale. The fine range covers a cutoff
ratio of 1.36 (35 to 65 units of Iu), and the corners now need 1.55.

Attempts
--------

1. First cut: the cutoff moved 4% with the supply (see the note on supply
   dependence); fixed by the vdd-referenced copy cascodes.
2. Revision: the supply dependence is gone (1.8% over 1.71 to 1.89 V at tt),
   but the fast corner runs out of fine range as above.

A wider fine range in four bits gives steps of 6% of cutoff at its low end,
which the 3% row cannot absorb, so the fix must cut the Vc search's effect on
the cutoff (a Vc device that acts at high Ix only) or the corner spread of the
cutoff. The row stands in the pending list.
