Servo gain from two copies under mismatch
=========================================

Symptom
-------

make trim-yield stopped on one of its 24 mismatch runs: the servo's gain came
out as -0.005 A/V/s against +0.071 A/V/s without mismatch, and the model
refused it.

Cause
-----

The servo run measured K from the slopes of two servo copies, one with the input
1 mV above v2 and one 1 mV below. With the kit's mismatch on, the two copies are
two different parts with their own offsets and release transients, so their
difference is not K.

Fix
---

One servo copy in two runs with the same seed, so both steps see the same
devices. Without mismatch the new run gives the same K (0.0707 A/V/s at tt) and
an offset of 0.18 mV against 0.21 mV.
