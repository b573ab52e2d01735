Design review
=============

The plan was reviewed against the specification before design work, again by
reading alone after the first cut, and once more after its revision. The
changes made while building the revision were reviewed by reading and hand
calculation, with only the specification and the plan as inputs. Each finding
is listed with its failing case, its severity, the fix or the reason for none,
the test or run that covers it, and what that run showed. In the first two
tables the results are the first cut's, from its sign-off run on the schematic,
with a line for the revision where it changed the outcome. The later tables
give runs of the revised circuit with gm_core from its extracted layout
(`signoff sim` of the bench at the corner named), unless a block bench is
named.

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
     - Missed: sigma 55 mV. A .sens split over all 309 gates names the I3 copies of cells A and B (27 to 30 mV each); three recorded attempts are in the note on offset. Revision: with the offset loop, sigma 3.06 mV, -10.0 and +8.4 mV at mean -/+ 3 sigma; met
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
     - Confirmed and still open: in weak inversion cell C cannot reach 1/Q times cell B, so no operating point exists at code 0 (see the note on code 0). Revision: with Icm = (tune + 1.5) Iu / 2, code 0 has one operating point at the three corners and the step moves 95 to 98 mV; on mismatch samples the -50 mV end still clamps (finding 16)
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
     - gm_core configuration
     - The kind-analog configuration passes the lock check with the rest: SIGNOFF PASS for gm_core (drc, lvs, pex, core_slope at three corners, and its planted fault)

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
     - Code 0 has no operating point at all, so the case is open with finding 5. Revision: a change to code 0 and the test-mode exit at code 0 settle within 8.2 mV of the reference at tt; met
   * - 2
     - A 50 mV input at code 0 drives cell C into gain reversal while the overshoot figure passes
     - serious
     - Overshoot taken against the magnitude of the step; project rows step_swing and cell_slope
     - step and slope benches
     - Confirmed: the output moves the wrong way at code 0 and the slope is -0.039 at the code 0 currents. Revision: the step moves 95.2 to 98.2 mV at every code and corner, and the slope is 0.09 to 0.35 over both ends of the step; both rows met
   * - 3
     - Trim redone at each corner's supply hides the supply dependence of the cutoff
     - serious
     - Trim bench trims at 27 C and 1.80 V and prints code 12 at 1.71, the corner's own and 1.89 V; project row cell_error_held with the Vc code searched at 27 C and 1.80 V
     - trim and cell benches
     - Confirmed: the trimmed cutoff moves by about 4% from 1.71 to 1.89 V at tt, so fc_trimmed misses at the supply ends. At fixed Io the cell outputs rise 10 to 12% over that range (1.57 to 1.72 uA in cell A): the cascode of the I3 copy is biased from the ground-referenced Io sink node while its diode hangs from vdd. The fix left for the next round is to cascode both sides of that copy from one vdd-referenced bias. Revision: done; the trimmed cutoff at tt moves 1.8% over the supply range (0.988 to 1.006 MHz), but ff runs out of fine range (see the note on the trim window)
   * - 4
     - Only codes 0, 12 and 63 were run, so swapped DAC bits or a wrong Icm cap pass
     - moderate
     - Codes bench on the top-level netlist at all 64 codes; project rows tune_law and icm_law
     - codes bench
     - Io within -0.17 to +0.04% and Icm within 0.19 to 0.23% of their laws over all 64 codes at tt; one sweep point at ss reads a collapsed state (listed). Revision: Io within -0.07 to +0.37% and Icm within -0.07 to +0.14% at the three corners; both rows met

First runs of the revision
--------------------------

The plan's four first runs were made before the core was drawn and repeated on
the extracted core. Their results on the circuit as kept are these.

