Model cutoff without the couplings that no path carries
=======================================================

Symptom
-------

The first model built the loop from the four paths alone (each a law's slope
times the measured responses of sqlaw, gm_core and integ) and the two node
admittances. At tt_027C_1v80, code 12, mid-scale trim, it read the cutoff at
1.136 MHz against 1.034 MHz on the transistors, 9.9% high, while its DC levels
agreed within 0.3 mV (hand run of the model bench's block runs, extracted core).

Cause
-----

A path's current was measured at the block boundaries, so anything that
reaches v1 or v2 by another route was left out: the gate overlap of the
cascodes on the state nodes and the servo pair's gates and floating tail,
which couple in and v2 and the two state nodes directly. Near Q = 0.6 a few
percent of admittance in the wrong place moves the cutoff by several percent.

Fix
---

The open-loop run reads the current that each holder (v1, v2 and the two
converter gates) must supply for every drive. What the paths do not account
for is carried in the state equations as four measured coupling admittances
(in to v1, v2 to v1, in to v2, v1 to v2). The model then read 1.0343 MHz
against 1.0342 MHz at tt, and model_agreement was met at the three corners
(+0.01, -0.20 and -0.91%, signoff sim of the model bench, extracted core).
The couplings are taken at code 12 and used at every code.
