Test-mode cell error at the zero end of the triangle
====================================================

Symptom
-------

The cell bench read 0.35 uA of error at I2 = 0.12 uA in test mode at
tt_027C_1v80 (schematic), where the same cell fed from ideal currents read
0.065 uA at I2 = 0.3 uA (gm_core_dc block bench).

Cause
-----

In test mode ti1 feeds the top of cell A with 1.00 uA, but the current taken
back out of the middle node mirrors the idac's sink reference, which was
1.02 uA at fine code 8 (0.70 + 0.04 x 8 of a 1 uA trim input). The 20 nA
difference adds to or removes from Ix, and near I2 = 0 that is a large share of
sqrt(I1 I2).

Fix
---

The trimdac's input diode has 51 units instead of 50, so mid-scale fine
(35 + 16 units) gives exactly the input current and Io at code 12 is 1.00 uA,
as the test expects. The error at the falling end of the triangle near zero
fell to 0.08 to 0.1 uA. The rising end still reads up to 0.3 uA while the
one-way output leaves its clamp, and cell_error stays in the pending list.

Revision
--------

The cell error is now set by the cell's law near I2 = 0, described in the note
on the cell error near I2 = 0.

One source for I1 and its sink
------------------------------

The trimdac's 51st unit left the idac's sink reference 0.3% above the tester's
1.00 uA at tt (1.003 uA, test_balance block bench), and the copy that takes
Io out of the middle node (xmsm) had its drain on the ix node, so it carried
0.968 uA at I2 = 0 and 1.039 uA at I2 = 10 uA against 0.997 uA at its
reference (test_balance block bench, tt, schematic). Each 1% of imbalance moves
the law's zero by about 10 nA and the error near it by about 0.04 uA, and on a
real part the tester's current and the idac's copy differ by their own
tolerances as well.

In test mode ti1 now replaces the bias block's 1 uA copy at the trimdac's
input. At fine code 8 the trimdac copies its input 51:51 onto the idac's
reference line, and at tuning code 12 the idac's outputs are 14:14 copies of
that line, so cell A's Io and the sink reference isk are copies of the
tester's one current through the same dacs that run the filter. Cell A's Io is
wired straight from the idac in both modes. The production trim already reads
the cell error at those codes. io reads 0.32% above the tester's current (the
dac chain's own gain, test_balance block bench, tt), which scales I1 and adds
5 nA at I2 = 10 uA, and the balance of Io against its sink no longer depends
on it. The sink copy's drift with the ix node is removed in gm_core (see the
note on the cell error near I2 = 0).

The test triangle lagged as well. With 1 ms slopes the one-way output left its
clamp at I2 = 16.3 nA on the rising slope and returned to it at 8.1 nA on the
falling one, while a DC sweep put the zero at 13.0 nA. DC points of the whole
macro in test mode cost about 1.5 s each, so the triangle now runs a thousand
times slower below 50 nA (5 ms from 0 to 50 nA, 1 ms from 50 nA to 10 uA, and
back the same way). In the cell bench at tt the two zeros then agree within
0.02 nA (ix0_na 1.165 and ix0_fall_na 1.150, the landed core extracted, other blocks schematic,
`signoff sim` of the cell bench on commit 5a0c75c).
