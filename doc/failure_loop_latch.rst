Loop latched with v1 at the supply
==================================

Symptom
-------

At ss_000C_1v71, tuning code 63, with the slow process's trim codes (Vc 13,
fine 15), the filter came up after a 1 ms supply ramp with v1 at 1.68 V, the
servo's state at 0.020 V against 0.344 V and out - vcm 23.9 mV below its level
after a 10 us ramp, and it stayed there to the end of the run, 2.5 ms after the
ramp (recovery bench, extracted core, `signoff sim` at ss_000C_1v71, tune=63,
on the design before the fix). A 10 us input excursion of +400 mV left the
part in the same state (-23.8 mV). +200 mV came back only after 160 us, with
v1 resting for about 100 us near 1.44 V, and -200 and -400 mV came back at
once. In that state the filter passes no signal.

Cause
-----

With v1 forced by a source and the rest of the filter running (hand runs of
a slow v1 ramp, schematic), v2 settles where cell C's output meets the 3:2 sink of cell B.
At ss_000C_1v71, code 63, Vc 13, fine 15, v2 rose with v1 only to 0.810 V at
v1 = 1.07 V (I1 = 8.9 uA, 1.5 Io) and fell to 0.713 V at v1 = 1.69 V
(I1 = 18.8 uA), below the input's 0.735 V. Over that range cell C's io node
rose from 1.55 to 1.65 V, within 60 mV of the 1.71 V supply, which leaves the
idac's output no headroom, so cell C's I3 stopped growing while its Ix/2 copy
did not. Past
v1 = 1.44 V, v2 therefore sat below the input, integrator 1 charged v1 further
and the servo, which raises v1 to raise v2, ran its state to the rail. In the
same sweep at tt_027C_1v80 code 63 and at codes 0 and 12 at ss_000C_1v71, I1
stopped rising first (the I1 diode runs out of source-drain voltage on its vcp
cascode, near 12 Io at code 0 and 6.7 Io at code 12 at ss), and v2 stayed at
or above 0.508, 0.572 and 0.856 V, above the input.

On the 1 ms ramp, the servo's hold ended about 0.3 ms into the ramp with vdd
near 0.5 V. Its state then ran to the rail while the filter could not follow,
v1 reached the supply at about 0.6 ms, and at code 63 at ss the part never left
that state (hand run, extracted core, same codes).

Fix
---

At codes 38 and up the I1 copy's cascodes keep a quarter of their width (w=2
of 8). The I1 diode then runs out of source-drain voltage near 2 Io, so I1
stops at 11.2 uA at ss_000C_1v71 code 63, and v2 at v1 = 1.6 V is 0.803 V,
68 mV above the input (hand run, extracted core). Below code 38 the cascodes
keep their full width. The recovery bench then met its two rows at the three
corners and codes 0, 12 and 63, within 0.003 mV (signoff sim at each corner,
extracted core).

Attempts
--------

1. All I1 cascodes at w=4 of 8, at every code: I1 stopped at 15.3 uA at
   ss_000C_1v71 code 63, where v2 was only 25 mV above the input.
2. All I1 cascodes at w=2 or w=3, at every code: 68 and 45 mV above the
   input at code 63, but the stop lay inside the code 12 swing, and THD at
   code 12 with mid-scale trim fell from -40.2 to -37.0 (w=2) and -38.9 dBc
   (w=3) at ss_000C_1v71, and to -38.7 dBc at tt_027C_1v80 (w=2). At code 0
   the step's overshoot fell from 3.5 to 1.8% at tt, because the stop lay
   near its top (step bench, hand runs, extracted core).
3. The cascodes switched by the tuning code, kept: THD at code 12 with
   mid-scale trim -40.2 dBc at ss_000C_1v71 and the cutoff at code 12
   1.024 MHz at tt_027C_1v80 (1.022 before), from hand runs on the extracted
   core.
4. A supply detector in the servo (an lvt pmos and an lvt nmos diode in series
   that had to carry about 40 nA, at 1.13 to 1.45 V over the corners and
   crossings) cleared the release delay until the supply was up. The output
   at ss_000C_1v71 code 63 then reached its level 117 us after the end of a
   1 ms ramp instead of 1.24 ms. It was taken out, because the operating point
   no longer converged at ss (gmin and source stepping failed): in the
   clean-clone CI run of commit 59f5e38 the step bench at ss_000C_1v71 began
   from ngspice's transient fallback and read 10.4% overshoot and swings of
   151 and 180 mV at codes 0 and 63, and the trim bench's THD run at the ss
   trim codes stopped.

Code 0 on mismatched parts
--------------------------

Symptom. In the offset bench at code 0 at tt_027C_1v80 (30 samples, mid-scale
codes), samples 14 and 21 read -33.2 and -66.4 mV, and the row's three-sigma
span was -44.6 to +37.3 mV. On sample 14 v1 rose from 0.56 V at 15 us to the
supply by 55 us while v2 fell from 2.7 to 32 mV below the input, and the
servo, released at about 40 us, ran its state down without moving v2 (signoff
sim of the offset bench and a hand run of its sample deck, extracted core).

