Cell error near I2 = 0
======================

Symptom
-------

After the Vc search, the cell error over the 0 to 10 uA triangle (2 ms period,
1 ms a slope) is 0.137 uA at tt_027C_1v80, 0.257 uA at ss_000C_1v71 and
0.102 uA at ff_070C_1v89 (cell bench, extracted core), against 0.1 uA for row
cell_error. At tt the largest error sits at I2 = 0.02 uA at both ends of the
triangle (0.137 and 0.101 uA). From 0.5 to 10 uA it stays within 0.077 uA, with
+62 nA at 1 uA and -76 nA at 6 uA.

Cause
-----

With I1 = 1 uA the cell's input devices run near an inversion coefficient of 2
to 3. In weak inversion the stack gives I3 = 2 sqrt(Io Ix), so the output
2 sqrt(Io Ix) - (Io + Ix)/2 falls to zero at Ix = 0.07 Io and the one-way output
reads zero below it. In moderate inversion the zero moves down to about
0.02 Io, where the ideal output is still 0.14 uA. The Vc device acts at high
Ix only and does not reach this end.

Attempts
--------

1. First cut: 0.30 to 0.32 uA, mostly from the copy's drain voltage (see the
   note on the cell copies).
2. Revision: both sides of every PMOS copy cascoded from one vdd-referenced
   bias, and the upper devices self-cascoded: 0.137 uA at tt, with the static
   error above 0.5 uA within 0.077 uA.

3. Stack units at W/L 0.6 (l = 3.35 um, the plan's lower bound), to run the
   cells in stronger inversion at Io = 1 uA, drawn and extracted as the
   revision's core: 0.162 uA at tt, 0.386 uA at ss and 0.143 uA at ff (cell
   bench, full sign-off run on a clean clone of that change). The error grew at
   every corner, and the taller stack cost the filter elsewhere: fc_typical
   rose to 1.20 MHz, code 63 at ss_000C_1v71 lost its operating point after the
   step (141% overshoot) and tune_ratio at ss read 0. The change was taken out.

The row stands in the pending list with the figures of attempt 2. The cell
law near I2 = 0 and the static error of the Vc-trimmed cell stay above 0.1 uA
with the stacked cell at the sizes the headroom at code 63 allows.

Attempts on the new Vc string
-----------------------------

The Vc string now lets the search land inside its range at every corner
(codes 14, 13 and 15 at tt, ss and ff), so the three attempts above are
counted again on the new design. The cell_low block bench (cell A alone at
Io = 1 uA, Vc at the zero of the error at I2 = 10 uA, schematic) prints the
law's zero Ix0, the I2 at which the one-way output first reaches 10 nA, and
the error near it.

1. New Vc string, cell as drawn: 0.137, 0.135 and 0.102 uA at tt, ss and ff
   (cell bench, extracted core, CI run of commit ccfeb53). The error left at
   I2 = 10 uA after the search is 8 to 14 nA, so the whole figure is the low
   end and the middle of the triangle. In the block bench Ix0 is 8.2 nA at
   tt and 10.0 nA at ss_000C_1v71 (0.008 and 0.010 Io), with -91 and -99 nA
   of error near it. In test mode, where tmux and the filter's own Io source
   feed the cell, the cell bench reads Ix0 at 22.6, 21.9 and 14.6 nA at tt,
   ss and ff (ix0_na, clean-clone CI run of commit 069dfd0, extracted core); at ff_070C_1v89 the output never clamps (20 nA at
   I2 = 0) and the error peaks at +99 nA at I2 = 1 uA.
2. Every stack unit at l = 3 (W/L 0.33), to run the input devices in
   stronger inversion at Io = 1 uA: Ix0 rose to 14.2 and 15.0 nA at tt and
   ss, the error near it to -110 and -113 nA, and the ss triangle reached
   0.19 uA because the Vc zero moved to 0.626 V at ss and 0.712 V at ff
   (cell_low block bench). At l = 4 Ix0 was 15.4 nA at tt and the zero at ff
   moved to 1.23 V, outside the string. Withdrawn.
3. Every stack unit at l = 1.5 (W/L 0.67): Ix0 fell to 6.9 and 8.7 nA at tt
   and ss, but the error near it stayed at -91 and -98 nA, and ff rose to
   +111 nA at I2 = 1 uA (cell_low block bench). Withdrawn.

Analysis
--------

