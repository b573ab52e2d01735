Offset loop moving the output after its release
===============================================

Symptom
-------

With the servo held until about 28 us after the supply ramp, start-up settled
in 28 to 40 us at tt_027C_1v80 (startup bench, extracted core) against the
20 us of row startup. Each code first settled as expected, then moved by 10 to
25 mV after release and crept back over the next 100 us. Code 63 also started
19 us late (see the note on the tuning DAC's gate line).

Cause
-----

Three faults added up.

1. The pair's load diode (w=4 l=20, about 1.3 pF of gate) and the tail node
   with the pair's n-well charge from 2.5 nA, which takes 50 to 200 us. The
   state MIM integrates every millivolt that the load moves after release, so
   the load was still charging when the integrator was let go. The servo_hold
   block bench saw the load move by 100 mV at tt and 296 mV at ss after release.
2. The output stage was dumped to the rails while held and reconnected at
   release. The two halves reconnect at different times and put about 0.2 pC
   into v1, a spike of more than 5 mV on the output at every code.
3. The sink half of the output stage ran its mirror at 0.1 V of drain voltage,
   below saturation at code 63, so the stage's own offset at release was 12 mV
   of output there.

Fix
---

An early phase at the start of the hold, timed by its own ramp, ties the load
diode to ref (whose diode was sized for the same current density) and gives
the tail ten times its current; the pair then settles on its own for the last
17 us of the hold. The load now moves by 2 to 3 mV in the last 5 us before
release at the three corners (servo_hold block bench). The output stage stays
on v1 while held, with the state parked at ref, so release only opens the
state's reset switch. The sink's diode gets its own copy of the sink cascode,
and the PMOS copy that turns the sink half round is cascoded like the source
half, so both halves see matched drain voltages. Single copies then moved by
0.3, 0.5 and 1.0 mV after release at codes 0, 12 and 63 (tt), and the startup
bench settles in 0.5 to 6.3 us at tt, 1.3 to 13.4 us at ss and 0.4 to 5.6 us
at ff (signoff sim, extracted core). The bench prints the servo's correction at
the end of the run: -0.6, -4.5 and -19.6 nA at codes 0, 12 and 63 at tt.

While held, the output stage now injects its start-up transient for about
5 us after the ramp, up to 70% of Io at Io = 0.1 uA (servo_hold block bench),
while the filter itself is still starting.
