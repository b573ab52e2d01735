import os
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parent.parent)]

import spicerun
from trim import format_measurements, trim_vc


def search(tag, temp=None, vdd=None):
    def measure(kind, vc, fine):
        return spicerun.cell_error(f"{tag}_vc{vc}", vc, fine, temp=temp, vdd=vdd)

    vc, error, saturated, log = trim_vc(measure)
    print(f"* vc search {tag}" + (" (saturated)" if saturated else ""))
    print("\n".join("* " + line for line in format_measurements(log).splitlines()))
    return vc


# vc searched at the corner itself
vc = search("corner")
worst = spicerun.triangle_error("triangle_corner", vc)
print(f"vc_code = {vc}")
print(f"err_ua = {worst * 1e6:.6g}")

# the law's zero, where the output reaches 1% of I1, on both slopes of the static triangle
triangle = Path(os.environ["SIGNOFF_DIR"]) / "triangle_triangle_corner.txt"
rising = spicerun.law_zero(triangle)
falling = spicerun.law_zero(triangle, slope="falling")
print(f"ix0_na = {rising * 1e9:.6g}")
print(f"ix0_fall_na = {falling * 1e9:.6g}")
print(f"ix0_split_na = {abs(rising - falling) * 1e9:.6g}")
print("* largest difference of the outputs on the two slopes at equal I2 below 50 nA")
print(f"slope_gap_na = {spicerun.slope_gap(triangle) * 1e9:.6g}")

# production code: searched at 27 C and 1.80 V on this process, then held at the corner
if float(os.environ["SIGNOFF_TEMP"]) == 27 and float(os.environ["SIGNOFF_VDD"]) == 1.80:
    held_vc, held = vc, worst
else:
    held_vc = search("production", temp=27, vdd=1.80)
    held = spicerun.triangle_error("triangle_held", held_vc)
print(f"held_vc_code = {held_vc}")
print(f"held_err_ua = {held * 1e6:.6g}")
