#!/usr/bin/env python3
"""Saturation margins and inversion levels of the filter's critical devices, at the end of a power-up transient.

Writes doc/headroom.rst. Runs outside sign-off, on the schematic netlists, one ngspice a condition.
"""
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spicerun  # noqa: E402
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

CORNERS = {"tt_027C_1v80": ("tt", 27, 1.80), "ss_000C_1v71": ("ss", 0, 1.71), "ff_070C_1v89": ("ff", 70, 1.89)}
SLOPE_FACTOR = 1.3
THERMAL_VOLTAGE = 0.02585
MARGIN = 0.05

# end of the power-up transient: the filter settles within 15 us of the ramp and the servo is released
SETTLED = 60e-6

# devices that must stay saturated, by group; the cells' vc and switch devices run in triode on purpose
GROUPS = {
    "self cascode": ["xm3k"],
    "io sink": ["xmsm1", "xmsh"],
    "sink cascodes": ["xmsmk", "xmshk"],
    "i3 cascodes": ["xmdk", "xmcc"],
    "half copy": ["xmh"],
    "output cascodes": ["xmok", "xmoak", "xmoqk"],
}

# the damping copies of cells a and c have their drains on vss
GROUNDED = {("xa", "xmoqk"), ("xc", "xmoqk")}

# pairs that sit at low drain voltage under their cascodes and are matched by equal vds instead
MATCHED = {"xmt1": "xm3a", "xmd": "xmdc", "xmo1": "xmoa1"}
CELLS = ["xa", "xb", "xc"]


def device_path(cell, device):
    kind = "pfet_01v8_lvt" if device.startswith(("xmd", "xmc")) else "nfet_01v8_lvt"
    return f"@m.xf.xdut.xgm_core.{cell}.{device}.msky130_fd_pr__{kind}"


def deck(name, process, temp, vdd, tune, fine, offset_mv, test_mode):
    lines = [f"* {name}", f".lib {KIT} {process}", f".temp {temp}", f".param vdd={vdd}", ".option rshunt=1e12"]
    lines += [f".include {path}" for path in sorted((ROOT / "cells").glob("*.spice"))]
    lines += [f".include {ROOT}/benches/fixture.spice", "vvdd vdd 0 pwl(0 0 10u {vdd})"]
    if test_mode:
        lines += ["vsig sig 0 0", "iti1 0 ti1 1u", "iti2 0 ti2 10u", "vtio tio 0 0.9",
                  f"xf vdd out vcm sig ti1 ti2 tio filter_copy tune=12 fine={fine} tm=1"]
    else:
        lines += [f"vsig sig 0 {offset_mv}m", f"xf vdd out vcm sig ti1 ti2 tio filter_copy tune={tune} fine={fine}"]

    # name and vector of every figure
    probes = {}
    for cell in CELLS:
        for devices in [*GROUPS.values(), [*MATCHED, *MATCHED.values()]]:
            for device in devices:
                for parameter in ("vds", "vdsat", "id", "gm"):
                    probes[f"{cell}_{device}_{parameter}"] = f"{device_path(cell, device)}[{parameter}]"
    buffer = "@m.xf.xdut.xbuf.xms.msky130_fd_pr__pfet_01v8_lvt"
    probes["buffer_vds"] = f"{buffer}[vds]"
    probes["buffer_vdsat"] = f"{buffer}[vdsat]"
    for node in ("ioa", "iob", "ioc"):
        probes[f"top_{node}"] = f"v(xf.xdut.{node})"

    # the three-stage loop and the servo make the operating point solver fall back at some
    # corners, so every figure is the last point of a power-up transient instead
    lines += [".control", "save " + " ".join(probes.values()), f"tran 50n {SETTLED} 0 100n uic"]
    for tag, vector in probes.items():
        lines += [f"let {tag} = abs({vector})", f"let {tag} = {tag}[length({tag}) - 1]", f"print {tag}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def inversion(gm, current):
    """Inversion coefficient from gm/Id by the EKV interpolation."""
    ratio = gm * SLOPE_FACTOR * THERMAL_VOLTAGE / current
    if not 0 < ratio <= 1:
        raise ValueError(f"gm/Id of {ratio:.3f} per n Ut is outside (0, 1]")
    return ((2 / ratio - 1) ** 2 - 1) / 4


def run(condition):
    name, process, temp, vdd, tune, fine, offset_mv, test_mode = condition
    folder = ROOT / "build/headroom" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "deck.sp").write_text(deck(name, process, temp, vdd, tune, fine, offset_mv, test_mode))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    problems = spicerun.failures(log)
    if done.returncode or problems:
        raise RuntimeError(f"{name}: ngspice failed ({'; '.join(problems[:3])}), see {folder / 'run.log'}")
    return name, {tag: found[-1] for tag, found in spicerun.values(log).items()}


