import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spicerun

# vc and fine codes that the production trim picks at 27 C and 1.80 V on each process
# (trim bench, extracted core, CI run of commit 2cc59d5)
TRIM = {"tt": (15, 7), "ss": (13, 15), "ff": (16, 0)}

# every level is read this long after the ramp's end or the excursion's
READ_AFTER = 2.5e-3
AVERAGE = 20e-6
EXCURSION_START = 200e-6
EXCURSION_LENGTH = 10e-6
EXCURSIONS_MV = (200, -200, 400, -400)

# the servo moves slowly after its release, so steps of up to 4 us resolve it; the edges of the
# ramps and excursions are breakpoints of their sources
RUN = """vvdd vdd 0 pwl({supply})
vsig sig 0 pwl({signal})
xf vdd out vcm sig ti1 ti2 tio filter_copy tune={tune} fine={fine} vcode={vcode}
.control
save v(out) v(vcm)
tran 100n {stop} 0 4u uic
let level = v(out) - v(vcm)
meas tran final avg level from={read_from} to={stop}
let late = (abs(level - {reference}) gt 5m)*(time gt {event_end})
let settle_us = maximum(time*late)*1e6 - {event_end_us}
print final settle_us
.endc
"""


def run(name, tune, fine, vcode, ramp, signal, event_end, reference=0.0):
    """Level out - vcm at the end of the run, and the time after event_end until it stays within
    5 mV of reference (the run's length after event_end if it never does)."""
    stop = event_end + READ_AFTER + AVERAGE
    body = RUN.format(supply=f"0 0 {ramp} {{vdd}}", signal=signal, tune=tune, fine=fine, vcode=vcode,
                      stop=stop, read_from=stop - AVERAGE, event_end=event_end, event_end_us=event_end * 1e6,
                      reference=reference)
    found = spicerun.run(name, body)
    return spicerun.one(found, "final", name), max(spicerun.one(found, "settle_us", name), 0.0)


def excursion(millivolts):
    start, end = EXCURSION_START, EXCURSION_START + EXCURSION_LENGTH
    level = millivolts * 1e-3
    return f"0 0 {start} 0 {start + 100e-9} {level} {end} {level} {end + 100e-9} 0"


process = os.environ.get("SIGNOFF_PROCESS")
if process not in TRIM:
    raise SystemExit(f"no trim codes for process {process!r}")
vcode, fine = TRIM[process]
tune = spicerun.tuning_code()

# level after the 10 us ramp, read as late as the others
reference, _ = run(f"reference_{tune}", tune, fine, vcode, 10e-6, "0 0", 10e-6 + EXCURSION_START + EXCURSION_LENGTH)

level, settle = run(f"ramp_{tune}", tune, fine, vcode, 1e-3, "0 0", 1e-3, reference)
print(f"ramp_mv = {(level - reference) * 1e3:.6g}")
print(f"ramp_settle_us = {settle:.6g}")

for millivolts in EXCURSIONS_MV:
    name = f"excursion_{tune}_{'up' if millivolts > 0 else 'down'}{abs(millivolts)}"
    level, settle = run(name, tune, fine, vcode, 10e-6, excursion(millivolts),
                        EXCURSION_START + EXCURSION_LENGTH + 100e-9, reference)
    print(f"excursion_mv = {(level - reference) * 1e3:.6g}")
    print(f"excursion_settle_us = {settle:.6g}")
