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

2. Icm = (tune + 2) Iu / 2 (0.5 Io below code 38, the same 20 Iu cap): 13 of
   30 samples overshoot more than 10% and 24 of 30 move outside 90 to 110 mV
   (step0 bench, tt, extracted core). Only three samples still end on a rail,
   but the others move anywhere from 29 to 137 mV, because at code 0 the
   cells' small-signal gain spreads with the mismatch of their I3 copies and
   half copies, and the servo restores unity gain only over its own time
   constant (about 165 us at code 0, from fu / f0). The nominal step at ff then overshot 3.9%
   instead of 8.0%. The change was taken out, because it leaves both rows
   missed and moves the plan's Icm law.

3. The cells' I3 copies (xmd, xmdc) at four times their area (w=9.6 l=1.2, the
   same W/L), drawn and extracted, since at code 0 their weak-inversion mismatch
   is about 14% a pair by hand estimate and sets most of the spread of the cells' small-signal
   gain: 22 of 30 samples overshoot more than 10% and 24 of 30 move outside 90
   to 110 mV (step0 bench, full sign-off run on a clean clone of that change).
   The larger gate capacitance on x slowed the I3 branch, fc_typical rose to
   1.081 MHz, and at ss_000C_1v71 the tune bench lost code 0 and the code
   change bench settled 86 mV off. The change was taken out.

The row stands in the pending list with the figures of attempt 1, the design
as kept; attempt 2 reached 13 and 24 of 30 but moved the plan's Icm law. Matching
the cells well enough at code 0 without slowing the loop needs a different
copy structure, not larger devices alone.