Longer stack units do not lower the law's zero in this cell: Ix0 is 6.9 nA at
W/L 0.67, 8.2 nA at 0.5 and 14 to 15 nA at 0.33 and 0.25 at tt, and the error
near it stays between -90 and -115 nA (attempts 2 and 3). A wider sizing
search in the cell_low block bench (schematic, not drawn) gave these results:

* Half-width self-cascodes lower Ix0 to 0.3 nA at tt and 1.9 nA at ss, but
  the error moves to the middle of the triangle (0.12 uA at tt, 0.15 uA at ff)
  and xm3k loses 30 mV more at code 63 at ss.
* An Ix device of a quarter to half the Io device's beta, with the output
  stack kept at their geometric mean, removes the law's zero at every corner.
  With today's I3 diode (w=4.8) the stack then leaves the io source 0.004 to
  0.06 V at ss_000C_1v71 code 63 fine 15, and xm3k falls out of saturation,
  so the headroom allows today's Ix0 of 0.008 Io at tt and no smaller.
* Widening the I3 diode and its copy to w=6 to 7.2 restores that headroom
  (xm3k +0.007 to +0.045 V) but takes 30 to 50 mV more from the I3 cascodes
  at ff, and the error then peaks near I2 = 1 uA (+0.09 uA at tt, +0.13 uA at
  ff), where the I3 copy reads up to 8% high at ff because its diode-side
  cascode leaves saturation.
* With the self-cascodes also four times as wide the block bench reached
  0.068, 0.069 and 0.097 uA at tt, ss and ff, but the filter's untrimmed
  cutoff rose to 1.33 MHz (ac bench, tt, schematic), outside row fc_typical,
  because the wide cascodes add about 10 degrees of lag on io.

The smallest Ix0 that the headroom at code 63 at ss allows with the I3 diode
as drawn is therefore today's 0.008 Io (0.010 Io at ss), above the 0.005 Io
that a low end of 0.07 uA needs. A cell that meets the row needs a weaker Ix
device, a wider I3 diode and copy with their cascode bias set again for ff,
and the loop's phase taken back elsewhere; that is a redesign of the core and
its layout, and the row stays in the pending list with the figures of
attempt 1.

Attempts on the balanced sink
-----------------------------

The law's zero near 0.008 Io in the attempts above was not the cell's own. The
sink copy xmsm had its drain on the ix node, so at I2 = 0 it carried 0.9725 uA
against its 1.0034 uA reference (cell_sink block bench, tt, schematic) and left
about 30 nA more in the bottom diode. With the sink copies cascoded on vcs, an
nmos vgs at Io above vss from a replica of Io, the copy holds its reference
within -0.04 to +0.06% over the triangle at tt and within -0.08 to +0.06% at ff
(cell_sink block bench, schematic), and the cell's own zero is 25 to 35 nA at
the three corners (cell_low block bench with the sink equal to io: -0.176,
-0.181 and -0.151 uA near the zero at tt, ss and ff). The sink copies are
w=3 l=3, so their mismatch is about a third of the old one. In test mode the
tester's I1 now reaches both Io and the sink reference through the dacs, which
is described in the note on the test-mode sink.

1. The sink reference held a fixed half Iu (36 nA) below io by the idac: the
   low end fell to -65 and -92 nA at tt and ss, but the offset, taken from
   isk, also lowers the half copy xmsh and lifts every output by half the
   offset, so the middle rose to +99 nA at tt and +131 nA at ff (cell bench,
   schematic, Vc searched at each corner): 0.0997, 0.092 and 0.133 uA.
2. The offset pushed into each cell's sink copy by a small pfet on vcp, so the
   half copy still takes Io/2 and the offset is a share of Io at every code
   (about 4% of Io, 6 nA at code 0): at w=0.42 l=16, l=14 and l=12 the cell
   bench read 0.084, 0.107 and 0.117 uA, 0.087, 0.087 and 0.121 uA, and
   0.091, 0.066 and 0.125 uA at tt, ss and ff (schematic). l=14 is kept.
   The worst error at tt and ff is the middle of the triangle (+83 to +89 nA
   at tt and +115 to +122 nA at ff near I2 = 0.8 uA), at ss the low end.
3. The I3 copy pair xmd/xmdc at w=9.6 l=1.2 in place of w=4.8 l=0.6, the
   change that took most from the middle at ff in the block bench: 0.077,
   0.090 and 0.099 uA at tt, ss and ff (cell bench, schematic), but the tune
   bench's operating point at ss_000C_1v71 then failed every method (gmin and
   source stepping) on the schematic and on the extracted core, and the
   untrimmed cutoff rose to 1.057 MHz (ac bench, extracted core). Withdrawn.

