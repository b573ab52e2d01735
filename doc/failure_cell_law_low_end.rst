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

3. Stack units at W/L 0.6 (l = 3.35 um, the plan's lower bound), to run the
   cells in stronger inversion at Io = 1 uA, drawn and extracted as the
   revision's core: 0.162 uA at tt, 0.386 uA at ss and 0.143 uA at ff (cell
   bench, full sign-off run on a clean clone of that change). The error grew at
   every corner, and the taller stack cost the filter elsewhere: fc_typical
   rose to 1.20 MHz, code 63 at ss_000C_1v71 lost its operating point after the
   step (141% overshoot) and tune_ratio at ss read 0. The change was taken out.

The row stands in the pending list with the figures of attempt 2. The cell
law near I2 = 0 and the static error of the Vc-trimmed cell stay above 0.1 uA
with the stacked cell at the sizes the headroom at code 63 allows.
