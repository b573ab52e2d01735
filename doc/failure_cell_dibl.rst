Cell stack reading high at code 0
=================================

Symptom
-------

With the revision's W/L of 1, the stack current I3 of the cell alone read 8% high
at the code 0 currents (gm_core_dc block bench, tt_027C_1v80, schematic).

Cause
-----

The upper device of the input stack ran at about 0.1 V of drain voltage, while
its twin in the output stack (xm3) sat near 1 V under the I3 copy. In weak
inversion the drain-induced barrier lowering of an L = 2 um device at that
voltage difference is enough to raise I3 by several percent.

Fix
---

Both upper devices are self-cascoded by a wide, short device on io (w=4 l=0.6
on the input stack, w=8 l=0.6 on the output stack), so both see nearly the same
drain voltage. The error at code 0 fell to about 1%, and the in-circuit cell
gains at Ix = Io are 1.03 to 1.10 at codes 0, 12 and 63 (slope bench, tt, extracted core). The short devices
need L of at least 0.6 um so that the drawn core keeps its metal-1 spacing.
