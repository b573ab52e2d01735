import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT)]

import spicerun  # noqa: E402

CONFIG = "signoff/tomsqrtlowpass.toml"
CORNERS = ["tt_027C_1v80", "ss_000C_1v71", "ff_070C_1v89"]


def sign_off_sim(bench, corner, out, netlist_only=False):
    """One bench at one corner through signoff; returns the bench's own run folder.

    With netlist_only, a bench that ran but missed a row still serves, for its header and netlist."""
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)], cwd=ROOT,
                          capture_output=True, text=True)
    ran = netlist_only and re.search(rf"^{bench} {corner}: ", done.stdout, re.M)
    if done.returncode and not ran:
        raise RuntimeError(f"signoff sim {bench} at {corner} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    folder = Path(out) / "spec" / bench / corner
    if not folder.is_dir():
        raise RuntimeError(f"signoff sim {bench} at {corner} left no folder {folder}")
    return folder


def blocksim(bench, process, temp, vdd, rescap="res_typical__cap_typical"):
    """One block testbench through scripts/blocksim; returns its printed values and its run folder."""
    done = subprocess.run([str(ROOT / "scripts/blocksim"), f"benches/blocks/{bench}.sp", process, str(temp),
                           f"{vdd:.2f}", rescap], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise RuntimeError(f"{bench} at {process} {temp} C {vdd:.2f} V {rescap} failed:\n{done.stdout}{done.stderr}")
    # blocksim names its folder from the same arguments
    name = f"{bench}_{process}_{temp}C_{vdd:.2f}V"
    if rescap != "res_typical__cap_typical":
        name += f"_{rescap}"
    return spicerun.values(done.stdout), ROOT / "build/blocks" / name


def use_folder(folder, run_folder=None, header=None):
    """Point spicerun at a bench folder that signoff made, so that later block runs share its netlist."""
    folder = Path(folder)
    spice = next((parent / "spice" for parent in folder.parents if (parent / "spice" / ".spiceinit").exists()), None)
    if spice is None:
        raise RuntimeError(f"no .spiceinit above {folder}")
    os.environ.update(SIGNOFF_DIR=str(run_folder or folder), SIGNOFF_HEADER=str(header or folder / "header.spice"),
                      SIGNOFF_NETLIST=str(folder / "cells.spice"), SPICE_USERINIT_DIR=str(spice))


def printed(folder, log, name):
    found = spicerun.values((Path(folder) / log).read_text())
    if name not in found:
        raise RuntimeError(f"{folder / log} printed no {name}")
    return found[name]


def header_at(source, target, process=None, temp=None, vdd=None, seed=None):
    """A copy of a signoff header moved to another process, temperature, supply or mismatch seed."""
    text = Path(source).read_text()
    if process is not None:
        old = re.search(r"parameters_fet_(\w+)\.spice", text)[1]
        corner_files = {"tt": ("nom", "nom", "typical", "typical"), "ss": ("high", "high", "high", "high"),
                        "ff": ("low", "low", "low", "low")}[process]
        text = text.replace(f"parameters_fet_{old}.spice", f"parameters_fet_{process}.spice")
        text = text.replace(f"corners/{old}.spice", f"corners/{process}.spice")
        text = text.replace(f"corners/{old}/", f"corners/{process}/")
        text = re.sub(r"parameters_res_\w+\.spice", f"parameters_res_{corner_files[0]}.spice", text)
        text = re.sub(r"parameters_cap_\w+\.spice", f"parameters_cap_{corner_files[1]}.spice", text)
        text = re.sub(r"rescap/res_\w+?__cap_\w+?(__lin)?\.spice",
                      lambda match: f"rescap/res_{corner_files[2]}__cap_{corner_files[3]}{match[1] or ''}.spice", text)
    if temp is not None:
        text = re.sub(r"^\.temp .*$", f".temp {temp}", text, flags=re.M)
    if vdd is not None:
        text = re.sub(r"^\.param vdd=.*$", f".param vdd={vdd}", text, flags=re.M)
    if seed is not None:
        text = re.sub(r"^\.param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1", text, flags=re.M)
        text = re.sub(r"seed=\d+", f"seed={seed}", text)
    Path(target).write_text(text)
    return target


def write_json(path, data):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    # numpy integers and floats are written as plain numbers
    Path(path).write_text(json.dumps(data, indent=1, default=float))
