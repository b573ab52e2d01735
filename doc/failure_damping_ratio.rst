Step overshoot with the 7:5 damping copy
========================================

Symptom
-------

With the damping copy of cell B at 7:5, a 100 mV step at code 12 overshot by
11.0% at tt_027C_1v80 (step bench, schematic) against the 10% limit, although
the small-signal peaking was only 0.33 dB. The ff_070C_1v89 corner peaked by
0.92 dB.

Cause
-----

The loop's residual lag and the cells' large-signal error both raise the
effective Q above 5/7.

Fix
---

An 8:5 copy removed the peaking (0.01 dB at tt, 0.18 dB at ff) but the
operating point at ss_000C_1v71 was lost, because cell C cannot supply 1.6
times cell B there. The copy is now 3:2 (seven fingers of 0.536 um against five
of 0.5 um): peaking 0.12, 0.16 and 0.45 dB at tt, ss and ff, and code 12
overshoots 9.2% at tt, 9.95% at ss and 12.6% at ff. The ff figure stays in
the pending list under stability.

Revision
--------

With the revision's converters (beta near 22 uA/V^2), the cascoded integrator
copies and C1 and C2 set again from the whole filter, the 3:2 copy gives 0.5 to
3.3% overshoot at tt, 0.05 to 2.3% at ss and 1.0 to 8.0% at ff over codes 0, 12
and 63 (step bench, full sign-off run, extracted core), and peaking 0.04, 0.001 and 0.07 dB at code
12. Row stability is met.
