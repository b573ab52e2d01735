Tuning DAC gate line on the supply ramp
=======================================

Symptom
-------

At code 63 the filter stayed at v1 = 0.06 V until 29 us, 19 us after the end of
the supply ramp (startup bench, tt_027C_1v80, extracted core), while codes 0
and 12 started within the ramp.

Cause
-----

The gate line iu of the idac carries the gates of every unit that is switched
on, about 28 pF at code 63. The units' sources sit on vdd, so their gate
capacitance pulls iu up with the supply during the 10 us ramp, and the units
are off. Only the reference current of about 1 uA then pulls the line back
down, 1.53 V to 0.93 V in 17 us.

Fix
---

An nfet_01v8_lvt gate capacitor (w=160 l=20, about 27 pF) from iu to vss keeps
iu near its final level on the ramp. A line that starts too low recovers
quickly, because the reference then conducts hard. Code 63 now reaches its
operating point by 20 us (v1 = 0.81 V) and settles 4.9 us after the ramp at tt
(single-copy start-up run, extracted core).
