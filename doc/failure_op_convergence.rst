False operating point of three filter copies
============================================

Symptom
-------

At ss_000C_1v71 the tune bench read a gain of 0.0007 to 0.015 for all three
copies and a tuning ratio of 0 (signoff sim, extracted core), while the ac bench
at the same corner gave 0.89 MHz and the step bench settled normally.

Cause
-----

Under the kit's compatibility mode (ngbehavior=hsa) the operating point of the
three-copy deck failed gmin stepping and source stepping, and ngspice went on
from the failed solution. The same deck converged without the compatibility
mode. The servo's state node has no DC path of its own, only the output
conductance of its pair, which is what the solver could not resolve.

Fix
---

Every bench runs with rshunt = 1e12 (1 TOhm from every node to ground) in the
configuration's spice options. The smallest current in the design is 2.5 nA a
side of the servo pair, so the shunts move no node by more than a few
picoamperes. The tune bench at ss then converged by true gmin stepping and gave
0.361, 0.896 and 2.049 MHz, a ratio of 5.67.

The headroom table
------------------

The first headroom table took each condition from an operating point, and six
of its 57 conditions (among them code 63 at ss_000C_1v71 with fine 13 to 15)
had failed gmin and source stepping, even with the shunts. Those rows showed
xm3k's self-cascode 0.16 V out of saturation and only 81 mV of io headroom. The
table now reads every figure at the end of a 60 us power-up transient, and the
same conditions give -6 to +5 mV for xm3k and at least 229 mV of io headroom.
scripts/blocksim and the command benches now stop when ngspice reports that
source stepping failed, rather than reading values from the failed point.