def summary(values):
    """Smallest saturation margin of each group over the three cells, and the cell input's inversion level."""
    row = {}
    for group, devices in GROUPS.items():
        row[group] = min(values[f"{cell}_{device}_vds"] - values[f"{cell}_{device}_vdsat"]
                         for cell in CELLS for device in devices if (cell, device) not in GROUNDED)
    row["vds match"] = max(abs(values[f"{cell}_{first}_vds"] - values[f"{cell}_{second}_vds"])
                           for cell in CELLS for first, second in MATCHED.items())
    row["ic"] = [inversion(values[f"{cell}_xmt1_gm"], values[f"{cell}_xmt1_id"]) for cell in CELLS]
    row["io headroom"] = min(values["vdd"] - values[f"top_{node}"] for node in ("ioa", "iob", "ioc"))
    row["buffer source"] = values["buffer_vds"] - values["buffer_vdsat"]
    return row


def conditions(fine_trim):
    found = []
    for corner, (process, temp, vdd) in CORNERS.items():
        fines = sorted({8, 15, fine_trim})
        for tune in (0, 12, 63):
            for fine in fines:
                for offset in (-50, 50):
                    found.append((f"{corner}_t{tune}_f{fine}_{'top' if offset > 0 else 'bottom'}",
                                  process, temp, vdd, tune, fine, offset, False))
        found.append((f"{corner}_test", process, temp, vdd, 12, 8, 0, True))
    return found


def main():
    fine_trim = int(sys.argv[1]) if len(sys.argv) > 1 else 13
    todo = conditions(fine_trim)
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 2) as pool:
        results = dict(pool.map(run, todo))
    rows = []
    for name, *_ in todo:
        values = {**results[name], "vdd": next(v for k, (_, _, v) in CORNERS.items() if name.startswith(k))}
        row = summary(values)
        rows.append((name, row))
    groups = list(GROUPS) + ["io headroom", "buffer source"]
    columns = groups + ["vds match"]
    header = ["condition"] + [f"{group} (V)" for group in columns] + ["IC of a, b, c"]
    table = [header] + [[name] + [f"{row[group]:.3f}" for group in columns]
                        + [", ".join(f"{value:.2f}" for value in row["ic"])] for name, row in rows]
    worst = {group: min(row[group] for _, row in rows) for group in groups}
    out = ROOT / "doc/headroom.rst"
    text = ["Headroom of the geometric-mean cells", "=====================================", "",
            "Generated by scripts/headroom.py from the end of a 60 us power-up transient of the schematic",
            "netlists, with the kit's typical passives",
            f"(fine code {fine_trim} stands for the slow corner's trim code). Each entry is the smallest",
            "Vds - Vdsat of its group over cells a, b and c, and io headroom is vdd less the highest",
            "cell top node, which the tuning DAC's output must hold. The input sits at vcm - 50 mV",
            "(bottom) or vcm + 50 mV (top), the two ends of the step. The test rows are test mode",
            "with I1 = 1 uA and I2 = 10 uA. The upper input device, the I3 copies and the output",
            "mirror run at low drain voltage under their cascodes, matched by equal drain voltage",
            "rather than saturated, and vds match is the largest difference within those pairs.",
            "IC is the inversion coefficient of each cell's upper input",
            f"device from gm/Id (n = {SLOPE_FACTOR}). The design margin is {MARGIN * 1000:.0f} mV.",
            "It does not apply to vds match.", "",
            ".. list-table::", "   :header-rows: 1", ""]
    for line in table:
        text.append("   * - " + line[0])
        text += [f"     - {cell}" for cell in line[1:]]
    text += ["", "Smallest entries over all conditions: " +
             ", ".join(f"{group} {value:.3f} V" for group, value in worst.items()) +
             f". Largest vds match: {max(row['vds match'] for _, row in rows):.3f} V.", ""]
    out.write_text("\n".join(text))
    short = [group for group, value in worst.items() if value < MARGIN]
    print(f"wrote {out}; below the {MARGIN * 1000:.0f} mV margin: {', '.join(short) or 'none'}")


if __name__ == "__main__":
    main()
