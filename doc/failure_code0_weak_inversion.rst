No operating point at tuning code 0
===================================

Symptom
-------

At code 0 (Io = 0.146 uA at mid trim) the filter settles with v1 near the
supply and v2 far from vcm. A 100 mV input step at code 0 moves the output by
-45 mV instead of +100 mV (step bench, tt_027C_1v80, schematic), and the DC
operating point is false with or without a nodeset on the state nodes.

Cause
-----

At Io = 0.1 to 0.2 uA the cells run in weak inversion. There the stacked loop
gives I3 = 2 sqrt(Io Ix), and the cell output becomes
2 sqrt(Io Ix) - (Io + Ix)/2, which peaks at Ix = 4 Io and falls beyond it.
The second integrator needs cell C to deliver 1/Q times the output of cell B,
with cell B at Ix = Icm = 2 Io. In weak inversion that is 1.5 x 1.33 Io = 2.0 Io,
above the 1.5 Io that cell C can reach at any Ix. The loop has no operating
point, and the state runs to the rail. The slope bench measures
dIout/dIx = -0.039 at Io = 0.146 uA near 12 Io (+0.144 at Io = 1.02 uA).

Attempts
--------

1. Output mirror of the cell lengthened from 2 to 4 um to remove its VDS error
   at low current. The cell's gain at Ix = Io fell from 1.60 to 1.53 of
   sqrt(Io Ix) at Io = 0.146 uA (gm_core_slope block bench, tt). No operating
   point at code 0.
2. Uncascoded stack-current copy with L of 3, 4 and 6 um. The gain at Ix = Io
   fell to 1.26 to 1.39, but the larger PMOS put a pole at 4 MHz and the
   filter peaked by 2.3 dB at code 12 (core_ac block bench, tt). Rejected.
3. Analysis of cell sizing: strong inversion at 0.1 uA needs W/L below 0.03,
   which at code 63 (Io = 5.9 uA) needs an overdrive above 1 V in each of the
   two stacked devices, more than the 1.71 V supply allows.

Status
------

Open. Rows stability, step_swing, startup_level, code_change and cell_slope
stand in the pending list with their figures at code 0. The remedy left is a
cell whose subtraction follows its inversion level, or a smaller Icm to Io ratio
at the lowest codes, which costs input range there.

Revision
--------

Icm now follows (tune + 1.5) Iu / 2 and is held at 20 Iu from code 38, which
gives Ix = 0.375 Io at code 0, and the cells run at W/L = 1. Code 0 then has one
operating point at the three corners: the step moves 95 to 98 mV with 0.05 to
8.0% overshoot over codes 0, 12 and 63 (step bench, full sign-off run), start-up settles within
6.3 us at tt, and the cell slope stays positive over both ends of the step
(slope bench, 0.09 to 0.35). With mismatch the -50 mV end still clamps, which
is described in the note on the code 0 step on mismatch samples.
