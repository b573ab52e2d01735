Slow tuning DAC after a code change
===================================

Symptom
-------

A transient that stepped the tuning code every 1.5 us read Io at 30 to 70% of
its law at most codes and a few nanoamperes at code 12 (codes bench, first
form, tt_027C_1v80, schematic). Operating points at single codes were correct.

Cause
-----

The idac switches each weight at its gates: a weight's gate line goes to the
reference diode through a small pass device, or to vdd. The line carries the
gates of every unit of that weight, up to 32 long devices, and the reference
diode runs at about 1 uA, so after a code change the lines and the reference
node take several microseconds to settle.

Fix
---

The codes bench now takes each code as a DC operating point, which is what its
rows ask for. The settling itself is not fixed: a live code change (change
bench) and exit from test mode include it. A faster DAC needs stronger pass
devices or a buffered gate line; the codes are static pins in normal use, so
this is left for the next round and is not a row of its own.

Start-up
--------

The same gate line also delayed start-up at code 63; see the note on the
tuning DAC's gate line on the supply ramp.