Cause. With v1 forced by a source on the same sample decks, v2 - in peaked
at -5 mV (sample 14) and -29 mV (sample 21) near v1 = 0.55 V, with I1 near
3 Io, and fell beyond (mismatch-free part +73 mV). These parts had no DC
state with v2 at the input. At code 0 the cells run in weak inversion, where
the one-way output 2 sqrt(Io Ix) - (Io + Ix)/2 peaks near Ix = 4 Io, and its
copies' errors grow with Io + Ix rather than with the output. With the 1:1
turn of cell C, DC balance put I1 at 2.25 IU (about 0.84 Io at vcm), and on
these two samples cell C's peak lay below the level that v2 needed.

Fix. integ turns cell C's output round through a 3:2 copy, the ratio of cell
B's damping copy, so that I1 = I2 = IU at DC (about 0.375 Io at vcm at code
0) and all three cells work at one Ix/Io. The model bench reads V1 at 531.8 mV
against vcm at 533.6 mV at tt. C1 is 26.5 um a side and C2 13 um (18.1 and
16.1 before), and the converters are l = 6 (beta 27 against 19 uA/V2), which
holds the cutoff at code 12 (fc_typical 1.046 MHz, fc_trimmed 0.988 to 1.016
MHz). The I1 copy's cascodes are w=3 below code 38 (attempt 3). In the
clean-clone CI run of commit 95eb889 (extracted core) the offset read -8.7 to
+9.4 mV at code 0 and -8.7 to +9.2 mV at code 63 at three sigma, THD at code
12 -49.6, -48.9 and -46.4 dBc at tt, ss and ff (-41.8, -40.2 and
-43.0 dBc in the CI run of commit 2cc59d5), and every row that held before
still held. At ss_000C_1v71 code 63 with Vc 13 and fine 15, a v1 sweep keeps
v2 at least 100 mV above the input from v1 = 0.78 V to the supply, and at
least 220 mV from 0.9 V up, with I1 stopping at 11.6 uA (hand run on a deck of
the CI run of commit bc42a3f, extracted core, mismatch-free), against 68 mV
before.

Attempts for this case:

1. The 3:2 turn with C1 and C2 at 24.6 and 14.5 um sides, sized by ac runs at
   tt for the former cutoff at code 12. The offset at code 0 was met (-8.7 to
   +9.4 mV, signoff sim, extracted core), but in the clean-clone CI run of
   commit b06d0b1 row stability missed at ff_070C_1v89 code 0 (13.8%). Step
   decks of that run with the capacitors varied showed that the code 0
   overshoot follows C1 alone (26% at 22 um, 3 to 4% at 26.5 to 27 um), and
   that the cutoff at code 12 falls with C1 while C2 moves neither much,
   because v2's node total is mostly the servo pair's, the converter's and the
   buffer's gates.
2. Kept: C1 at 26.5 um with the converters at l = 6, which brings the cutoff
   back (results above).
