Crossings
=========

The three corners of the specification tie process, temperature, supply and the
passives together. Each block's testbench was also run where they cross: the
slow process at 0 C with the high supply, the fast process at 70 C with the low
supply, and each extreme process with its passives at the opposite end. The
runs use the schematic netlists of every block, gm_core included, through
scripts/blocksim (`make crossings`), and are not part of CI.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - temperature
     - supply
     - res_high_po and cap_mim_m3_1
   * - tt_027C_1v80 (reference)
     - tt
     - 27 C
     - 1.80 V
     - typical
   * - ss_000C_1v89
     - ss
     - 0 C
     - 1.89 V
     - high
   * - ff_070C_1v71
     - ff
     - 70 C
     - 1.71 V
     - low
   * - ss_000C_1v71_rclow
     - ss
     - 0 C
     - 1.71 V
     - low
   * - ff_070C_1v89_rchigh
     - ff
     - 70 C
     - 1.89 V
     - high

Results
-------

Every testbench ran at every crossing and no block stopped working. The table
below was run on the cells of commit 4311a08 (the sink copies cascoded, the
sink offset inside each cell, test mode through the dacs), with the cell's
low-end, sink and test-mode benches added. Until commit 53d96ed
scripts/blocksim moved only the wiring parasitics with the passive corner and
kept res_high_po and cap_mim_m3_1 at their nominal values, so only tables run
after that fix have the passives at their corners.

* The tuning DAC's outputs hold their law within 0.42% and keep 0.13 to 0.14 V
  of compliance, and the fine trim DAC within 0.49%.
* The Vc string's code 0 lies at 0.545 to 0.585 V and its step stays 6 mV. The
  zero of the cell error at I2 = 10 uA (cell_vc, ideal Vc) lies at 0.626 to
  0.678 V, so the search lands on codes 13 to 16, inside 3 to 28.
* Cell a alone at Io = 1 uA (cell_low) reads 0.078 to 0.087 uA at the tt and
  ss crossings and 0.110 and 0.122 uA at the two ff crossings, where the middle
  of the triangle sets it, as at ff_070C_1v89. Its sink copy holds its
  reference within 0.1% over the triangle (cell_sink).
* In the macro's test mode (test_balance) cell a's io stays 0.17 to 0.45% above
  the tester's I1 over the whole triangle, and the current left in the bottom
  diode by the cell's offset is 32 to 46 nA and moves by at most 1.1 nA over a
  triangle.
* The converters' beta is 16.5 to 20.9 uA/V2 and vcm at code 12 0.53 to
  0.60 V (sqlaw_beta).
* The filter core with bench currents (core_ac, code 12 currents, MIM at its
  corner) keeps its cutoff between 0.75 and 1.10 MHz, untrimmed, and at least
  36.3 dB of attenuation at 10 MHz.
* The servo keeps 1.43 to 1.48 Io of range and releases 20.9 to 36.1 us after
  the supply ramp and 28.2 to 42.3 us after test mode.
* The buffer's current source keeps 0.37 V between vdd and out with the input
  at 0.80 V at ss_000C_1v71_rclow, the lowest of the five.

gm_core_dc prints one set of figures for each Vc from 0.60 to 1.25 V; the table
lists the first, at Vc = 0.60 V, which is not the trimmed value. The cell error
at the trimmed code is the filter's cell bench at the corners. No block needed
mending and no crossing became a row of its own. The headroom margins that
doc/headroom.rst misses at the corners are listed in signoff/pending.

.. include:: crossings_table.rst
