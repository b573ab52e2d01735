Output offset set by the cells' current copies
==============================================

Symptom
-------

The 30-sample offset run at tt_027C_1v80 gave sigma = 55 mV (mean -/+ 3 sigma
of -184 and +156 mV) against the 3 sigma limit of 15 mV. The budget estimate
was 5 to 8 mV.

Cause
-----

The output of a geometric-mean cell is the difference I3 - (Io + Ix)/2 of two
currents about twice its own size, so a threshold error in any device that
carries I3 or the subtracted halves reaches the output amplified. A DC
sensitivity run (.sens of out - vcm to a 0 V source in series with every gate,
309 devices, tt) weighted by the kit's threshold mismatch constants gives
66 mV in all: 47 mV from cell B, 43 mV from cell A, 14 mV from integ, 8 mV from
sqlaw, under 4 mV from each other block. The largest single terms are the
4/1 pfet_01v8_lvt pair that copies I3 in cells A and B, 27 to 30 mV each, with
a sensitivity near 5 V/V.

Attempts
--------

1. sqlaw and integ PMOS copies from 2/1 to 4/2: sigma 55 to 49 mV (30 samples,
   tt). Peaking at ff_070C_1v89 rose from 0.45 to 0.55 dB.
2. The sensitivity split above, which names the I3 copy as the main term.
3. I3 copy pair from 4/1 to 16/2: sigma 49 to 30 mV (30 samples, tt), but
   1.0 dB of peaking at tt. A series resistor of 20 um res_high_po with each
   MIM brought the peaking to 0.36 dB but cut the 10 MHz attenuation to 29.5 dB,
   and the 8/2 pair with a 12 um resistor peaked by 0.71 dB at ff_070C_1v89.

Status
------

Open, and none of the attempts is kept: each traded a binding row that was met
(peaking, stopband) for an offset that still missed by a factor of two or more.
Reaching 3.8 mV sigma would need the I3 copies, the stacks and the integ
mirrors each several tens of times larger, which the loop-phase budget does not
allow at these currents. The offset row stands in the pending list with its
figure.

Revision
--------

The offset loop (cells/servo.spice) holds v2 at the input's DC level whatever
the cells' mismatch. Over 30 samples at tt_027C_1v80 the output offset against
the nominal part is 3.06 mV sigma, -10.0 and +8.4 mV at mean -/+ 3 sigma
(offset bench, extracted core, settled 560 us after a 10 us supply ramp, the
level moving less than 0.2 mV over the last 60 us), with servo corrections of -0.75 to
+0.57 uA. Row offset is met.