3. Second DC state on two samples. v1 sweeps at code 0 on the 30 offset
   samples with attempt 2 (decks of the clean-clone CI run of commit bc42a3f,
   extracted core) found v2 - in crossing zero once on 28 samples and twice on
   samples 14 and 21. Those two were above the input from about 165 nA to
   1.4 uA of I1 and 19 and 14 mV below it with v1 at the supply, where the
   full-width cascodes let I1 run to 1.93 and 1.81 uA (about 13 Io). Both came
   up in the normal state after the 10 us ramp, but a slow ramp or an
   excursion could leave them in the other. With the switched I1 cascodes at
   w=2 (w=4 below code 38) sample 14 stopped at 1.33 uA only 2 mV above the
   input. Kept: w=1 (w=3 below code 38), where I1 stops at 1.14 and 1.12 uA
   and v2 stays 8 and 10 mV above the input up to the supply (same decks). The
   other 28 samples were not swept again. On them v2 stayed above the input
   from the crossing up to the former stop, and the narrower cascodes cut I1
   off earlier on that curve (reasoning, not a run). THD at code 12 read -49.6
   and -48.9 dBc at tt and ss and the step at ff 5.5, 0.21 and 1.6% at codes
   0, 12 and 63 (hand runs of the same run's decks).

With the input at vcm, v2 held at the input and v1 ramped from 0.25 V to the
supply, the net current into v2 changes sign once on all 30 offset samples at
code 0 (hand runs of the offset bench's sample decks, extracted core, design of
commit 8c7c5ff), so each has one DC state there.

Code 0 with the input held off vcm
----------------------------------

Symptom. The held bench (benches/held.py) holds the input at vcm + 20 and
vcm + 50 mV from a 10 us supply ramp at code 0 with mid-scale codes and reads
each of the offset bench's 30 samples 2.5 ms after the ramp. On the design of
commit 8c7c5ff, samples 14 and 21 end with v1 within 17 and 22 mV of the supply
at + 20 mV and within 15 mV at + 50 mV, and their outputs end up to 13.9 mV
(+ 20 mV) and 42.7 mV (+ 50 mV) below the mismatch-free part's. Row held_latch reads 2 of 30
at both levels and row held_offset -39.4 mV at three sigma at + 50 mV (signoff
sim at tt_027C_1v80 and the clean-clone CI run of commit 3c3c9c6, extracted
core). With the input at vcm - 50 mV, sample 11
ends with v1 at 25 mV and its output 37 mV above the mismatch-free part's
(same bench, hand run). At ss_000C_1v71 the same bench latches 2 of 30 at
+ 20 mV and 5 of 30 at + 50 mV, and at ff_070C_1v89 1 and 2 of 30 (hand
runs on the same samples).

Cause. With v2 held at the input by a source and v1 ramped (hand runs of the
offset bench's sample decks at tt_027C_1v80, code 0, extracted core), the three
cells' Io agree within 0.4% (143 nA), but cell C's output at the I1 stop is
2.03 Io on the mismatch-free part and on sample 14 only 0.93 Io, past a peak of
1.02 Io, while cell C's 3:2 turn reads 1.31 against 1.55. With v2 free and v1
ramped on the same deck, v2 stays at least 2.2 mV below an input at
vcm + 20 mV for every v1, so sample 14 has no state with v2 at the input and
settles with v1 at the supply. Over the 30 samples cell C's output spreads by
26% (one sigma about the mean) near Ix = 0.5 and 2 Io and by 31% at its
largest. At code 0 every copy in the cell works in weak inversion, where a current's mismatch is the pair's
threshold mismatch over n UT, and the cell's output is the difference of I3 and
(Io + Ix)/2, so each copy's error is a share of I3 rather than of the output.
The I3 copy pair xmd/xmdc (pfet_01v8_lvt 4.8/0.6, 9 mV of pair sigma from the
kit's 10.9 mV um) alone gives about 25% of I3 by hand estimate. With v2 held
at the input at vcm + 50 mV (schematic core, the same 30 seeds), nine times
the pair's area and four times that of integ's turns cut the spread of the net
current into v2 at the I1 stop from 0.86 to 0.57 Io, and four times the area
of the cells' output copies to 0.51 Io. 25 times the area of the pair, the
sink copies, the output copies or the turns on top of that moved it by less
than 0.03 Io.

Attempts for this case:

1. The I3 copy pair at w=14.4 l=1.8 (nine times the area), the cells' output
   copies at w=2 l=2, integ's turn units at w=2 l=2 and w=4 l=2, and cell C's
   turn at 2:1, a third above cell B's damping copy, so that cell C's largest
   output clears what v2 needs, with C1 at 30.6 um and R1 at l = 3 to hold Q
   and f0 by the state equations. Drawn and extracted (gm_core SIGNOFF PASS).
   held_latch read 0 of 30 at + 20 mV and 1 of 30 at + 50 mV (sample 11) and
   held_offset 12.6 mV at three sigma, but fc_typical read 1.425 MHz, the step
   at ff_070C_1v89 code 0 overshot 166% with a 400 mV swing, the trim bench's
   operating point failed at ss_000C_1v71 and cell_slope read -0.040 (full
   sign-off run on the working tree, 17 of 33 rows). The overshoot at ff was
   not traced further.
2. Cell C's turn at 2:1 alone (four w=1 l=1 units, C1 30.6 um, R1 l = 3), core
   unchanged. held_latch read 0 of 30 at + 20 mV but still 2 of 30 at + 50 mV
   (samples 14 and 21), and one more part settled with its output 918 mV above
   the mismatch-free part's. fc_typical read 1.097 MHz, the step at ff
   overshot 11.6% and the step's operating point at ss_000C_1v71 failed, so
   that bench started from ngspice's transient fallback (signoff sim at each
   corner, extracted core).
3. As attempt 2 with C1 at 33 um, R1 at l = 2.6 and C2 at 13.5 um, to bring the
   cutoff and the damping back: fc_typical read 0.866 MHz and the step at
   ss_000C_1v71 again started from the transient fallback (125.7% overshoot)
   (signoff sim, extracted core).

None was kept, so the design is that of commit 8c7c5ff and both rows stand in
the pending list with the figures above. At code 0 the cells' copies would need
about half of their present mismatch, or the cells would have to leave weak
inversion there. Larger copies alone broke the cutoff and the damping
(attempt 1, and attempt 3 of the note on the code 0 step), and a larger turn
moved the cutoff and broke the operating point at ss (attempts 2 and 3). The
cell whose copy errors scale its output (design review, finding 23) is the
change that this needs.

Open
----

The servo's hold is timed from the supply's first rise. On a 1 ms ramp it
ended about 0.3 ms into the ramp with vdd near 0.5 V, and the state ran toward
its rail while the filter could not follow. The output came within 5 mV of its
level 0.10 to 0.60 ms after the end of the ramp at tt_027C_1v80 and
ff_070C_1v89 and 0.80 to 1.24 ms after it at ss_000C_1v71 (recovery bench,
extracted core, CI run of commit 7417bab). 2.5 ms after the ramp it is at its
level.
