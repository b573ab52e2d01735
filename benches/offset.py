import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spicerun

LEVEL = """vvdd vdd 0 {vdd}
vsig sig 0 0
xf vdd out vcm sig ti1 ti2 tio filter_copy tune=12
.nodeset v(xf.xdut.v1)=0.73 v(xf.xdut.v2)=0.64
.tran 20n 12u
.meas tran level avg par('v(out)-v(vcm)') from=10u to=12u
"""

GAIN = """vvdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 10m
xa vdd outa vcma low ti1a ti2a tioa filter_copy tune=12
xb vdd outb vcmb high ti1b ti2b tiob filter_copy tune=12
.nodeset v(xa.xdut.v1)=0.73 v(xa.xdut.v2)=0.64 v(xb.xdut.v1)=0.73 v(xb.xdut.v2)=0.64
.tran 20n 12u
.meas tran level avg par('v(outa)-v(vcma)') from=10u to=12u
.meas tran shift avg par('v(outb)-v(outa)') from=10u to=12u
"""

# the sample as drawn, then the same deck with mismatch switched off
sample = spicerun.one(spicerun.run("sample", LEVEL), "level", "sample")
nominal = spicerun.run("nominal", GAIN, extra=[".param MC_MM_SWITCH=0"])
level = spicerun.one(nominal, "level", "nominal")
gain = spicerun.one(nominal, "shift", "nominal") / 10e-3
if not 0.5 < gain < 1.5:
    raise SystemExit(f"dc gain {gain:.3f} is implausible, so the offset cannot be referred to the input")

print(f"level_mv = {sample * 1e3:.6g}")
print(f"nominal_level_mv = {level * 1e3:.6g}")
print(f"gain = {gain:.6g}")
print(f"dev_mv = {(sample - level) / gain * 1e3:.6g}")
