tomsqrtlowpass
==============

tomsqrtlowpass is a tunable second-order low-pass filter in the square-root domain, a SKY130 hard macro used as the anti-alias filter ahead of an ADC. Its cutoff is 1.0 MHz within 3% after a production trim at 27 C at the three process corners; on mismatched parts see Trim yield. A 6-bit code tunes it over more than 5:1. It runs from one supply of 1.71 to 1.89 V over 0 to 70 C and draws 177.9 uA at typical with the top code (clean-clone CI run of commit 95eb889, extracted core). The filter follows "The second order low pass filter design with a novel higher precision square-root circuit" (S. Menekay, R. C. Tarcan, H. Kuntman), sections 2 and 3, with its stacked-MOS geometric-mean cell in nfet_01v8_lvt.

Every figure below names where it comes from. Figures marked "extracted core" are transistor-level runs of the whole filter in which gm_core is its extracted layout (with capacitance) and the other blocks are schematics. Figures marked "model" come from the Python model in model/, whose parameters are block runs on the same netlist at the same corner.

Operation
---------

Three square-law converters turn the input U and the state voltages V1 and V2 into currents Ix = beta (Vx - VT)^2. Each geometric-mean cell returns sqrt(Io Ix), and PMOS mirrors sum the cell outputs into the two integrating capacitors, so that

* C1 dV1/dt = sqrt(Io IU) - sqrt(Io I2)
* C2 dV2/dt = (3/2) sqrt(Io I1) - (3/2) sqrt(Io I2)

which is a biquad with f0 = sqrt(Io beta) / (2 pi C2) and Q = sqrt(1.5 C2/C1) / 1.5, which is 2/3 at C1 = 1.5 C2 (node totals). The sized totals are C1 = 1.56 pF and C2 = 0.56 pF at tt, a static Q of 0.49 (model bench, clean-clone CI run of commit 95eb889, model), and the cells' own lags raise the Q that the response shows. Cell C's output reaches C2 through a 3:2 copy, so at DC I1 = I2 = IU and the three cells work at one operating point. The cutoff therefore follows sqrt(Io), and Io is set by the tuning code and the fine trim. A slow offset loop (servo) compares V2 with the input and injects a correction into V1, so the DC output follows the input whatever the cells' mismatch. A PMOS source follower drives the ADC's 2 pF sampling capacitor.

::

   in --[sqlaw: M_U]--IU--[tmux]--> [gm_core A] --> [integ] --> C1 (v1) <--------+
   v1 --[sqlaw: M_1]--I1--> [gm_core C] --> [integ] --> C2 (v2) --+--[buf]--> out |
   v2 --[sqlaw: M_2]--I2--> [gm_core B] --(1x, sinks from v1)-----|---------------+
                                        --(3:2, sinks from v2)----+
   in, v2 --> [servo] --> correction into v1, held after power-up and test mode
   iref --> [bias] --> [trimdac: Iu] --> [idac: Io = (tune + 2) Iu, Icm] --> cells, servo, vcm replica
   vc4..vc0 --> [vcdac] --> Vc, the triode control device of every cell
   tm --> [tmux]: cell A to ti1, ti2 and tio, servo held

The three cells and their common-centroid mirrors are drawn as one core.

.. image:: gm_core_layout.png

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - in
     - input
     - signal around vcm, driven through the driver's source impedance (1 kOhm in every testbench)
   * - out
     - output
     - buffered v2, about 0.41 V above it at typical (buf_tran block bench, schematic), for a 2 pF load
   * - vcm
     - output
     - input common mode for the driver, from a replica converter at Icm, which moves with the tuning code
   * - iref
     - input
     - 1.0 uA drawn out of the pin
   * - tune5..tune0
     - input
     - tuning code, Io = (tune + 2) Iu
   * - fine3..fine0
     - input
     - fine trim, Iu = 70 nA (0.70 + 0.04 fine), mid scale 8
   * - vc4..vc0
     - input
     - Vc string code, mid scale 16
   * - tm
     - input
     - test mode
   * - ti1
     - input
     - test current I1, pushed in; in test mode it replaces the bias copy at the trimdac's input
   * - ti2
     - input
     - test current I2, pushed into cell A's Ix input in test mode
   * - tio
     - output
     - cell A's output current in test mode, sunk from the tester, which holds the pin at 0.9 V

The SPICE port order is vdd vss in out vcm iref tune5 .. tune0 fine3 .. fine0 vc4 .. vc0 tm ti1 ti2 tio. Codes are static CMOS levels.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - min
     - typical
     - max
   * - supply vdd
     - 1.71 V
     - 1.80 V
     - 1.89 V
   * - temperature
     - 0 C
     - 27 C
     - 70 C
   * - iref
     -
     - 1.0 uA
     -
   * - load on out
     -
     - 2 pF
     -
   * - input swing at code 12 for -35 dBc
     -
     - 100 mVpp
     -