.. list-table::
   :header-rows: 1
   :widths: 6 30 64

   * - No.
     - Run
     - Result
   * - 1
     - gm_core alone at the code 0, 12 and 63 currents over both ends of the step, at ss_000C_1v71 and ff_070C_1v89 (slope bench; gm_core_dc and core_ac block benches at the crossings)
     - The slope stays positive over the whole state range at the three corners (0.09 to 0.35), and the nominal step at code 0 (run 3) shows cell C following 1.5 times cell B with no output clamped at the -50 mV end. The core with code 12 bench currents keeps 0.96 to 1.05 MHz at the five crossings
   * - 2
     - The stack, Io source, I3 diode and buffer source at code 63 at ss_000C_1v71 with the step's top, at fine 15 and at the trim code (scripts/headroom.py)
     - The Io source keeps at least 229 mV and the buffer source 195 mV, but xm3k's self-cascode sits at the edge of saturation (-6 to +5 mV) at fine 14 and 15 with the step's top, inside the 50 mV margin (finding 14)
   * - 3
     - The whole filter's step and startup at code 0 at the three corners (step and startup benches)
     - One operating point and no limit cycle: the step at code 0 moves 95 to 98 mV, and start-up settles within 6.3, 13.4 and 5.6 us at tt, ss and ff
   * - 4
     - The servo alone, then in the filter (servo block benches; lift, startup and offset benches)
     - fu / f0 = 0.0023; lift +3.11, +0.33 and -1.24% at codes 0, 12 and 63 at tt (missed, finding 11); correction at the end of start-up -0.6, -4.5 and -19.6 nA at tt; 30-sample offset 3.06 mV sigma, each sample's correction printed by the offset bench (-0.75 to +0.57 uA)

Findings on the revision
------------------------

The plan's revision after the first cut was reviewed by reading and hand calculation (findings 11 to 16). Each finding's run is listed with what it showed on the revised circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 16 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 11
     - The servo's doublet lifts the passband above its unity-gain frequency by fu / (Q f0); at code 0 with fu = 30 kHz, 11% and a step overshoot of 13.4%
     - serious
     - Output transconductor biased from an Io copy (ioz), so fu / f0 is the same at every code; front pair of about 5 nA on a 9.4 pF state
     - servo_loop and servo_dc block benches; lift bench at codes 0, 12 and 63; step bench
     - fu = 2.42 kHz at code 12, fu / f0 = 0.0023, and K within 0.067 to 0.078 per uA from Io = 0.146 to 4.6 uA (servo_dc block bench, tt and ss_000C_1v71). The step at codes 0, 12 and 63 overshoots 0.5 to 3.3% at tt, 0.05 to 2.3% at ss and 1.0 to 8.0% at ff (full sign-off run); stability met. The lift with the servo running is +3.11, +0.33 and -1.24% at tt: the doublet itself is about 0.3%, the rest is the filter's own DC gain error, which the servo removes at DC only. Row servo_lift missed (note on the passband lift). The ac run with the servo held was not run as a separate deck
   * - 12
     - A slow servo rides the start-up and leaves an error that decays with its own time constant
     - serious
     - Servo held, with its state parked at ref, until an analog delay after vdd and after tm; startup and offset benches print the correction; offset bench runs 560 us
     - servo_hold block bench at three corners; startup bench at three corners; offset bench
     - Release 27.4 to 28.4 us after the ramp and 34.1 to 35.6 us after tm (servo_hold, three corners). The first build moved the output 10 to 25 mV after release; after the fixes in the note on the offset loop's release, start-up settles in 6.3 us at tt, 13.4 us at ss and 5.6 us at ff, with end corrections of -0.6, -4.5 and -19.6 nA at codes 0, 12 and 63 (tt). The servo's time constant is 59 us at code 12 (servo_loop), so the offset bench's 560 us are about 9 time constants after release
   * - 13
     - A pfet_01v8 servo pair has no headroom at code 63, ss_000C_1v71
     - serious
     - pfet_01v8_lvt pair w=10 l=8.5 nf=2 (85 um2 a device) with bodies on the common source; buffer follower 40 um2
     - servo_dc block bench at tt and ss_000C_1v71; offset bench, 30 samples
     - The pair works from vcm = 0.45 to 0.80 V at ss_000C_1v71 with 1.44 Io of range and 2.0 mV offset sigma (pair 1.67 mV), servo_dc block bench. Over 30 samples the output offset is 3.06 mV sigma, -10.0 and +8.4 mV at mean -/+ 3 sigma; row offset met
   * - 14
     - Headroom at code 63, ss_000C_1v71 was worked at mid trim only, and the output branch was not budgeted
     - serious
     - Cell W/L = 1 from the headroom table; low-voltage regulated cascodes on the idac outputs
     - scripts/headroom.py (doc/headroom.rst); tune and trim benches at ss_000C_1v71
     - The rows hold at ss: tune ratio 5.67, trimmed cutoff 0.988 to 0.999 MHz with fine 14, fc_code63 2.31 MHz. The table misses its 50 mV margin in three places: xm3k's self-cascode is at the edge of saturation (-6 to +5 mV) at code 63 with fine 14 and 15 at the step's top at ss, the I3 copy cascodes are up to 0.11 V short at ff, and the output cascodes on vcn are up to 0.14 V short at code 63 (0.21 V in test mode at ff). The io headroom keeps 229 mV and the buffer source 195 mV. A first version of the table took its operating points from the solver, which failed on six conditions (among them ss code 63 at fine 13 to 15) and showed xm3k 0.16 V out of saturation and 81 mV of io headroom; the table now reads the end of a power-up transient (note on the false operating point). Listed in pending under headroom
   * - 15
     - Q up to 0.86 at ff overshoots 10.6%, and the first cut's steps overshot 2.2 to 2.4 points more than their peaking implied
     - serious
     - Q held between 0.6 and 0.76 by the 3:2 damping copy with the revision's converters and cascoded integrator copies
     - step bench at three corners; ac bench
     - Overshoot at most 3.3% at tt, 2.3% at ss and 8.0% at ff over codes 0, 12 and 63; peaking 0.04, 0.001 and 0.07 dB at code 12 (full sign-off run). Q was not extracted as a figure of its own
   * - 16
     - At code 0 the -50 mV end of the step sits within one sigma of the one-way clamp
     - moderate
     - Icm = (tune + 1.5) Iu / 2; code 0 step on 30 mismatch samples as project rows step0_overshoot and step0_swing
     - slope bench over both ends at three corners; step0 bench, 30 samples
     - The nominal slope stays positive over both ends (0.09 to 0.35 at the three corners). On mismatch samples the case is confirmed: 18 of 30 overshoot more than 10% and 27 of 30 move outside 90 to 110 mV at tt, because a clamped cell stops v2 above the input and the servo then winds v1 to the rail. Both rows missed (note on the code 0 step on mismatch samples)

