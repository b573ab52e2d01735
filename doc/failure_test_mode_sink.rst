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