Electrical characteristics
--------------------------

The table gives each row of the specification over the three sign-off corners tt_027C_1v80, ss_000C_1v71 and ff_070C_1v89. Rows with several figures at one corner (tuning codes 0, 12 and 63, supplies or samples) count every figure in min and max.

Each cutoff is the -3 dB point against the passband gain at a fixed frequency, as the benches read it: row fc_typical against the gain at 1 kHz (ac bench), and the trimmed rows fc_trimmed, fc_drift, fc_code0 and fc_code63, like tune_ratio, against the gain at 10 kHz (trim and tune benches).

Row offset is read at tuning code 12 with mid-scale trim, on 30 mismatch samples at tt_027C_1v80. The project's row offset_codes holds the same limit at codes 0 and 63 on the same samples. In the clean-clone CI run of commit 95eb889 (extracted core) the three codes read -8.7 to +9.3 mV (code 12), -8.7 to +9.4 mV (code 0) and -8.7 to +9.2 mV (code 63) at mean -/+ 3 sigma.

Rows held_latch and held_offset hold the input at vcm + 20 and vcm + 50 mV at code 0 from a 10 us supply ramp on the same samples and read each part 2.5 ms later. On samples 14 and 21 v1 settles at the supply and the output does not follow the input (held bench, clean-clone CI run of commit 3c3c9c6, extracted core; Unmet limits).

.. include:: datasheet_tables.rst
   :end-before: .. _trim-figures:

.. image:: plots/ac_response.png

.. image:: plots/step_response.png

Both plots are from the tune and step benches at tt_027C_1v80 in the clean-clone CI run of commit 95eb889 (extracted core).

Production trim
---------------

The trim is the Python routine ``trim.run_trim``, given a function measure(kind, vc, fine) that returns the signed cell error in amperes (kind "cell_error") or the cutoff at tuning code 12 in hertz (kind "cutoff"). It runs at 27 C and 1.80 V.

1. Set the tuning code to 12 and the fine code to 8, assert tm, and push I1 = 1 uA into ti1 and I2 = 10 uA into ti2, with tio held at 0.9 V. The signed cell error is I(tio) - sqrt(I1 I2).
2. Bisect the Vc code over 0 to 31 for the sign change of the cell error, then take the neighbour with the smaller error. The error falls as Vc rises.
3. Release tm, hold that Vc code, and set the tuning code to 12.
4. Bisect the fine code over 0 to 15 for a 1.0 MHz cutoff (the -3 dB cutoff of the filter at tuning code 12, against its gain at 10 kHz), then take the neighbour with the smaller distance to 1.0 MHz.
5. Program both codes.

Ties go to the lower code. A reading that is not a finite number, lies outside its plausible range (3 uA of cell error, 0.2 to 5 MHz of cutoff) or has the wrong slope stops the trim with an error, and no code is returned. When a search ends at a range end, the result says so.

The table gives the cutoff at code 12 before trim (mid scale, at the corner), the codes that the trim picks on each process at 27 C, the trimmed cutoff at 27 C at the corner's supply and both supply ends, its drift with the trim held, and the cell error before and after the Vc search (extracted core, except where marked model).

.. include:: datasheet_tables.rst
   :start-after: .. _trim-figures:
   :end-before: .. _cell-samples:

In the clean-clone CI run of commit 95eb889 (extracted core, table above) the trim picked Vc codes 15, 13 and 16 and fine codes 7, 15 and 0 on the tt, ss and ff processes, and the trimmed cutoff held within 1.0 MHz +/-3% at every corner. The ss and ff processes use the fine range's two ends, so the range has no code left for a part beyond them, and this stands as an open item in the pending list.

The Vc string divides the voltage of an lvt diode, so its codes follow the lvt threshold and the search lands near the middle of the string at every corner. The error at I2 = 10 uA against Vc at each corner, with the string's codes 3 and 28 marked, is plotted below (cell_vc and vcdac_dc block benches, schematic, made by scripts/cell_vc_curves.py).

.. image:: plots/cell_error_vc.png

The cell error over the test triangle after the Vc search at each corner is shown below (extracted core, clean-clone CI run of commit 95eb889). I1 is 1 uA, and I2 runs from 0 to 50 nA in 5 ms, to 10 uA in 1 ms, and back the same way, so the error is the cell's static error (the law's zero read on the two slopes agrees within 0.02 nA). Each cell's sink takes about 4% of Io less out of the middle node than Io, which places the stack's own zero below Ix = 0. The largest values lie in the middle of the triangle near I2 = 0.8 uA at tt and ff (+87 and +124 nA) and near I2 = 0.01 uA at ss (-88 nA).

