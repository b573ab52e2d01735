#!/usr/bin/env python3
"""Each block's shortest testbench at the crossings of the specification's ranges.

Writes build/crossings/table.rst with every printed figure against its typical value.
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# name: process, temperature, supply, passive corner
CROSSINGS = {
    "tt_027C_1v80": ("tt", 27, 1.80, "res_typical__cap_typical"),
    "ss_000C_1v89": ("ss", 0, 1.89, "res_high__cap_high"),
    "ff_070C_1v71": ("ff", 70, 1.71, "res_low__cap_low"),
    "ss_000C_1v71_rclow": ("ss", 0, 1.71, "res_low__cap_low"),
    "ff_070C_1v89_rchigh": ("ff", 70, 1.89, "res_high__cap_high"),
}

BENCHES = ["bias_dc", "trimdac_dc", "idac_dc", "vcdac_dc", "gm_core_dc", "core_ac", "tmux_dc", "buf_tran",
           "servo_dc", "servo_hold"]

VALUE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)")


def run(job):
    bench, crossing = job
    process, temp, vdd, rescap = CROSSINGS[crossing]
    done = subprocess.run([str(ROOT / "scripts/blocksim"), f"benches/blocks/{bench}.sp", process, str(temp),
                           f"{vdd:.2f}", rescap], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        return job, None
    values = {}
    for line in done.stdout.splitlines():
        match = VALUE.match(line.strip())
        if match:
            values.setdefault(match[1], match[2])
    return job, values


def main():
    benches = sys.argv[1:] or BENCHES
    jobs = [(bench, crossing) for bench in benches for crossing in CROSSINGS]
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 2) as pool:
        results = dict(pool.map(run, jobs))
    lines = []
    for bench in benches:
        names = []
        for crossing in CROSSINGS:
            for name in results[(bench, crossing)] or {}:
                if name not in names:
                    names.append(name)
        lines += [bench, "-" * len(bench), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - figure"] + [f"     - {crossing}" for crossing in CROSSINGS]
        for name in names:
            lines.append(f"   * - {name}")
            for crossing in CROSSINGS:
                values = results[(bench, crossing)]
                lines.append(f"     - {'failed' if values is None else values.get(name, '')}")
        lines.append("")
    out = ROOT / "build/crossings/table.rst"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    failed = [f"{bench} at {crossing}" for (bench, crossing), values in results.items() if values is None]
    print(f"wrote {out}; runs that failed: {', '.join(failed) or 'none'}")


if __name__ == "__main__":
    main()
