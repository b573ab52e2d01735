# tomsqrtlowpass

tomsqrtlowpass is a tunable second-order low-pass filter built in the square-root domain, a SKY130 hard macro with production trim. It is the anti-alias filter ahead of the ADC on a low-power mixed-signal chip. Its cutoff is 1.0 MHz within 3% after a production trim at 27 C at the three process corners (on mismatched parts see Trim yield in the datasheet), tuned by a 6-bit code, from a single 1.71 to 1.89 V supply over 0 to 70 C. The filter follows "The second order low pass filter design with a novel higher precision square-root circuit" (S. Menekay, R. C. Tarcan, H. Kuntman), sections 2 and 3, with the geometric-mean cell in nfet_01v8_lvt.

## Block diagram

```
 in --[sqlaw: M_U]--IU--[tmux]--> [gm_core A] --> [integ: PMOS turn] --> C1 (v1) <--+
                                                                          |        |
 v1 --[sqlaw: M_1]--I1--> [gm_core C] --> [integ: turn 3:2] --> C2 (v2) ---+--[buf]--> out (2 pF)
                                                                 ^   ^    |        |
 v2 --[sqlaw: M_2]--I2--> [gm_core B] --(1x, sinks from v1)------+   |    |        |
                                      --(3:2, sinks from v2)---------+    |        |
 in, v2 --> [servo: pair, 9.4 pF state, output stage biased by ioz] ------+--------+ (correction into v1)
 iref -> [bias] -> [trimdac: Iu] -> [idac: Io = (tune + 2) Iu to cells A, B, C, their sink reference and the servo]
                                    [idac: Icm = (tune + 1.5) Iu / 2, held at 20 Iu from code 38] -> [sqlaw: replica] -> vcm
 vc4..vc0 -> [vcdac] -> Vc (triode control device of every geometric-mean cell)
 tm -> [tmux]: ti1 in place of the bias copy at the trimdac input, cell A's ix from ti2 and its output to tio; [servo] held
```