.. image:: plots/cell_error.png

On a mismatched part the copies inside each cell move the error where Vc has no hold. The cell bench on 30 mismatch samples at tt (``make cell-samples``; the figures below are from the same bench and seeds in the sign-off run of commit fa2b53a, extracted core) gave the Vc codes and errors after the search in the table below. None of the 26 samples that finished is within 0.1 uA, and the search left codes 3 to 28 on 4 of them. The triangles of samples 4, 5, 16 and 28 had not finished after 16 to 21 minutes and were stopped.

.. include:: datasheet_tables.rst
   :start-after: .. _cell-samples:

The trim yield on the model over 10,000 samples, with process drawn between the corners and mismatch from sampled block runs, is given in :ref:`trim-yield`.

Tuning
------

Io = (tune + 2) Iu, so the cutoff follows sqrt(tune + 2) in strong inversion. At code 0 the cells run in weak inversion and the cutoff falls faster, which widens the tuning ratio. The input common mode vcm comes from a replica converter at Icm = (tune + 1.5) Iu / 2, held at 20 Iu from code 38 up, so the converters' DC current follows the code. The input's linear range therefore shrinks at low codes (see the THD sweep below).

.. image:: plots/cutoff_code.png

The model's curve is built from the open-loop run at code 12 alone, with each block's response scaled in frequency by sqrt(Io) and the couplings held at their code 12 values. It agrees with the transistors at code 12 (model_agreement) but reads low at code 0 (0.19 against 0.26 MHz at tt_027C_1v80, 0.18 against 0.23 MHz at ss_000C_1v71, 0.17 against 0.28 MHz at ff_070C_1v89, model bench in the clean-clone CI run of commit 95eb889, transistors with the extracted core), because the cells' lags do not scale as sqrt(Io) in weak inversion. At code 63 it reads 1.10, 2.18 and 2.92 MHz at tt, ss and ff against the transistors' 2.40, 2.17 and 3.48 MHz. The model's code 63 figure was not traced and stands in the pending list. The THD sweep runs the open loop at codes 0 and 63 as well.

Distortion against amplitude
----------------------------

THD at 100 kHz from the model's state equations integrated in time (harmonics 2 to 5, two whole periods after four of settling), at mid-scale trim, with the transistor figure at 100 mVpp and code 12 from the thd bench (extracted core). Made by ``make thd-sweep`` in the run that ended at 21:47 UTC on 2026-12-23 on commit ccfeb53 (schematic netlists through signoff sim), with the converters at w=2 l=10 and the new Vc string. The sweep was made before the cells' sink copies were cascoded and the test mode changed (commit 2cc59d5), and was not run again on the present cells. The model and the transistors run at mid-scale Vc code 16, close to the codes 13 to 15 that the trim picks; THD at the trimmed codes on the transistors is row thd_trimmed (-41.6, -45.2 and -38.1 dBc at tt, ss and ff, CI run of commit ccfeb53).

.. include:: thd_sweep_table.rst

.. image:: plots/thd_amplitude.png

Note that the model's laws are tables read by linear interpolation, which leaves a distortion floor near -45 to -50 dBc at the smallest amplitudes. At code 0 the converters' DC current is about 0.05 uA and 100 mVpp drives them well into cut-off, so code 0 needs a smaller input.

.. _trim-yield:

Trim yield
----------

Made by ``make trim-yield`` (run that ended at 21:54 UTC on 2026-12-23 on commit ccfeb53, model with parameters from block runs on the schematic netlists through signoff sim). The yield was made before the cells' sink copies were cascoded and the test mode changed, and was not run again on the present cells. The model is built at tt, ss and ff at 0, 27 and 70 C and 1.80 V, and at tt at 1.71 and 1.89 V, through the same block runs as the model bench, plus 24 block runs with the kit's mismatch at tt_027C_1v80 (seeds 1 to 24). Each sample draws one process variable, with ss and ff at -3 and +3 sigma and the model's tables linear in between, and a mismatch deviation with the covariance of the 24 runs. The production trim then runs on the sample at 27 C and 1.80 V. The supply ends take typical process's shift. The cell error is read at 27 C.

.. include:: trim_yield_table.rst

The offset share is not a prediction. Mismatched parts miss 1.0 MHz +/-3% after trim on the transistors as well as in the model: row fc_trimmed holds only for the mismatch-free part at the three process corners. In the model the worst sample lies 255% from 1.0 MHz, and the trim stopped on 37 samples. The model's offset spread (worst sample 139 mV) is far wider than that of the offset bench's 30 transistor samples (-10.9 to +8.8 mV, CI run of commit ccfeb53), which points at how the model combines the mismatch of blocks that were drawn in separate runs, and it was not traced further. The cell error share follows from the cell row, which misses at 27 C on the nominal part already.

