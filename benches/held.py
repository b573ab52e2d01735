import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spicerun

TUNE = spicerun.tuning_code("0")
LEVEL_MV = float(os.environ.get("SIGNOFF_LEVEL", "50"))
VDD = float(os.environ["SIGNOFF_VDD"])
RAMP = 10e-6
READ_AFTER = 2.5e-3
AVERAGE = 20e-6
STOP = RAMP + READ_AFTER + AVERAGE

# v1 this close to either rail at the end means the loop settled in another state
RAIL_MARGIN = 0.1


def at_rail(level):
    return min(level, VDD - level) < RAIL_MARGIN


# input held off vcm from power-up; steps of up to 4 us resolve the servo after its release
HELD = f"""vvdd vdd 0 pwl(0 0 {RAMP} {{vdd}})
vsig sig 0 {LEVEL_MV * 1e-3}
xf vdd out vcm sig ti1 ti2 tio filter_copy tune={TUNE}
.control
save v(out) v(vcm) v(xf.xdut.v1)
tran 100n {STOP} 0 4u uic
let level = v(out) - v(vcm)
meas tran final avg level from={STOP - AVERAGE} to={STOP}
meas tran v1 avg v(xf.xdut.v1) from={STOP - AVERAGE} to={STOP}
print final v1
.endc
"""

# the mismatch-free part at the same input, from its operating point
NOMINAL = f"""vvdd vdd 0 {{vdd}}
vsig sig 0 {LEVEL_MV * 1e-3}
xf vdd out vcm sig ti1 ti2 tio filter_copy tune={TUNE}
.tran 100n 20u
.meas tran level avg par('v(out)-v(vcm)') from=15u to=20u
.meas tran v1 avg v(xf.xdut.v1) from=15u to=20u
"""

sample = spicerun.run(f"held_{LEVEL_MV:g}", HELD)
level = spicerun.one(sample, "final", "held")
v1 = spicerun.one(sample, "v1", "held")
nominal = spicerun.run(f"nominal_{LEVEL_MV:g}", NOMINAL, extra=[".param MC_MM_SWITCH=0"])
reference = spicerun.one(nominal, "level", "nominal")
if at_rail(spicerun.one(nominal, "v1", "nominal")):
    raise SystemExit("the mismatch-free part has v1 at a rail, so it is no reference")

print(f"level_mv = {level * 1e3:.6g}")
print(f"nominal_level_mv = {reference * 1e3:.6g}")
print(f"v1_gap_v = {VDD - v1:.6g}")
print(f"v1_v = {v1:.6g}")
print(f"latched = {int(at_rail(v1))}")
print(f"dev_mv = {(level - reference) * 1e3:.6g}")
