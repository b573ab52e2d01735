Model laws from dc sweeps
=========================

Symptom
-------

The cell grid first ran as dc sweeps of ix. Every point of the sweep needed
dynamic gmin stepping, with any step size and in either direction, so one sweep
of 241 points took 24 s and the grid would have taken most of an hour at each
corner (ngspice 45, hsa mode, tt_027C_1v80).

Cause
-----

Not found. The Newton iteration fails from the previous point's solution on
this netlist whatever the iteration limit (itl2 400 was slower still) and
whatever reltol, and gmin stepping recovers each point.

Fix
---

Every law is read from a slow ramp in a transient instead (1 ms a sweep, 400
points), which needs no stepping and stays within 0.002% of the dc point at
ix = 5 uA. The open-loop run ramps its four drives in turn in one transient.
