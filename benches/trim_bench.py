import os
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parent.parent)]

import spicerun
from trim import format_measurements, run_trim

# production conditions
TRIM_TEMP = 27
TRIM_VDD = 1.80


def measure(kind, vc, fine):
    if kind == "cell_error":
        return spicerun.cell_error(f"trim_cell_vc{vc}", vc, fine, temp=TRIM_TEMP, vdd=TRIM_VDD)
    return spicerun.cutoff(f"trim_fc_vc{vc}_fine{fine}", 12, fine, vc, temp=TRIM_TEMP, vdd=TRIM_VDD)


result = run_trim(measure)
print("* production trim at 27 C, 1.80 V")
print("\n".join("* " + line for line in format_measurements(result.measurements).splitlines()))
print(f"vc_code = {result.vc}")
print(f"fine_code = {result.fine}")


def held(name, tune, temp, vdd=None):
    return spicerun.cutoff(name, tune, result.fine, result.vc, temp=temp, vdd=vdd) / 1e6


# code 12 with the trim held, at both supply ends and the corner's own
corner_vdd = float(os.environ["SIGNOFF_VDD"])
for vdd in sorted({1.71, corner_vdd, 1.89}):
    fc12 = held(f"fc12_{vdd:.2f}", 12, TRIM_TEMP, vdd)
    print(f"* code 12 at {vdd:.2f} V")
    print(f"fc12_mhz = {fc12:.6g}")
    if vdd == corner_vdd:
        reference = fc12

# codes 0 and 63 at 27 C
print(f"fc0_mhz = {held('fc0_27', 0, TRIM_TEMP):.6g}")
print(f"fc63_mhz = {held('fc63_27', 63, TRIM_TEMP):.6g}")

# drift over temperature with the trim held
for temp in (0, 70):
    print(f"* code 12 at {temp} C")
    print(f"drift_pct = {(held(f'fc12_{temp}', 12, temp) / reference - 1) * 100:.6g}")
print(f"fc0_cold_mhz = {held('fc0_0', 0, 0):.6g}")
print(f"fc63_hot_mhz = {held('fc63_70', 63, 70):.6g}")

# the thd row's conditions at the production codes
print("* thd at the trimmed codes, the corner's supply and temperature")
print(f"thd_dbc = {spicerun.thd('thd_trimmed', result.fine, result.vc):.6g}")
