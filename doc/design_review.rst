Design review
=============

The plan was reviewed against the specification before design work, and again
later by reading alone. Each finding is listed with its failing case, its
severity, the fix or the reason for none, the test or run that covers it, and
what that run showed. Figures are from the schematic at the corner named, from
the sign-off run recorded in the README unless a block bench is named.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 16 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 1
     - Mirror poles inside the two-integrator loop raise Q and the cutoff (tt, code 12)
     - serious
     - Few mirrors per path, short PMOS copies with a cascode instead of long ones, damping copy set from the whole filter's AC run (3:2), series res_high_po with each MIM
     - ac bench, step bench, codes 0, 12, 63
     - Peaking 0.12, 0.17 and 0.45 dB at tt, ss and ff. The idac's output capacitance had added 14.8 dB (see the note on DAC output capacitance); fixed by output cascodes. The 7:5 damping copy left 11% step overshoot at code 12, so it is 3:2
   * - 2
     - Offset budget with the kit's mismatch constants, 3 sigma of 15 mV over 30 samples
     - serious
     - Offset bench as a command bench, the sample against MC_MM_SWITCH=0, both from a transient
     - offset bench, 30 samples at tt
     - Missed: sigma 55 mV. A .sens split over all 309 gates names the I3 copies of cells A and B (27 to 30 mV each); three recorded attempts are in the note on offset
   * - 3
     - A model with static parameters cannot agree within 3%
     - serious
     - Model with each loop path's poles
     - model bench
     - Not built yet; listed as pending
   * - 4
     - Node capacitance left out the converter and buffer gates
     - moderate
     - C1 and C2 set from the whole filter's AC run (MIM 21.8 um square)
     - ac bench at tt
     - fc_typical met at 1.04 MHz
   * - 5
     - At code 0 the cells reverse their gain and the loop settles at a false point
     - serious
     - Icm follows Io; slope bench and code 0 in the step, startup and change benches
     - slope, step, startup, change benches
     - Confirmed and still open: in weak inversion cell C cannot reach 1/Q times cell B, so no operating point exists at code 0 (see the note on code 0)
   * - 6
     - No Vc code meets 0.1 uA at the bottom of the test triangle
     - serious
     - One-way output with the (Io + Ix)/2 subtraction taken from the input stack; Vc device under the Ix diode; Vc searched at each corner
     - gm_core_dc block bench, cell bench
     - The one-way output holds the zero end (0.02 uA at Ix = 0.3 uA, block bench, tt). In test mode the error is 0.30 to 0.32 uA: 0.14 uA static near Ix = Io, the rest while the output leaves its clamp; the Vc range saturates at ff
   * - 7
     - Square-law design centre ignores moderate inversion
     - serious
     - Design centre taken from the whole filter's AC run
     - ac bench at tt
     - 1.04 MHz at tt. With Vc at mid scale the untrimmed cutoff spans 0.69 to 1.44 MHz over the three corners; the production trim, which also moves Vc, lands on fine codes 8, 5 and 1 at ss, tt and ff, the last near the end of its range
   * - 8
     - Noise estimate counted too few sources
     - moderate
     - Estimate from .noise of the whole filter
     - noise bench
     - 893 uVrms at tt: the stretch row stays unmet
   * - 9
     - fc_code0 and fc_code63 not read over temperature
     - moderate
     - Trim bench prints fc0 at 0 C and fc63 at 70 C
     - trim bench
     - Printed at every corner
   * - 10
     - A kind-analog configuration would fail the lock check
     - not a fault
     - None needed
     - gm_core configuration, once the core is drawn
     - Not run yet; the core is not drawn

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 16 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 1
     - A live change of the tuning code from 12 or 63 to 0 can latch the loop
     - serious
     - Change bench with live code changes and test-mode exit at code 0; project row code_change
     - change bench
     - Code 0 has no operating point at all, so the case is open with finding 5
   * - 2
     - A 50 mV input at code 0 drives cell C into gain reversal while the overshoot figure passes
     - serious
     - Overshoot taken against the magnitude of the step; project rows step_swing and cell_slope
     - step and slope benches
     - Confirmed: the output moves the wrong way at code 0 and the slope is -0.039 at the code 0 currents
   * - 3
     - Trim redone at each corner's supply hides the supply dependence of the cutoff
     - serious
     - Trim bench trims at 27 C and 1.80 V and prints code 12 at 1.71, the corner's own and 1.89 V; project row cell_error_held with the Vc code searched at 27 C and 1.80 V
     - trim and cell benches
     - Confirmed: the trimmed cutoff moves by about 4% from 1.71 to 1.89 V at tt, so fc_trimmed misses at the supply ends. At fixed Io the cell outputs rise 10 to 12% over that range (1.57 to 1.72 uA in cell A): the cascode of the I3 copy is biased from the ground-referenced Io sink node while its diode hangs from vdd. The fix left for the next round is to cascode both sides of that copy from one vdd-referenced bias
   * - 4
     - Only codes 0, 12 and 63 were run, so swapped DAC bits or a wrong Icm cap pass
     - moderate
     - Codes bench on the top-level netlist at all 64 codes; project rows tune_law and icm_law
     - codes bench
     - Io within -0.17 to +0.04% and Icm within 0.19 to 0.23% of their laws over all 64 codes at tt; one sweep point at ss reads a collapsed state (listed)
