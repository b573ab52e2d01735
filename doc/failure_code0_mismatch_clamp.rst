Code 0 step on mismatch samples
===============================

Symptom
-------

The step0 bench runs the 100 mV step at code 0 on 30 mismatch samples. At
tt_027C_1v80, 18 samples overshot more than 10% and 27 moved outside 90 to
110 mV (signoff sim, extracted core). Most of the failing samples do not move
at all, or end on a rail.

Cause
-----

In sample 9 the filter without the servo (held) has a raw offset of +32.8 mV at
the step's bottom (input at vcm - 50 mV). A current forced into v1 moves v2
down only to 14.4 mV above the input, because one cell's one-way output reaches
its clamp there, which is the case of finding 16 of the revision's review. The
running servo then sinks all of its range (about 1.5 Io) from v1, v1 falls to
0 V and the loop stays latched when the input steps up. The raw offset at code 0
is larger in units of Io than at code 12, because g/Io is larger in weak
inversion, so the servo's range covers less of it.

Attempts
--------

1. Icm = (tune + 1.5) Iu / 2 (0.375 Io at code 0), as the plan fixes it: the
   nominal step moves 95 to 98 mV with 0.05 to 8.0% overshoot at the
   three corners (step bench), but the mismatch run fails as above.

The row stands in the pending list. A second attempt needs either a higher Icm
ratio at code 0, which the +50 mV end of the step limits, a larger servo range
at low codes with its front end scaled to keep fu / f0, or cells whose I3 copy
mismatch is a smaller share of their output at code 0.