Start-up and test mode
----------------------

After a supply ramp of 10 us from 0 V the filter settles from its own operating point within the start-up row's time. The servo is held at zero correction until a delay of about 28 us after the ramp, and about 35 us after tm falls, has passed (servo_hold block bench, schematic), and then removes the part's offset with a time constant near 60 us at code 12 (servo_loop block bench, schematic).

The delay is timed from the supply's first rise. On a slower ramp it ends before the cells can follow, and the servo's state runs toward its rail and comes back at about 0.5 mV/us. The recovery bench ramps the supply from 0 V in 1 ms at codes 0, 12 and 63 with each process's production trim codes. At ff_070C_1v89 the output was within 5 mV of its level after a 10 us ramp at the end of the ramp. It came within 5 mV 0.25 to 0.41 ms after the end of the ramp at tt_027C_1v80 and 0.64 to 0.85 ms after it at ss_000C_1v71 (code 63 the slowest). 2.5 ms after the ramp it lay within 0.001 mV of that level at every code and corner (rows ramp_recovery and excursion_recovery). The same bench steps the input by +200, -200, +400 and -400 mV for 10 us, and the output returned within 5 mV of that level in 0.14 to 122 us. These figures are from the clean-clone CI run of commit 95eb889 (extracted core). Ramps slower than 1 ms were not run. With tm asserted, cell A's Ix input and output leave the filter for ti2 and tio, ti1 takes the place of the bias block's 1 uA copy at the trimdac's input, and the servo is held. At tuning code 12 and fine code 8 the dacs copy ti1 1:1 into the Io of every cell and into the sink reference, so I1 and the current that each cell takes out again come from the tester's one current. At other codes the cells' Io is I1 scaled by (tune + 2)/14 and (0.70 + 0.04 fine)/1.02. With tm asserted and nothing on ti1 every dac output is zero, and on leaving test mode the dacs start again from the bias copy, as at power-up.

Model
-----

model/ is the filter's two state equations with every law and response taken from block runs on the netlist under test at the corner: the dacs' currents, each cell's one-way output on a grid of Ix, Io and Vc, the converters' laws (beta and VT), the integ mirrors, the replica that sets vcm, each block's AC response, the node admittances with the MIM series resistor, the couplings that no path carries, the servo's gain and offset, and the open loop's noise. It predicts the cutoff, peaking and DC levels, integrates the state equations for THD, and runs the production trim on itself. The model bench (benches/model_bench.py) prints it against the transistors at code 12 with mid-scale trim, which is row model_agreement. In the clean-clone CI run of commit 95eb889 the model bench read the model's cutoff at 1.0328, 0.9101 and 1.1880 MHz at tt, ss and ff (transistors 1.0317, 0.9156 and 1.1948 MHz), THD at 100 mVpp of -52.1, -49.3 and -48.3 dBc (transistors -49.6, -48.9 and -46.4 dBc), and an output noise estimate of 978, 879 and 1195 uVrms. The production trim run on the model picks Vc codes 14 and 18 and fine codes 7 and 3 at tt and ff at the corner's own supply and temperature. At ss it stopped, because the model's cutoff at code 12 was not monotonic in the fine code (codes 9 to 11).

Unmet limits
------------

These rows miss in the clean-clone CI run of commit 3c3c9c6 (extracted core), which reads every figure of the run of commit 95eb889 again and adds the held rows, and stand in the pending list with their best figures. Each has a design note in doc/ with the attempts made.

.. list-table::
   :header-rows: 1

   * - row
     - best figure
     - cause
   * - cell_error, cell_error_held
     - 0.087 and 0.088 uA at tt and ss (met), 0.124 and 0.125 uA at ff
     - at ff the middle of the triangle near I2 = 0.8 uA, where the I3 copy reads high and xm3k's drain sits far above xmtk's (doc/failure_cell_law_low_end.rst)
   * - servo_lift
     - +3.3 to -1.0% at tt over codes 0, 12 and 63
     - the filter's own DC gain error, which the servo removes at DC only (doc/failure_servo_lift.rst)
   * - step0_overshoot, step0_swing
     - 8 and 21 of 30 mismatch samples outside the row at code 0
     - a clamped cell at the step's -50 mV end (doc/failure_code0_mismatch_clamp.rst)
   * - held_latch, held_offset
     - 2 of 30 mismatch samples with v1 at the supply at code 0 with the input held at vcm + 20 and + 50 mV, -39.4 mV at 3 sigma at + 50 mV (held bench)
     - cell C's largest output on those samples lies below what v2 needs, from the weak-inversion mismatch of the cells' copies (doc/failure_loop_latch.rst)
   * - noise (stretch)
     - 844 to 1127 uVrms
     - stretch row, not met
