Vc search at the bottom of the string
=====================================

Symptom
-------

The production Vc search ended at code 0, the bottom of the string, at
tt_027C_1v80 and ss_000C_1v71 (cell bench, extracted core), so it never found
the sign change of the cell error. At ss_000C_1v71 code 0 still left the error
over the triangle at 0.257 uA.

Cause
-----

The string was a 5 uA copy of the bias unit into 65 equal res_high_po units,
0.650 V at code 0 to 1.243 V at code 31 at tt (vcdac_dc block bench,
schematic). With an ideal Vc source the error of cell A at I1 = 1 uA and
I2 = 10 uA crosses zero between 0.621 and 0.674 V over the corners and the
crossings (cell_vc block bench, schematic), at or below code 0. Every tap also
moved with the res corner (+14% and -15%), which lifted code 0 to about 0.73 V
at ss_000C_1v71 with res high. Below its zero the error is steep (+0.34 uA at
0.60 V at tt) and it passes 3 uA, where the trim stops, 0.09 to 0.15 V below
the zero.

Fix
---

The zero follows the lvt threshold over process (+2.7% at ss and -2.8% at ff
at 27 C) and holds within 2 mV from 0 to 70 C, so the string now divides the
voltage of an nfet_01v8_lvt diode (w=4 l=6) at 7 uA, close to its zero
temperature coefficient, which moves +3.2% and -3.1% and 2 mV over the same
ranges. Codes 0 to 25 are taps of 121 equal res_high_po units across the diode
and are fractions of its voltage, so the res corner moves them by less than
0.4%. Codes 26 to 31 sit above the diode on the full 8 uA, for cells whose own
offset pushes the zero up where the error is nearly flat. The reference comes
from vbp through a copy of eight bias units.

.. list-table:: Taps at tt_027C_1v80 (vcdac_dc block bench, schematic)
   :header-rows: 1

   * - codes
     - Vc
     - step
   * - 0 to 23
     - 0.565 to 0.703 V
     - 6.0 mV
   * - 24, 25 (diode)
     - 0.715, 0.727 V
     - 12.0 mV
   * - 26 to 31
     - 0.775 to 1.015 V
     - 48 mV

The vcdac draws 8.08 uA at tt, of which 1.01 uA runs in the lower string.

Codes 0 and 31 leave +0.91 and -0.49 uA at I2 = 10 uA at tt, so a cell whose
own offset lies between about -0.9 and +0.45 uA still finds its sign change.
The code that the search lands on, read from both block benches at each
condition, is given below with the error left at I2 = 10 uA.

.. list-table:: Landing code (cell_vc and vcdac_dc block benches, schematic)
   :header-rows: 1

   * - condition
     - zero
     - code
     - error
   * - tt_027C_1v80
     - 0.647 V
     - 14
     - -0.008 uA
   * - ss_000C_1v71, res and cap high
     - 0.652 V
     - 11
     - +0.005 uA
   * - ff_070C_1v89, res and cap low
     - 0.639 V
     - 16
     - -0.003 uA
   * - ss_000C_1v89, res and cap high
     - 0.674 V
     - 14
     - +0.016 uA
   * - ff_070C_1v71, res and cap low
     - 0.621 V
     - 13
     - +0.002 uA
   * - ss_000C_1v71, res and cap low
     - 0.652 V
     - 12
     - -0.006 uA
   * - ff_070C_1v89, res and cap high
     - 0.639 V
     - 15
     - +0.001 uA
   * - ss, 27 C, 1.80 V
     - 0.665 V
     - 13
     - +0.007 uA
   * - ff, 27 C, 1.80 V
     - 0.630 V
     - 14
     - +0.003 uA

In the whole filter the search lands on the same codes at the three corners.

.. list-table:: Cell bench after the fix (extracted core)
   :header-rows: 1

   * - corner
     - vc_code
     - err_ua
     - held_vc_code
     - held_err_ua
   * - tt_027C_1v80
     - 14
     - 0.137
     - 14
     - 0.137
   * - ss_000C_1v71
     - 11
     - 0.137
     - 13
     - 0.136
   * - ff_070C_1v89
     - 16
     - 0.102
     - 15
     - 0.102

The search now leaves 8 to 14 nA at I2 = 10 uA, and the largest error over the
triangle sits at I2 = 0.01 to 0.02 uA at every corner, where the cell's law
reads zero (see the note on the cell error near I2 = 0). The rows cell_error
and cell_error_held therefore still miss.

Remaining
---------

The zero rises with the supply by about 0.12 V/V (0.652 V at 1.71 V and
0.674 V at 1.89 V on ss at 0 C), and the string does not follow it. The code
searched at 27 C and 1.80 V is therefore two codes high at ss_000C_1v71 and
leaves -0.09 uA at I2 = 10 uA and -0.105 uA at 6 uA there (cell bench,
extracted core).

Mid scale (code 16) now sits at 0.661 V beside the trimmed codes, where it sat
at 0.95 V before. The ac bench therefore reads the untrimmed cutoff at the Vc
that parts are trimmed to, 1.127 MHz at tt against 1.08 MHz for row
fc_typical, where it read 1.04 MHz before. The trim still brings code 12 to
0.986 to 1.009 MHz at tt with fine code 2 and to 0.988 to 1.008 MHz at ss with
fine code 12 (trim bench, extracted core). At ff_070C_1v89 the fine range
still ends at code 0 (1.154 to 1.182 MHz with Vc code 15, see the note on the
trim window at the fast corner). Centring the fine range on the trimmed Vc
takes an Iu,nom about a fifth lower.
