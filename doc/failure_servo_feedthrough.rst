Offset loop feeding the input through to v2
===========================================

Symptom
-------

With the offset loop wired in, the stopband at code 12 fell from 36 dB to 16 dB
(ac bench, tt_027C_1v80, extracted core), while the passband and the cutoff
stayed in place.

Cause
-----

The servo's input pair compares v2 with in. Its gates, about 0.2 pF each, and
its floating tail couple the input straight onto v2 above a few megahertz,
where the filter itself has rolled off, so the coupled signal sets the
attenuation at 10 MHz.

Fix
---

An RC low-pass (res_high_po w=0.35 l=215, about 200 kOhm, and a 1 pF MIM)
sits on the pair's in-side gate only. The stopband came back to 36.0 dB at tt,
38.4 dB at ss and 33.7 dB at ff (ac bench, extracted core). A matching filter
on the v2 side was tried first and removed: its capacitance loads v2 near f0
and raised Q. The planted fault tests/cases/servo_filter_bypassed.patch
takes the pair's gate from ahead of the filter and must fail row stopband.
