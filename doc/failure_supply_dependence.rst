Cutoff moving with the supply after trim
========================================

Symptom
-------

Trimmed at 27 C and 1.80 V, the cutoff at code 12 read 0.972, 1.013 and 1.061 MHz
at 1.71, 1.80 and 1.89 V at tt_027C_1v80 (trim bench, schematic), so row
fc_trimmed misses at the supply ends even at the typical process.

Cause
-----

At fixed Io the cell outputs rise 10 to 12% from 1.71 to 1.89 V (cell A
1.57 to 1.72 uA, cell B 1.64 to 1.83 uA) while Ix moves 3% and Io 0.1% (operating
points of the ac deck at tt with vdd overridden). Holding Vc with an ideal
source leaves the shift in place (1.01 and 1.09 MHz), so the Vc string is not
the cause. The copy of the stack current I3 has its cascode gate on the
ground-referenced Io sink node, while its diode hangs from vdd, so the copy's
source-drain voltage grows with the supply. The cell's subtraction amplifies
the 2 to 3% change of I3 into the output.

Fix
---

In the revision both sides of every PMOS copy that carries signal are cascoded
from vcp, a vdd-referenced bias that gm_core makes from an Io replica into a long
pfet_01v8_lvt diode, so both drains sit at the same voltage at any supply. The
trimmed cutoff at tt_027C_1v80 now reads 0.988 to 1.006 MHz from 1.71 to 1.89 V
(trim bench, extracted core). At ff_070C_1v89 the row still misses for another
reason, described in the note on the trim window at the fast corner.
