Geometric-mean cell reading high at low Ix
==========================================

Symptom
-------

In the first cell, Iout read 0.13 to 0.17 uA high near Ix = Io = 1 uA at
tt_027C_1v80 (gm_core_dc block bench). No Vc code removed it, because the Vc
device acts on the high-current end of the triangle.

Cause
-----

The stack current I3 is copied by a PMOS pair whose diode sits 0.6 V below vdd
while the copy drives the output node near 0.55 V. With L = 2 um the copy ran
5% high. The output NMOS mirror had the same fault against the 0.9 V of tio.
The subtraction of (Io + Ix)/2 amplifies either error, since the output is the
small difference of two large currents.

Fix
---

The copy side has a PMOS cascode biased from the Io sink reference, which holds
its drain near the diode's, and the output mirror is 4 um long. The error near
Ix = Io fell to about 0.14 uA, and the best-Vc maximum over the triangle to
0.14 uA at tt (gm_core_dc block bench). A long uncascoded copy (L = 4 um) gave
0.09 uA but cost 2.3 dB of peaking in the filter, so it was not kept. The
residue stays in the pending list under cell_error.

Revision
--------

Both sides of every PMOS copy are now cascoded from one vdd-referenced bias.
What is left of the error sits at the low end of the triangle, described in
the note on the cell error near I2 = 0.