Review of the changes made while building the revision
------------------------------------------------------

Fourteen changes to the plan made while building the revision (the bias of the copy cascodes from an Io replica in gm_core, self-cascoded stacks, cascoded cell outputs, converter and integrator sizing, regulated idac cascodes, the servo's input filter, output stage, hold and precharge, matched servo mirrors, the gate capacitor on iu, and the simulator option rshunt) were reviewed in two parts by reading and hand calculation, each by a reviewer that had no part in them and had only the specification and the plan. Findings R1 to R7 are from the first part and R8 to R12 from the second. A fifteenth change, a production trim that raised Vc when fine ran out, had its own review (R13 to R16) and was withdrawn.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 16 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R1
     - Change 8: the correction range is too small at low codes; at code 0 a 4 sigma sample needs 0.6 to 1.4 Io against the stage's 0.75 Iz of linear range
     - moderate
     - None yet; a floor on Iz with the front end scaled to keep fu / f0 was proposed
     - step0 bench, 30 samples
     - Confirmed in part: in the failing code 0 samples the servo saturates, but the first cause there is the cell clamp (finding 16). Open, in pending under step0_overshoot and step0_swing
   * - R2
     - Change 8: the hold gates only the output stage, so the free state MIM stores the start-up lag
     - moderate
     - None needed as built: the state is reset to ref while held, which the description had left out
     - startup bench at three corners
     - Start-up met at the three corners after the later fixes; the release is not a Schmitt trigger and crosses its threshold on a ramp of about 25 mV/us
   * - R3
     - Change 6: the idac's regulating amplifiers have no stability evidence; the regulated node's pole falls to about 2 MHz at code 0, fine 0, ff
     - moderate
     - None yet; a loop-gain bench at codes 0 and 63 at every corner was proposed
     - not run
     - Open, in pending under review-idac-loops
   * - R4
     - Changes 1, 4, 5: a pfet_01v8 copy on vcp would lose its headroom at code 63, ss
     - moderate if pfet_01v8
     - None needed: every device on vcp and every converter copy is pfet_01v8_lvt
     - read from cells/gm_core.spice, sqlaw.spice and integ.spice
     - Not a fault as built
   * - R5
     - Change 5: the w=32 l=2 integrator cascodes add about 2.7 degrees of lag at code 12
     - minor
     - None; the series resistors' zeros and C were set from the whole filter's AC run
     - ac and step benches
     - Peaking at most 0.07 dB and overshoot at most 8.0% at the three corners (full sign-off run)
   * - R6
     - Changes 7, 9: the 2.4 mV offset budget leaves out the follower's source and the servo's load mirror
     - minor
     - None; the budget was checked by the sampled run
     - offset bench, 30 samples
     - 3.06 mV sigma against the 5 mV that the row allows; met
   * - R7
     - Change 2: the body connection of the series devices is not stated
     - minor
     - None needed: xmtk and xm3k sit in their upper devices' p-wells (bodies on ix and n4)
     - gm_core LVS
     - Not a fault as built
   * - R8
     - Change 10: ref sits 34 to 43 mV below the load diode's own level and the load settles with a 17 to 22 us time constant at the extreme corners
     - moderate
     - None yet; a replica of the load diode for ref was proposed
     - startup bench at ss and ff; servo_hold block bench
     - ref sits 11 mV below the held load at tt (0.299 against 0.310 V), and the load moves 1.8 to 3.0 mV in the last 5 us before release at the three corners; start-up met at ss and ff. Kept as it is
   * - R9
     - Change 10: the servo's load mirror is missing from the offset budget
     - minor
     - None
     - offset bench
     - Row met, as R6
   * - R10
     - Change 11: the output stage injects up to 70% of Io for about 5 us after the ramp while held
     - moderate
     - None yet; steering the stage to the rails during the early phase only was proposed
     - startup bench at three corners
     - Start-up met at codes 0, 12 and 63 at the three corners; the injection may add to the code 0 clamp on mismatch samples. Open, in pending under review-servo-injection
   * - R11
     - Change 13: the gate capacitor refers iu to vss, so supply ripple above about 100 kHz reaches the units' gate-source voltage
     - minor
     - None yet; a sink switched by the early phase instead of the capacitor was proposed
     - no bench covers supply ripple
     - Open, in pending under review-iu-ripple
   * - R12
     - Change 14: rshunt hides a silent fall-back of the operating point and gives floating nodes a DC path
     - serious
     - rshunt kept; the rows read the outcome (gains, cutoffs, levels), so a false point fails its row rather than passing
     - tune bench at ss_000C_1v71 with and without the option
     - With rshunt the three-copy operating point converged and matched the run without the compatibility mode. No deck yet fails on a fall-back by itself. Open, in pending under review-op-fallback
   * - R13
     - Change 15 (trim raises Vc when fine runs out at code 0): the cell error row would be judged at a Vc code that is not shipped, and at ff the shipped code carries several times the cell error limit
     - serious
     - Change withdrawn
     - trim bench at ff_070C_1v89 with the change
     - Confirmed: Vc went to code 31, the trimmed cutoff still read 1.068 to 1.094 MHz and the cell error at the production codes was 0.73 uA. The change was taken out; fc_trimmed stays in pending (note on the trim window)
   * - R14
     - Change 15: fc_typical is read at mid-scale Vc while the parts trim to Vc code 0 or 3, so the design centre sits off the fine range's middle
     - moderate
     - None: fc_typical is defined at mid-scale codes; the spread of 1.55 between ss and ff at 27 C exceeds the fine range's 1.36 wherever the centre sits
     - trim bench at three corners
     - tt trims to fine 2, ss to fine 14 and ff runs out below fine 0. Open under fc_trimmed
   * - R15
     - Change 15: a trim that cannot reach the cutoff returns codes without an error, and the Vc bisection assumed a monotonic cutoff
     - moderate
     - Withdrawn with the change; the production trim as kept reports a saturated fine search in its result
     - pytest of trim/
     - Not applicable after the withdrawal
   * - R16
     - Change 15: THD is not shown at the production codes (tt and ss ship at Vc code 0, the thd bench runs at mid scale)
     - minor
     - None yet
     - thd bench at mid-scale codes only
     - Open; THD is -38.5, -36.5 and -40.3 dBc at mid-scale codes (thd bench, tt, ss, ff)

Findings on the revision after the corners
------------------------------------------

The plan's revision after the corners was reviewed by reading and hand calculation (findings 17 to 21). Findings 20 and 21 concern the offset loop's windup and recovery and have no run yet.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 16 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 17
     - The trim-window budget contradicted a rule that ss and ff land inside fine codes 1 to 14
     - serious
     - fc_trimmed alone judges the fine search; ss and ff may use the range's ends; the spread is measured by term
     - trim bench at the three corners, doc/spread_table.rst
     - tt trims to fine 7, ss to fine 15 and ff to fine 0, and fc_trimmed holds at all three (0.994 to 1.016, 0.976 to 0.995 and 1.003 to 1.028 MHz, trim bench, schematic). The spread table shows the integrating node as the largest term (1.225) and the loop lags second
   * - 18
     - Widened converters cut tune_ratio below 5
     - serious
     - Converters at w=2, beta kept near 19 uA/V2 by l=10; the gate (92 to 109 fF over the codes) is about 13% of the node, above the tenth that the fix asked for
     - tune bench at the three corners
     - tune_ratio 6.19, 6.59 and 6.51 at tt, ss and ff (schematic); it rose because the gate moves C by about 2% over the codes only
   * - 19
     - A standing current in the cell's output diode cannot reach the low-end budget
     - serious
     - Not used; the low end is analysed as the law's zero Ix0
     - cell bench, cell_low block bench
     - Ix0 is about 0.008 Io at tt and 0.010 Io at ss (cell_low block bench, schematic) and 0.023, 0.022 and 0.015 Io at tt, ss and ff in test mode (cell bench, extracted core, CI run of commit 069dfd0); the test-mode error near I2 = 0 is 0.137 uA at tt; cell_error stays in pending with the note on the cell's low end
   * - 20
     - Clamping the servo's state leaves some code 0 samples with no operating point
     - serious
     - Not built yet
     - step0 bench, overload bench
     - Not run; step0 rows stay in pending
   * - 21
     - Recovery from the servo's clamp is slew-limited
     - moderate
     - Not built yet
     - overload bench
     - Not run

Findings on the revision at the cell's low end
----------------------------------------------

The plan's revision at the cell's low end was reviewed by reading and hand calculation (findings 22 to 25).

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 16 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 22
     - At ff the middle of the triangle (+0.10 uA at I2 = 1 uA) cannot be reached through the search point
     - serious
     - The term was traced in the cell_copies block bench at ff_070C_1v89; three changes were tried (see the note on the cell error near I2 = 0)
     - cell_copies block bench, cell bench at the three corners
     - The term is the I3 copy reading 1.6% high (its cascodes' drains at 1.57 and 0.48 V), I3 reading 3.4% high from xm3k's drain 0.58 V above xmtk's, and the Vc drop at 1 uA (cell_copies block bench, ff, schematic). xmd/xmdc at w=9.6 l=1.2 met cell_error at the three corners on the schematic (0.077, 0.090 and 0.099 uA) but broke the tune bench's operating point at ss and put the untrimmed cutoff at 1.057 MHz, and was withdrawn. cell_error reads 0.124 uA at ff (extracted core, sign-off run of commit fa2b53a) and stays in pending
   * - 23
     - Copy mismatch in the test path exceeds the Vc range
     - serious
     - The sink copies are w=3 l=3 (a third of the old sigma); the I3 pfet copy is unchanged; the cell bench runs on 30 samples at tt
     - rows cell_error_samples and cell_vc_samples
     - 26 of 30 samples finished: 0.110 to 0.502 uA after the Vc search, codes 1 to 31, 4 outside codes 3 to 28; 4 samples' triangles did not finish in 16 minutes and were stopped (cell bench on the samples in the sign-off run of commit fa2b53a, extracted core). The bench is now make cell-samples, outside CI; pending item cell-samples
   * - 24
     - Balancing io against its sink does not cure the code 0 step
     - serious
     - The sink offset is about 4% of Io at every code; the code 0 step on 30 samples is read again
     - step0 bench on 30 samples
     - 17 and 21 of 30 samples outside the step0 rows' limits at code 0, against 17 and 26 before (step0 bench, extracted core, sign-off run of commit fa2b53a); the rows stay in pending
   * - 25
     - The low-end budget was below the revision's own measurement
     - moderate
     - The budget table in the note on the cell error near I2 = 0 carries the measured terms
     - cell bench at the three corners
     - Measured terms (cell bench, extracted core, sign-off run of commit fa2b53a): the low end -54, -88 and +11 nA below I2 = 0.1 uA at tt, ss and ff, the middle +87, +59 and +124 nA near 0.8 uA, the Vc step -12 to +8 nA at I2 = 10 uA; the balance of io against its sink drifts 0.9 nA over the triangle (test_balance block bench, tt, schematic); cell_error 0.087, 0.088 and 0.124 uA

Review of the Vc string and converter change
--------------------------------------------

The Vc string on an lvt diode reference, the converters at nfet_01v8_lvt w=2 l=10 in place of the plan's nfet_01v8, and the rows trim_vc_code and thd_trimmed were reviewed once by reading and hand calculation, by a reviewer that had no part in them and had only the specification, the plan and a description of the change.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 16 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R17
     - The string's range was set from schematic zeros while cell_error is read on the extracted core; if the extracted zero at ss lay as low as the old code 0 suggested, ss would land on codes 0 to 3
     - serious (conditional)
     - The cell and trim benches run on the extracted core in the sign-off run
     - cell and trim benches at the three corners, extracted core
     - See the sign-off run in the README: the Vc codes picked there are the figures of row trim_vc_code
   * - R18
     - At ff the string's code 0 lies about 0.09 V below the error's zero, near the 3 uA stop of the trim, so a mismatched part could stop the trim
     - moderate
     - None yet
     - cell and trim benches at ff with the error logged at codes 0 and 31
     - Open, in pending under review-trim-stop
   * - R19
     - The zero rises about 0.12 V per volt of supply and the string does not follow it, so a part trimmed at 1.80 V reads 0.035 to 0.07 uA more error at 1.89 V
     - moderate
     - None yet
     - row cell_error_held
     - At ss_000C_1v71 the held code is two codes above the corner's own (cell bench, schematic); the held error is set by the low end in any case
   * - R20
     - The Vc device moves the cutoff at code 12 by 2.6% over the codes 11 to 16 that the search picks, against 1% in the plan
     - moderate
     - Budget the measured term; the window closes with it (spread table)
     - trim bench, spread table
     - fc_trimmed holds at the three corners with it; the plan's 1% is not met and stays in pending under review-vc-cutoff
   * - R21
     - The model bench compares at Vc code 16 while parts trim to codes 11 to 16
     - moderate
     - None yet; both sides use the same code 16, so the row compares like with like
     - model bench
     - Open, in pending under review-model-vc
   * - R22
     - The converters' beta spread may be understated against a width law fitted to the plan's figures (1.146 predicted at w=2)
     - moderate
     - Measured the plan's way in the sqlaw_beta block bench
     - sqlaw_beta block bench at ss and ff, 27 C
     - 18.56 against 19.39 uA/V2, 1.045 (schematic); the old w=0.86 device measured 1.100 there, not 1.283
   * - R23
     - Converter gate above a tenth of its node (13 to 14.5%)
     - moderate
     - Kept; the rule's purpose (C moving with the code) is checked by tune_ratio
     - tune bench
     - tune_ratio 6.19 to 6.59 (schematic)
   * - R24
     - vcm and the converters' overdrive at code 63 differ from the plan's figures (vcm about 0.57 V at code 12, 0.27 V of overdrive at code 63)
     - minor
     - Figures corrected in the README and datasheet
     - sqlaw_beta block bench
     - vcm 0.566, 0.599 and 0.526 V at code 12 at tt, ss and ff (sqlaw_beta block bench, schematic)
   * - R25
     - trim_vc_code would be read at the corner's supply if the bench set only 27 C
     - minor
     - None needed: the trim bench passes 27 C and 1.80 V to every measurement
     - trim bench
     - Confirmed by reading benches/trim_bench.py

Review of the test-mode and sink change
---------------------------------------

The change that feeds the trimdac from ti1 in test mode, holds the sink reference below io by a fixed current, cascodes each cell's io sink copy and makes the cell bench's triangle static was reviewed once by reading and hand calculation, by a reviewer that had no part in it and had only the specification, the plan and a description of the change. The description proposed a 6 nA offset taken from the idac's sink reference; the results below are on the design as built, where the offset sits in each cell.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 16 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R26
     - The 6 nA offset was sized on runs in which the uncascoded sink copy already left about 30 nA more in the bottom diode at I2 = 0; with the copy cascoded the zero moves up and the low end grows to about 0.18 uA (tt)
     - serious
     - The offset is chosen again with the cascode in, from a sweep of the offset in the cell_low block bench
     - cell_low block bench at the three corners, cell bench
     - Confirmed: with the sink cascoded the zero came back at 25 to 35 nA (cell_low block bench, schematic). The offset is now about 4% of Io pushed into each sink copy by a small pfet on vcp (w=0.42 l=14), chosen from l=12, 14 and 16 in the cell bench at the three corners, and the idac's fixed offset was removed
   * - R27
     - In test mode cell A's io comes from the idac's ioa output, whose compliance at ss_000C_1v71 with I2 = 10 uA may be 10 to 110 mV short of the 50 mV margin
     - moderate
     - Checked in the macro's test-mode bench, which prints io against I2
     - test_balance block bench at ss_000C_1v71
     - io stays 0.17 to 0.45% above I1 over the whole triangle at the five crossings, ss_000C_1v71 among them, and what stays in the bottom diode drifts by at most 1.1 nA over a triangle (test_balance block bench in make crossings, schematic)
   * - R28
     - At ff_070C_1v89 and I2 = 0 the ix node sits 0.19 to 0.25 V above vss, which may leave the new cascode on xmsm without saturation margin, so the copy moves by about 5 nA over the low end
     - moderate
     - The cascode's bias and the copy's drift are measured at the low end at ff
     - cell_sink block bench at ff_070C_1v89
     - The copy holds its reference within -0.08 to +0.06% over the triangle at ff and within -0.4% at I2 = 0 at code 63 only (cell_sink block bench, schematic)
   * - R29
     - A fixed cascode gate cannot hold xmsm's drain near 0.1 V over Io of 0.094 to 5.9 uA
     - moderate
     - The cascode gate vcs is an nmos vgs at io from a replica fed by vcp, so it follows the code
     - headroom table, cell_sink block bench
     - The copy holds within -0.03 to +0.05% at code 0 and -0.03 to +0.01% at code 63 (cell_sink block bench, ff, schematic); the new cascodes keep +0.19 V and more at code 63 with fine 15 at ss (cell_headroom block bench, schematic)
   * - R30
     - Row cell_static reads the zero on both slopes, but a cell whose zero lies below Ix = 0 has no zero in the triangle, so the row would read zero trivially
     - moderate
     - The cell bench also prints slope_gap_na, the largest difference between the two slopes' outputs at equal I2 below 50 nA; the row keeps the zeros
     - cell bench, pytest cases for slope_gap with a known answer in both orders and a missing input
     - ix0_split_na 0.016 nA at tt and ss and zero at ff, where the output does not clamp; slope_gap_na 3.2 to 3.7 nA (cell bench, extracted core, sign-off run of commit fa2b53a)
   * - R31
     - The cell error depends on the fine code in test mode, so a Vc search read at another fine code would pick a wrong code
     - minor
     - None needed in the trim, which reads the cell error at fine 8 only; a pytest now holds that for every synthetic plant, and the datasheet states the codes
     - tests/test_trim.py
     - Passes
   * - R32
     - The model must carry the offset, or its code 0 cutoff moves by about 3.5%
     - minor
     - The offset sits in each cell, so the model's cell grid, which runs gm_core itself, carries it with no model parameter
     - model bench (model_agreement)
     - model_agreement -0.32, +2.34 and -1.35% at tt, ss and ff (model bench, extracted core, sign-off run of commit fa2b53a); the cell grid runs on the core with its own offset device

Review of the latch change
--------------------------

The change that stops I1 near 2 Io from code 38 up, with a supply detector on the servo's hold that was later taken out, was reviewed once by reading and hand calculation, by a reviewer that had no part in it and had only the specification, the plan and a description of the change. Row R33 is the fault itself.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 16 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R33
     - ss_000C_1v71, code 63: after a 1 ms ramp or a +400 mV excursion v1 stays at the rail with v2 below the input
     - serious
     - I1 stops near 2 Io from code 38 up
     - recovery bench
     - Met at the three corners (note on the loop latch)
   * - R34
     - A 1 ms overload of 200 mV at ss_000C_1v71 code 63 runs the servo's state to its rail, and it unwinds at about 0.4 mV/us, about 1 to 1.6 ms against the plan's 80 us
     - serious
     - The plan's windup measures (hold while a cell clamps or I1 is at its stop, state clamp, bounded slew); not built
     - the plan's overload bench, not built
     - Open, in pending under review-overload
   * - R35
     - With the input held at vcm + 50 mV at ss_000C_1v71 code 63, v2 at the I1 stop (0.803 V) is only 18 mV above it, about a sigma of cell C's copy mismatch
     - serious
     - Headroom for cell C's Io source, or the hold of R34
     - recovery bench with the input held off vcm, on mismatch samples
     - With the 3:2 turn of cell C (R40 on), v2 stays at least 100 mV above the input for v1 from 0.78 V to the supply at that corner (v1 sweep, hand run, extracted core, mismatch-free); closed
   * - R36
     - The offset at code 0 fails its row on a sample with no normal state
     - serious
     - A cell whose copy error scales its output (finding 23)
     - offset bench at code 0, 30 samples (row offset_codes)
     - Confirmed: -44.6 to +37.3 mV at code 0. After the 3:2 turn of cell C: -8.7 to +9.4 mV at code 0 and -8.7 to +9.2 mV at code 63 (clean-clone CI run of commit 95eb889); met
   * - R37
     - A fixed detector threshold (1.45 V at ss 0 C) releases the servo before cell C can follow at code 63, so ramps slower than about 6 ms wind it up again, and so does a dip to 1.5 to 1.65 V
     - moderate
     - Release on the loop's readiness rather than on a voltage
     - recovery bench with slower ramps, not built
     - The detector was taken out, since the operating point at ss no longer converged with it (note on the loop latch); the windup on slow ramps is open, in pending under review-slow-ramp
   * - R38
     - The recovery bench would pass a design whose servo winds up, since it reads the level 2.5 ms later and never holds the input off vcm or runs codes 37 and 38
     - moderate
     - The bench prints each recovery time; rows on time come with the overload bench
     - recovery bench
     - On the design before the change the bench failed at ss code 63 (-23.9 mV after the ramp, -23.8 mV after +400 mV); it prints the recovery times, which are in the datasheet
   * - R39
     - At code 38 (Icm = 0.5 Io) the +50 mV input drives I1 to 1.5 to 1.7 Io, close to the new stop
     - minor
     - Move the switch to a higher code after checking codes 38 to 47 at the full width
     - step and thd at codes 37 and 38, not run
     - Open, in pending under review-code38; with the 3:2 turn I1 = IU, about 0.7 Io at code 38 by hand estimate

Review of the 3:2 turn of cell C
--------------------------------

The change that turns cell C's output into C2 through a 3:2 copy, with C1 and C2 resized, was reviewed once by reading and hand calculation, by a reviewer that had no part in it and had only the specification, the plan and a description of the change (C1 at 24.6 um then). The converters at l = 6 and C1 at 26.5 um came after the review, from the first CI run of the change. The narrowed I1 cascodes below code 38 came after the sweeps of R41. Figures in the results are from the clean-clone CI run of commit 95eb889 (extracted core) unless named.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 16 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R40
     - Code 0, input held at vcm + 50 mV: cell C must give about 78% of its weak-inversion peak, so a mismatched part may have no state at the step's top
     - serious
     - Cell C at a lower Ix/Io
     - step0 bench, 30 samples at code 0
     - step0_overshoot 8 of 30 outside, step0_swing 21 of 30 (17 and 21 in the sign-off run of commit fa2b53a); in pending
   * - R41
     - Below code 38 nothing holds I1 below cell C's peak, so with v1 at the supply a mismatched part can keep a second state
     - serious
     - An I1 stop below the peak at every code
     - v1 sweeps at code 0 on the offset bench's samples
     - Confirmed on samples 14 and 21 of 30 (19 and 14 mV below the input with v1 at the supply). The I1 cascodes at w=3 below code 38 stop I1 near 8 Io, and v2 then stays 8 and 10 mV above the input (v1 sweeps, hand runs, extracted core; note on the loop latch). With the input held off vcm the margin is gone (R48)
   * - R42
     - fc_trimmed close to its limit at ss with the fine code at 15
     - moderate
     - Recentre the cutoff at mid trim
     - trim bench at the three corners
     - fc_typical 1.046 MHz; fc_trimmed 0.988 to 1.016 MHz at the three corners; the fine window stays in pending under trim-window
   * - R43
     - Q at codes 0 and 63 and at ss and ff was shown only by the ac bench at tt, code 12
     - moderate
     - Size from the step at the three corners
     - step bench (stability)
     - The first run missed stability at ff code 0 (13.8%, CI run of commit b06d0b1); C1 at 26.5 um and the converters at l = 6: 0.009 to 5.5% over the codes and corners
   * - R44
     - The 3:2 copy's w/l = 1 units give about 10 mV of sigma between the groups, which moves Q and f0 per part
     - moderate
     - Larger units
     - ac on mismatch samples, not built
     - About the same sigma as the 1:1 copy of two w=2 l=1 devices that it replaces (hand estimate); open, in pending under review-turn-mismatch
   * - R45
     - A larger C1 slows v1, which lengthens start-up and recovery
     - moderate
     - Re-time the servo's hold
     - startup and recovery benches
     - startup 0.35 to 13.5 us; after a 1 ms ramp 0 to 0.41 ms at tt and ff and 0.64 to 0.85 ms at ss, against 0.10 to 1.24 ms in the CI run of commit 7417bab
   * - R46
     - M_1's path is referred to the input 1.5 times larger, so the noise estimate rises
     - minor
     - None
     - noise bench (stretch row)
     - 844 to 1127 uVrms, against 906 to 1210 in the CI run of commit 2cc59d5; the stretch row stays missed
   * - R47
     - The plan's equations, the headroom tables and the model assume the 1:1 turn
     - minor
     - Update them
     - model bench, make headroom
     - The model reads the integ mirrors from block runs; model_agreement -0.59 to +0.11%. make headroom was not run again (pending item headroom)
   * - R48
     - Code 0, input held at vcm + 20 or + 50 mV on mismatch samples: v1 settles at the supply
     - serious
     - Larger copies, 2:1 turn; none kept
     - held bench
     - 2 of 30 latched (CI run of 3c3c9c6); in pending