Three square-law converters turn the input and the two state voltages into currents Ix = beta (Vx - VT)^2, with beta near 27 uA/V^2 (nfet_01v8_lvt w=2 l=6, sqlaw_beta block bench at tt, schematic). Each geometric-mean cell returns sqrt(Io Ix) = g (Vx - VT), with g = sqrt(Io beta), and integ turns cell C's output into C2 through a 3:2 PMOS copy, the ratio of cell B's damping copy, so the integrators see g (U - V2) and (3/2) g (V1 - V2). At DC therefore I1 = I2 = IU, and all three cells work at the same Ix/Io whatever their law, so Q = sqrt(1.5 C2/C1)/1.5 and f0 = g/(2 pi C2) in node totals (Q = 2/3 at C1 = 1.5 C2; the sized totals at tt are 1.56 and 0.56 pF, a static Q of 0.49 in the model bench of the CI run of commit 95eb889, raised by the cells' own lags in the response). The cutoff therefore follows sqrt(Io), and Io is set by the tuning code and the fine trim. At code 0 the cells run in weak inversion (inversion coefficient near 0.6), at code 12 near 3.5 and at code 63 near 20 (doc/headroom.rst).

Each PMOS copy in sqlaw is a diode with a cascode on vcp, so it can carry only a few times Io before the diode runs out of source-drain voltage, and the current that a cell sees stops rising there. At the top codes cell C runs out of headroom first: at ss_000C_1v71, code 63 and fine 15 its output peaks near I1 = 1.5 Io and falls beyond, where a second DC state with v1 at the supply and v2 below the input, in which the filter passes nothing, could form. The I1 copy's cascodes are therefore narrow, w=3 of 8 below code 38 and w=2 from code 38 up (where Icm is held), so I1 stops near 8 Io at code 0 and near 2 Io at the top codes (11.6 uA at that corner). With v1 forced anywhere from 0.78 V to the supply, v2 then stays at least 100 mV above the input there, and at least 220 mV from 0.9 V up (v1 sweep with the trim codes Vc 13 and fine 15 on a deck of the clean-clone CI run of commit bc42a3f, hand run, extracted core, mismatch-free; see doc/failure_loop_latch.rst). At code 0 the cells run in weak inversion, where a cell's output peaks near Ix = 4 Io and falls beyond. Because cell C's turn copies 3:2, I1 sits at IU (0.375 Io with the input at vcm), well below that peak. With the input at vcm every one of the offset bench's 30 samples then has one DC state at code 0 (v1 ramped with v2 held at the input, hand runs on those samples, extracted core). With the input held at vcm + 20 or vcm + 50 mV two of them do not: cell C's largest output there lies below what v2 needs, and v1 settles at the supply (held bench, rows held_latch and held_offset, in the pending list; doc/failure_loop_latch.rst).

## Geometric-mean cell

Each cell stacks a diode carrying Io on a diode carrying Ix, and an output stack at twice their beta carries I3 = (Io + Ix)/2 + sqrt(Io Ix). The stack devices are nfet_01v8_lvt units of w=1 l=2, and the sink devices units of w=3 l=3, so that the half copies match by count. The upper devices sit in isolated p-wells with their bodies on their sources, and each is self-cascoded by a wide, short device on io, so that the input stack's upper device and xm3 see the same drain voltage. Io is taken out again at the middle node by a copy of the sink reference isk, so the lower diode carries Ix alone. A half-size copy of that diode removes Ix/2, and a half-size copy of the Io sink removes Io/2, from a PMOS copy of I3 whose both sides are cascoded on vcp. vcp is made in gm_core from an Io replica into a long pfet_01v8_lvt diode, so it follows both the code and the supply, and it also biases the PMOS copies of sqlaw and integ. The copy and its reference sit under cascodes on vcs (an nmos vgs at Io above vss, from an Io replica), so the copy's drain no longer follows the ix node and it holds its reference within 0.1% over the test triangle (cell_sink block bench, schematic). A small pfet on vcp pushes about 4% of Io into each copy's drain, so the sink takes that much less out of the ix node and the stack's own law's zero (near 0.035 Io at Io = 1 uA) lies below Ix = 0. The half copy of the sink still takes Io/2, so the offset does not lift the output. The difference flows into an NMOS diode, which can only sink, so a negative difference reads zero, and its copies to the integrators are cascoded on vcn. A triode nfet_01v8_lvt under the Ix diode (and one under its half copy) is gated by Vc. Its drop grows with Ix and cancels the loop's deficit at high current, which is the short-channel error that the paper's control device removes.

The three cells and their mirrors are drawn as one core by layout/gm_core.py (KLayout, run with `make layout`), interleaved so that each mirror is common-centroid, with dummies at the row ends and one guard ring. Every bench simulates gm_core from that layout's extraction (parasitic capacitance); the other blocks are schematic.

![drawn core](doc/gm_core_layout.png)

## Vc string

Vc comes from a 32-tap res_high_po string fed with 8 uA from a copy of the bias unit. Codes 0 to 25 divide the voltage of an nfet_01v8_lvt diode at 7 uA, near its zero temperature coefficient, so they follow the lvt threshold over process as the zero of the cell error does, and move with neither temperature nor the res corner. Codes 26 to 31 lie above the diode, 48 mV apart, for cells whose own offset moves the zero up. The Vc search lands on code 15 at tt_027C_1v80, 12 at ss_000C_1v71 and 17 at ff_070C_1v89 (cell bench, extracted core, CI run of commit 2cc59d5), and the production trim at 27 C and 1.80 V on codes 15, 13 and 16 (row trim_vc_code), leaving -12, -16 and +8 nA at I2 = 10 uA in the cell bench. The error against Vc at each corner, with codes 3 and 28 marked, is plotted in doc/plots/cell_error_vc.png by scripts/cell_vc_curves.py.

## Offset loop

The cells' outputs are differences of currents two to three times their own size, so their mismatch reaches the input amplified. The servo compares v2 with the input (through a 200 kOhm and 1 pF filter on the input side) in a pfet_01v8_lvt pair of about 5 nA, integrates the difference on its own 9.4 pF MIM, and injects a correction into v1 from an output stage biased by ioz, an Io copy. Its unity-gain frequency is therefore a fixed fraction of f0, about 0.0023 (2.4 kHz at code 12, time constant 59 us, servo_loop block bench, tt). While held, the servo's state is parked at its reset level and its load and tail are precharged. The hold ends about 28 us after the supply ramp and about 35 us after tm falls (servo_hold block bench, 24.6 to 31.5 us and 31.8 to 37.7 us over the crossings). The delay is timed from the supply's first rise, so on a slow ramp the hold ends before the cells can follow and the state runs toward its rail. After a 1 ms ramp the output is within 5 mV of its level at the end of the ramp at ff, 0.25 to 0.41 ms after it at tt and 0.64 to 0.85 ms after it at ss (recovery bench, extracted core, CI run of commit 95eb889). A mismatched part's offset then settles with the servo's time constant: in the servo_loop block bench (tt, code 12) a 30 mV error is down to 1.8 mV 200 us and to 0.34 mV 300 us after the supply ramp. The offset bench reads each sample at least seven servo time constants after the release, and at least 560 us after the ramp (1.14 ms at code 0).

## Ports

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| in | input | filter input around vcm, through the driver's source impedance |
| out | output | buffered output, about v2 + 0.41 V at typical (buf_tran block bench, schematic), loaded by the 2 pF sampling capacitor |
| vcm | output | input common mode for the driver, from a replica converter at Icm = (tune + 1.5) Iu / 2 (20 Iu from code 38); it moves with the tuning code |
| iref | input | 1.0 uA drawn out of the pin |
| tune5..tune0 | input | tuning code, Io = (tune + 2) Iu |
| fine3..fine0 | input | fine trim, Iu = Iu,nom (0.70 + 0.04 fine), Iu,nom = 70 nA; mid scale 8 gives Io = 1.00 uA at code 12 |
| vc4..vc0 | input | Vc string code, 0.565 V (code 0) to 0.703 V (code 23) in 6 mV steps, 0.727 V (code 25) and 1.015 V (code 31) at typical (vcdac_dc block bench, schematic); mid scale 16 |
| tm | input | test mode: cell A's ix and output leave the filter for ti2 and tio, ti1 replaces the bias copy at the trimdac input, and the servo is held |
| ti1 | input | test current I1, pushed in; at tuning code 12 and fine code 8 the dacs copy it 1:1 into every cell's Io and the sink reference, so I1 and the current taken out again come from one source |
| ti2 | input | test current I2, pushed into cell A's ix node |
| tio | output | cell A's output current, sunk from the tester, which holds the pin at 0.9 V |

SPICE port order of `tomsqrtlowpass` (cells/tomsqrtlowpass.spice): vdd vss in out vcm iref tune5 .. tune0 fine3 .. fine0 vc4 .. vc0 tm ti1 ti2 tio.

## Production trim

The trim runs at 27 C and 1.80 V from a measurement function (trim/, `run_trim`). It first bisects the Vc code for the sign change of the cell error in test mode, with tuning code 12, fine code 8, I1 = 1 uA on ti1, I2 = 10 uA on ti2 and tio at 0.9 V, then takes the neighbour with the smaller error. With that code held it bisects the fine code for a 1.0 MHz cutoff at tuning code 12. Ties go to the lower code. A reading that is not a finite number, lies outside its plausible range or has the wrong slope stops the trim with no code. The trim bench (benches/trim_bench.py) runs this search on the simulated macro. The cell bench then runs the whole test triangle, I2 from 0 to 10 uA and back in 12 ms: 5 ms from 0 to 50 nA, 1 ms from 50 nA to 10 uA, and the same way down. The one-way output leaves its clamp near I2 = 0 with a lag that follows the slope, so the triangle is slow there. The bench prints the law's zero on both slopes and the largest gap between the two slopes' outputs below 50 nA, and row cell_static holds the two zeros within 1 nA, so the figure is the cell's static error. `make cell-samples` runs the same bench on 30 mismatch samples at typical (rows cell_error_samples and cell_vc_samples of benches/cell_samples.toml). It runs outside CI, because on some samples the triangle runs for many minutes.

## Model

model/ holds the filter's two state equations with every law and response taken from block runs on the netlist under test at the corner (model/blocks.py): the dacs' currents, each cell's one-way output on a grid of Ix, Io and Vc, the converter, mirror and replica laws, each block's AC response and the node admittances from the loop opened at v1 and v2, the servo's gain and offset, and the open loop's noise. It predicts the cutoff, peaking and DC levels, integrates the state equations in time for THD, and runs the production trim on itself. The model bench (benches/model_bench.py) builds it at each corner and compares it with the transistors on the cutoff at code 12 with mid-scale trim (row model_agreement). `make thd-sweep` and `make trim-yield` use it for the records too long for CI, written to doc/thd_sweep_table.rst and doc/trim_yield_table.rst. The datasheet is doc/datasheet.rst.

## Results

Every row of the specification and the project's own rows, from the last full sign-off run. Where a row holds several figures at a corner (tuning codes 0, 12 and 63, supplies, or samples), the range is given. The table is generated from that run's values.csv by `python3 scripts/results_table.py`, and is not edited by hand. The drawn core passed its own configuration in the same run (`signoff run signoff/gm_core.toml`: DRC, LVS, extraction, row core_slope at the three corners and its planted fault, SIGNOFF PASS).

| Row | Limit | Unit | tt_027C_1v80 | ss_000C_1v71 | ff_070C_1v89 | Status |
|---|---|---|---|---|---|---|
| fc_typical | min 0.98, max 1.08 | MHz | 1.046 | not required | not required | met |
| stopband | min 30 | dB | 33.67 | 35.69 | 32.68 | met |
| stability | max 10 | % | 0.01258 to 0.161 | 0.009415 to 0.08858 | 0.2092 to 5.5 | met |
| startup | max 20 | us | 0.38 to 6.217 | 1.944 to 13.52 | 0.351 to 4.827 | met |
| fc_trimmed | min 0.97, max 1.03 | MHz | 1.005 to 1.016 | 0.9876 to 0.9962 | 0.9943 to 1.006 | met |
| fc_drift | min -15, max 15 | % | -7.55 to 6.87 | -8.049 to 7.01 | -5.804 to 6.572 | met |
| tune_ratio | min 5 |  | 9.11 | 9.54 | 12.43 | met |
| fc_code0 | max 0.5 | MHz | 0.2547 | 0.2668 | 0.2377 | met |
| fc_code63 | min 2 | MHz | 2.364 | 2.305 | 2.526 | met |
| cell_error | max 0.1 | uA | 0.08721 | 0.08767 | 0.124 | missed |
| peaking | max 0.5 | dB | 0.06981 | 0.03622 | 0.09749 | met |
| thd | max -35 | dBc | -49.56 | -48.94 | -46.42 | met |
| offset | min -15, max 15 | mV | -8.733 to 9.272 | not required | not required | met |
| startup_level | min -50, max 50 | mV | -4.445 to 5.322 | -4.922 to 4.799 | -4.63 to 6.934 | met |
| supply_current | max 400 | uA | 177.9 | not required | not required | met |
| model_agreement | min -3, max 3 | % | 0.105 | -0.5932 | -0.5673 | met |
| thd_stretch | max -40 | dBc | -49.56 | -48.94 | -46.42 | stretch, met |
| noise | max 300 | uVrms | 933.6 | 843.5 | 1127 | stretch, missed |
| step_swing | min 90, max 110 | mV | 95.4 to 98.52 | 95.59 to 98.22 | 94.36 to 98.45 | met |
| code_change | min -50, max 50 | mV | 3.568 to 4.543 | 4.675 to 6.081 | -3.097 to 5.893 | met |
| cell_error_held | max 0.1 | uA | 0.08721 | 0.08769 | 0.1246 | missed |
| cell_static | max 1 | nA | 0.0156 | 0.0156 | 3.469e-09 | met |
| trim_vc_code | min 3, max 28 |  | 15 | 13 | 16 | met |
| thd_trimmed | max -35 | dBc | -48.58 | -53.59 | -39.63 | met |
| tune_law | min -2, max 2 | % | -0.03469 to 0.04497 | -0.04848 to 0.0411 | -0.05974 to 0.3375 | met |
| icm_law | min -2, max 2 | % | -0.04865 to 0.01917 | -0.06983 to 0.02105 | -0.0748 to 0.1011 | met |
| cell_slope | min 0 |  | 0.09896 to 0.3404 | 0.08915 to 0.1726 | 0.1007 to 0.3462 | met |
| step0_overshoot | max 10 | % | 0 to 577.5 | not required | not required | missed |
| step0_swing | min 90, max 110 | mV | -27.75 to 1012 | not required | not required | missed |
| servo_lift | min -0.5, max 0.5 | % | -0.9699 to 3.286 | -0.8571 to 2.307 | -2.54 to 4.114 | missed |
| ramp_recovery | min -5, max 5 | mV | -0.0006 to 0 | 0 to 0.0002 | 0 to 0 | met |
| excursion_recovery | min -5, max 5 | mV | -0.0006 to 0.0001 | -0.0001 to 0.0004 | -0.0001 to 0.0001 | met |
| offset_codes | min -15, max 15 | mV | -8.733 to 9.353 | not required | not required | met |
| held_latch | max 0 |  | 0 to 1 | not required | not required | missed |
| held_offset | min -15, max 15 | mV | -39.35 to 36.7 | not required | not required | missed |

Figures from the full sign-off run of `.ci/run` on a clean clone of commit 3c3c9c6 (2026-12-25, 07:10 to 07:31 UTC, with a copy of shared/ beside it and an empty HOME, 21 min 10 s for the whole of `.ci/run` on 8 cores), every figure on the extracted core: gm_core alone, extracted from its layout with its capacitance (configured in values.csv); gm_core extracted from its layout with its capacitance, the other blocks from their schematics (schematic in values.csv).

Only rows printed as met are met. The rows that miss stand in signoff/pending, which CI prints, each with its best figure and the note in doc/ that records its attempts, together with the open design items of the review. The three planted faults were caught in the run: the servo input filter bypassed (row stopband, 15.5 to 16.1 dB), the integ copy of cell C drawn twice its size (row fc_typical, 2.09 MHz) and a gate drawn on the wrong net in the core (LVS). Design failures met so far are described in doc/, the review table is doc/design_review.rst, the headroom table doc/headroom.rst, the crossings doc/crossings.rst and the spread of the cutoff between the processes doc/spread_table.rst.

## Tools

The project needs ngspice (45 here), Python 3.11 with pytest, NumPy and matplotlib, KLayout's Python module (the interpreter in `$PYTHON_EXE`, or the klayout package), the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`, which is installed on the project's machines and is not part of this repository. `signoff run signoff/tomsqrtlowpass.toml` runs every bench at the three corners and the mismatch rows at typical, and holds each figure to the specification; `signoff run signoff/gm_core.toml` holds the drawn core to DRC, LVS and its own row. Its last line is the verdict: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is in signoff/pending.

| command | what it does |
|---|---|
| `make` | draws the core, then runs every bench at tt_027C_1v80 in one `signoff sim` call on every core, prints the whole table, and fails naming the missed rows |
| `make layout` | draws gm_core into build/layout/gm_core.gds and writes doc/gm_core_layout.png |
| `make test` | draws the core, runs pytest, then `signoff run signoff/gm_core.toml` and `signoff run signoff/tomsqrtlowpass.toml` |
| `make blocks` | runs the block testbenches in benches/blocks/ at typical with scripts/blocksim |
| `make headroom` | writes doc/headroom.rst from the end of a power-up transient of the schematic (fine 15 is the slow corner's trim code) |
| `make crossings` | runs each block's testbench listed in scripts/crossings.py at the five crossings and writes doc/crossings_table.rst |
| `make spread` | the cutoff's ratio between the ff and ss processes at 27 C, by term, from block runs, the model and the trim bench; adds a column named LABEL to doc/spread_table.rst |
| `make thd-sweep` | THD against amplitude on the model at codes 0, 12 and 63 at the three corners, with the transistor figure at 100 mVpp; writes build/thd-sweep/thd.json and doc/thd_sweep_table.rst |
| `make cell-samples` | the cell bench on 30 mismatch samples at tt_027C_1v80, printing each sample's Vc code and error after trim, into build/cell-samples |
| `make trim-yield` | the production trim on 10,000 model samples; writes build/trim-yield/yield.json and doc/trim_yield_table.rst |
| `make plots` | the datasheet's plots in doc/plots/ and its tables in doc/datasheet_tables.rst, from build/signoff/tomsqrtlowpass after a full run, the THD sweep and build/cell-samples |
| `bash .ci/run` | what CI runs: installs what is missing, then `make test` |

## Repository

| path | content |
|---|---|
| cells/ | one hand-written subcircuit a file; cells/tomsqrtlowpass.spice is the top |
| layout/ | gm_core.py, the script that draws the core |
| benches/ | sign-off decks, the command benches (offset, recovery, cell, trim, model) and benches/blocks/ for block testbenches |
| trim/ | the production trim |
| model/ | the model and the block runs that it is built from |
| signoff/ | the two sign-off configurations, the locked limits copy and the pending list |
| tests/ | pytest, with its inputs and the planted faults (patches applied to a copy by signoff) in tests/cases/ |
| doc/ | datasheet, design review table, headroom table, crossings, design failure notes, plots and the drawn core |
| scripts/ | blocksim for block testbenches, headroom.py, crossings.py, cell_vc_curves.py, thd_sweep.py and trim_yield.py (with records.py), plots.py and datasheet_tables.py, and results_table.py for the table above |
