Passband lift of the offset loop
================================

Symptom
-------

Row servo_lift holds the gain between the servo's unity-gain frequency and f0
to within 0.5% of the DC gain. With the servo running, the lift bench read
+3.11, +0.33 and -1.24% at codes 0, 12 and 63 at tt_027C_1v80, +2.28, -0.18
and -1.48% at ss_000C_1v71 and +3.66, +0.66 and -1.40% at ff_070C_1v89
(signoff sim, extracted core).

Cause
-----

The plan's estimate counted only the doublet of the loop itself,
fu / (Q f0), about 0.3%. The servo also forces the DC gain to exactly one, while
above fu the filter keeps its own gain G0, so the lift is G0 - 1 plus the
doublet. G0 is set by how well cells A and C follow the square-root law at
their own operating points, which lie at different inversion levels at every
code. The same error sets the cell_error row, and it changes sign between
code 0 (weak inversion) and code 63.

Attempts
--------

1. Integrator mirror cascodes lengthened to L = 2 um, which cut the ratio error
   of the PMOS turn copies from 2.1 to 1.5% at code 0: +2.9, +0.4 and -1.15%
   at tt (lift bench).
2. Servo output mirrors matched and the output stage kept on v1 while held
   (the fixes in the note on the offset loop's release): +3.11, +0.33 and
   -1.24% at tt, within 0.2% of attempt 1, since the doublet part was already
   small.

3. The four PMOS turn copies of integ lengthened from L = 1 to 2 um, since an
   operating point at code 0 showed the copy 1.5% above its diode (cell A's
   path) from the drain-induced barrier lowering of its cascode: +2.95, +0.37
   and -1.34% at tt, +4.0% at code 0 at ff, and the cutoff at code 12 rose to
   1.064 MHz (lift and ac benches, extracted core). The change was taken out.

The copy's ratio error is only part of G0 - 1, which changes sign between
code 0 and code 63 with the cells' inversion level. The row stands in the
pending list with the figures of attempt 2.
