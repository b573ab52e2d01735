Cell error near I2 = 0
======================

Symptom
-------

After the Vc search, the cell error over the 0 to 10 uA triangle (2 ms period,
1 ms a slope) is 0.137 uA at tt_027C_1v80, 0.257 uA at ss_000C_1v71 and
0.102 uA at ff_070C_1v89 (cell bench, extracted core), against 0.1 uA for row
cell_error. At tt the largest error sits at I2 = 0.02 uA at both ends of the
triangle (0.137 and 0.101 uA). From 0.5 to 10 uA it stays within 0.077 uA, with
+62 nA at 1 uA and -76 nA at 6 uA.

Cause
-----

With I1 = 1 uA the cell's input devices run near an inversion coefficient of 2
to 3. In weak inversion the stack gives I3 = 2 sqrt(Io Ix), so the output
2 sqrt(Io Ix) - (Io + Ix)/2 falls to zero at Ix = 0.07 Io and the one-way output
reads zero below it. In moderate inversion the zero moves down to about
0.02 Io, where the ideal output is still 0.14 uA. The Vc device acts at high
Ix only and does not reach this end.

Attempts
--------

1. First cut: 0.30 to 0.32 uA, mostly from the copy's drain voltage (see the
   note on the cell copies).
2. Revision: both sides of every PMOS copy cascoded from one vdd-referenced
   bias, and the upper devices self-cascoded: 0.137 uA at tt, with the static
   error above 0.5 uA within 0.077 uA.

A third attempt needs the cells in stronger inversion at Io = 1 uA (W/L
toward 0.6), which the headroom at code 63 and fine 15 at ss_000C_1v71 limits
(doc/headroom.rst). The row stands in the pending list.
