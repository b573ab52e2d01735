Tuning DAC output capacitance on the cell top nodes
====================================================

Symptom
-------

The first assembly of the whole filter at tt_027C_1v80 peaked by 14.8 dB at
1.0 MHz, with f3dB at 1.70 MHz. The same core driven by ideal bench currents
(benches/blocks/core_ac.sp) gave 1.05 MHz and 0.01 dB.

Cause
-----

Each Io output of the idac was a sum of self-cascoded unit pairs, with about
2,000 um of upper-device width on the output net. That net is the top diode
node of a geometric-mean cell, which carries signal: its voltage moves with Ix.
The added capacitance, against the 13 uS of the top device at 1 uA, put a pole
near 2 MHz inside every loop path. Shrinking the upper devices by eight cut the
peaking to 8.9 dB; replacing the idac by ideal currents in the full netlist
removed it (1.12 MHz, 0.09 dB).

Fix
---

The three cell outputs of the idac now pass through one small cascode each
(pfet_01v8_lvt 4/0.5), so the cell sees only the cascode's drain. The DAC's own
capacitance sits on a summing node that carries no signal. The cascode gate is
a long pfet_01v8_lvt replica diode hung from vdd, so the summing nodes stay
about 0.3 V below vdd at every corner. A first version biased the gate from two
stacked nfet_01v8_lvt diodes; it sat at 1.20 V and starved the DAC at
ss_000C_1v71 (50% error), because an NMOS level does not follow vdd.

After the fix the whole filter gave 1.04 MHz and 0.12 dB of peaking at
tt_027C_1v80 (signoff sim, ac bench, schematic), and the idac block bench held
every output within 1% inside the compliance window at the three corners.