The middle of the triangle at ff
--------------------------------

At I2 = I1 the stack is exact at any inversion level, so the error at
I2 = 1 uA at ff_070C_1v89 comes from the copies. The cell_copies block bench
(ff, schematic) prints each copy's current and the vds of each cascode:

* The I3 copy reads 1.6% high (xmdc 2.101 uA against the diode xmd's
  2.068 uA), about 28 nA after the Vc search. The two cascodes' drains sit at
  1.57 V (xmdk, at x) and 0.48 V (xmcc, at y), so their vgs differ and the two
  copy devices see 0.199 and 0.209 V. Holding xmcc's drain at v(x) with an
  ideal source made the copy exact (block bench only).
* I3 itself reads 3.4% high, about 40 nA, mostly from xm3k's drain at x,
  0.58 V above xmtk's drain at io.
* The Vc drop at 1 uA (1.4 mV) and smaller terms give about 35 nA.

Each change that removes one of these costs the loop's phase or the headroom
at code 63 at ss (block bench, ff err_1u from 0.104 uA): xmd/xmdc at
w=9.6 l=1.2 gave 0.082 uA, +3.7% on the untrimmed cutoff and 33 mV less for
xm3k at ss; xmtk/xm3k at l=1 gave 0.090 uA, +10% on the cutoff and 13 mV
less; both together 0.069 uA and 45 mV less; xmdk/xmcc at l=4 0.097 uA. xm3k
already sits 7 mV out of saturation at code 63 with fine 15 at ss_000C_1v71
(cell_headroom block bench, schematic). A cell that meets the row at ff needs
the I3 copy's two drains held at one voltage and xm3k's drain held at io's
level without a taller stack, which is a change of the cell's output branch
and of the code 63 headroom.

With attempt 2 drawn and extracted, the cell bench read 0.087, 0.088 and
0.124 uA at tt, ss and ff (Vc codes 15, 12 and 17, sign-off run of commit
fa2b53a). cell_error is met at tt and ss and stays in the pending list for
ff_070C_1v89, where the middle of the triangle sets it.

Budget of the row, measured
---------------------------

.. list-table::
   :header-rows: 1

   * - term, static
     - budget
     - measured
     - run
   * - law near I2 = 0, with the zero placed by design
     - 0.07 uA
     - -54 nA (tt), -88 nA (ss), +11 nA (ff) below I2 = 0.1 uA
     - cell bench, extracted core, sign-off run of commit fa2b53a
   * - balance of io against its sink over the triangle
     - 0.005 uA
     - 0.9 nA of drift in what stays in the bottom diode (38.5 to 39.4 nA)
     - test_balance block bench, tt, schematic
   * - middle of the triangle
     - 0.07 uA
     - +87 nA (tt), +59 nA (ss), +124 nA (ff) near I2 = 0.8 uA
     - cell bench, extracted core, same run
   * - Vc step at the code picked
     - 0.005 uA
     - -12, -16 and +8 nA at I2 = 10 uA (tt, ss, ff)
     - cell bench, extracted core, same run
   * - worst over the triangle
     - 0.08 uA
     - 0.087, 0.088 and 0.124 uA at tt, ss and ff
     - cell bench, extracted core, sign-off run of commit fa2b53a

On a mismatched part
--------------------

The cell bench on 30 mismatch samples at tt (extracted core, the same bench
and seeds in the sign-off run of commit fa2b53a, now ``make cell-samples``)
read 0.110 to 0.502 uA after the Vc search on the 26 samples that finished,
with codes 1 to 31 and four outside codes 3 to 28. The triangles of samples 4,
5, 16 and 28 had not finished after 16 to 21 minutes and were stopped, so
those samples were not read. The devices that set the error, by the kit's
mismatch constants (an estimate, not a per-device run): at I2 = 10 uA the I3
copy xmd against xmdc (pfet_01v8_lvt 4.8/0.6, about 9 mV of pair sigma, some
7% of I3), which the Vc search can absorb within the string on most parts; at
I2 = 1 uA the same copy and the half copy xmh against the bottom diode xmb,
where Vc has no hold; near I2 = 0 the sink copies xmsm against xmsk
(nfet_01v8_lvt 3/3, about 2.6 mV of pair sigma, some 4% of Io left in the
bottom diode) and the offset device xmoff, where the square root turns 1% of
Io into 0.1 Io.
