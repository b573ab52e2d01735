import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spicerun

# code 12 unless a row names another
TUNE = spicerun.tuning_code("12")

# the offset loop's time constant is near 60 us at code 12 and follows 1/sqrt(tune + 2), since
# fu / f0 is fixed; the run covers its release 28 us after the supply ramp and seven time constants
# after that, with room for a large sample whose integrator slews before it settles
SETTLED = max(560e-6, 28e-6 + 7 * 60e-6 * (14 / (TUNE + 2)) ** 0.5)

# steps of 1 us resolve the servo's settling
LEVEL = f"""vvdd vdd 0 pwl(0 0 10u {{vdd}})
vsig sig 0 0
xf vdd out vcm sig ti1 ti2 tio filter_copy tune={TUNE}
.control
save v(out) v(vcm) {spicerun.SERVO_SOURCE.format(copy="xf")} {spicerun.SERVO_SINK.format(copy="xf")}
tran 50n {SETTLED} 0 1u uic
let level = v(out) - v(vcm)
let servo = {spicerun.servo_current("xf")}
meas tran final avg level from={SETTLED - 20e-6} to={SETTLED}
meas tran correction avg servo from={SETTLED - 20e-6} to={SETTLED}
meas tran early avg level from={SETTLED - 80e-6} to={SETTLED - 60e-6}
print final correction early
.endc
"""

GAIN = f"""vvdd vdd 0 {{vdd}}
vlow low 0 0
vhigh high 0 10m
xa vdd outa vcma low ti1a ti2a tioa filter_copy tune={TUNE}
xb vdd outb vcmb high ti1b ti2b tiob filter_copy tune={TUNE}
.tran 100n 20u
.meas tran level avg par('v(outa)-v(vcma)') from=15u to=20u
.meas tran shift avg par('v(outb)-v(outa)') from=15u to=20u
"""

# the sample as drawn from power-up, then the mismatch-free part from its operating point
sample = spicerun.run("sample", LEVEL)
level = spicerun.one(sample, "final", "sample")
correction = spicerun.one(sample, "correction", "sample")
early = spicerun.one(sample, "early", "sample")
nominal = spicerun.run("nominal", GAIN, extra=[".param MC_MM_SWITCH=0"])
reference = spicerun.one(nominal, "level", "nominal")
gain = spicerun.one(nominal, "shift", "nominal") / 10e-3
if not 0.5 < gain < 1.5:
    raise SystemExit(f"dc gain {gain:.3f} is implausible, so the offset cannot be referred to the input")

print(f"level_mv = {level * 1e3:.6g}")
print(f"nominal_level_mv = {reference * 1e3:.6g}")
print(f"gain = {gain:.6g}")
print(f"servo_ua = {correction * 1e6:.6g}")
print(f"drift_mv = {(level - early) * 1e3:.6g}")
print(f"dev_mv = {(level - reference) / gain * 1e3:.6g}")
