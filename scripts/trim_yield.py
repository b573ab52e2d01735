#!/usr/bin/env python3
"""Trim yield over 10,000 model samples: process drawn between the corners, mismatch from sampled block runs."""
import json
import math
import sys
from multiprocessing import Pool

import numpy as np

import records
from model import Model, extract
from trim import TrimError, run_trim

BUILD = records.ROOT / "build" / "trim-yield"
SAMPLES = 10_000
MISMATCH_RUNS = 24
SEED = 20261223
VC_CODES = [0, 1, 2, 3, 4, 5, 6, 8, 12, 16, 24, 31]
FINE_CODES = list(range(16))
TRIANGLE = np.linspace(0, 10e-6, 21)
PROCESS_RUNS = [(process, temp, 1.80) for process in ("tt", "ss", "ff") for temp in (0, 27, 70)] \
    + [("tt", 27, 1.71), ("tt", 27, 1.89)]

# limits of the specification's rows that the yield counts
FC_LOW, FC_HIGH = 0.97e6, 1.03e6
DRIFT = 15.0
CELL_ERROR = 0.1e-6
OFFSET = 15e-3


def tables(model):
    """What the trim and the rows read of one model: cutoffs over fine and vc, cell errors, the output level."""
    fc = [[model.cutoff(model.point(12, fine, vcode)) for vcode in VC_CODES] for fine in FINE_CODES]
    test = [model.cell_error(vcode) for vcode in range(32)]
    io = 1e-6
    triangle = [(model.cell("fa", TRIANGLE, io, model.vc(vcode)) - np.sqrt(io * TRIANGLE)).tolist() for vcode in range(32)]
    point = model.point(12, 8, 16)
    return {"fc": fc, "test": test, "triangle": triangle, "level": point.out - point.u}


def process_run(job):
    (process, temp, vdd), tt_folder = job
    folder = BUILD / f"{process}_{temp:03d}C_{vdd:.2f}V"
    folder.mkdir(parents=True, exist_ok=True)
    records.use_folder(tt_folder, folder, records.header_at(tt_folder / "header.spice", folder / "header.spice",
                                                            process=process, temp=temp, vdd=vdd))
    params = extract(records.spicerun.run, folder, noise=False)
    return (process, temp, vdd), tables(Model(params))


def mismatch_run(job):
    seed, tt_folder = job
    folder = BUILD / f"mismatch_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    records.use_folder(tt_folder, folder, records.header_at(tt_folder / "header.spice", folder / "header.spice", seed=seed))
    params = extract(records.spicerun.run, folder, noise=False)
    model = Model(params)
    result = tables(model)
    # the gain that refers the output offset to the input, from the model's own dc terms
    point = model.point(12, 8, 16)
    result["gain"] = abs(model.response(point, 10.0))
    return seed, result


def vector(table):
    return np.concatenate([np.log(np.asarray(table["fc"])).ravel(), table["test"], np.ravel(table["triangle"]),
                           [table["level"]]])


def unpack(values):
    size = len(FINE_CODES) * len(VC_CODES)
    fc = np.exp(values[:size]).reshape(len(FINE_CODES), len(VC_CODES))
    test = values[size:size + 32]
    triangle = values[size + 32:size + 32 + 32 * len(TRIANGLE)].reshape(32, len(TRIANGLE))
    return fc, test, triangle, values[-1]


def fc_at(fc, fine, vcode):
    return float(np.interp(vcode, VC_CODES, fc[fine]))


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    if "--from-runs" in sys.argv:
        # the population again from the block runs of the last call
        saved = json.loads((BUILD / "runs.json").read_text())
        process = {run: saved["process"][f"{run[0]}_{run[1]}_{run[2]}"] for run in PROCESS_RUNS}
        mismatch = {int(seed): value for seed, value in saved["mismatch"].items()}
    else:
        tt_folder = records.sign_off_sim("model", "tt_027C_1v80", BUILD / "model.tt_027C_1v80")
        with Pool(5) as pool:
            process = dict(pool.map(process_run, [(run, tt_folder) for run in PROCESS_RUNS]))
            mismatch = dict(pool.map(mismatch_run, [(seed, tt_folder) for seed in range(1, MISMATCH_RUNS + 1)]))
        records.write_json(BUILD / "runs.json", {"process": {f"{p}_{t}_{v}": value for (p, t, v), value in process.items()},
                                                 "mismatch": mismatch})

    # process: ss and ff taken as -3 and +3 sigma of one process variable, linear in between
    corners = {key: vector(value) for key, value in process.items()}
    deviations = np.array([vector(mismatch[seed]) for seed in sorted(mismatch)])
    deviations -= deviations.mean(axis=0)
    gain = float(np.mean([mismatch[seed]["gain"] for seed in mismatch]))
    generator = np.random.default_rng(SEED)
    counts = {"fc_trimmed": 0, "fc_drift": 0, "cell_error": 0, "offset": 0, "all": 0, "trim_stopped": 0}
    worst = {"fc_trimmed": 0.0, "fc_drift": 0.0, "cell_error": 0.0, "offset": 0.0}
    chosen = {}

    def at(p, temp):
        side = "ss" if p < 0 else "ff"
        weight = min(abs(p) / 3, 1.5)
        return (1 - weight) * corners[("tt", temp, 1.80)] + weight * corners[(side, temp, 1.80)]

    # the supply ends as cutoff ratios to 1.80 V on typical process, and the mismatch-free output level
    supply = {vdd: unpack(corners[("tt", 27, vdd)] - corners[("tt", 27, 1.80)])[0] for vdd in (1.71, 1.89)}
    nominal_level = unpack(at(0.0, 27))[3]

    for _ in range(SAMPLES):
        p = generator.standard_normal()
        # mismatch as a random mix of the sampled runs' deviations, with their covariance
        mix = generator.standard_normal(MISMATCH_RUNS) @ deviations / math.sqrt(MISMATCH_RUNS - 1)
        room = {temp: unpack(at(p, temp) + mix) for temp in (0, 27, 70)}
        fc27, test, triangle, level = room[27]

        def measure(kind, vcode, fine):
            return float(np.interp(vcode, range(32), test)) if kind == "cell_error" else fc_at(fc27, fine, vcode)

        try:
            result = run_trim(measure)
        except TrimError:
            counts["trim_stopped"] += 1
            continue
        chosen[(result.vc, result.fine)] = chosen.get((result.vc, result.fine), 0) + 1

        # trimmed cutoff at the three supplies, the supply ends from typical process
        cutoffs = [fc_at(fc27, result.fine, result.vc)]
        cutoffs += [cutoffs[0] * fc_at(ratio, result.fine, result.vc) for ratio in supply.values()]
        drifts = [(fc_at(room[temp][0], result.fine, result.vc) / cutoffs[0] - 1) * 100 for temp in (0, 70)]
        cell = float(np.max(np.abs(triangle[result.vc])))
        offset = (level - nominal_level) / gain
        checks = {"fc_trimmed": all(FC_LOW <= value <= FC_HIGH for value in cutoffs),
                  "fc_drift": all(abs(value) <= DRIFT for value in drifts),
                  "cell_error": cell <= CELL_ERROR, "offset": abs(offset) <= OFFSET}
        worst["fc_trimmed"] = max(worst["fc_trimmed"], max(abs(value / 1e6 - 1) * 100 for value in cutoffs))
        worst["fc_drift"] = max(worst["fc_drift"], max(abs(value) for value in drifts))
        worst["cell_error"] = max(worst["cell_error"], cell * 1e6)
        worst["offset"] = max(worst["offset"], abs(offset) * 1e3)
        for key, passed in checks.items():
            counts[key] += passed
        counts["all"] += all(checks.values())

    summary = {"samples": SAMPLES, "seed": SEED, "mismatch_runs": MISMATCH_RUNS, "counts": counts,
               "worst": worst, "codes": {f"vc {vc} fine {fine}": count for (vc, fine), count in sorted(chosen.items())}}
    records.write_json(BUILD / "yield.json", summary)
    (records.ROOT / "doc" / "trim_yield_table.rst").write_text(table(summary))
    print(table(summary))


def table(summary):
    names = {"fc_trimmed": "fc_trimmed, 0.97 to 1.03 MHz at 1.71, 1.80 and 1.89 V",
             "fc_drift": "fc_drift, within 15% from 0 to 70 C", "cell_error": "cell_error, 0.1 uA at most at 27 C",
             "offset": "offset, 15 mV at most", "all": "all four"}
    worst = {"fc_trimmed": "{:.2f} % from 1.0 MHz", "fc_drift": "{:.1f} %", "cell_error": "{:.3f} uA",
             "offset": "{:.1f} mV"}
    lines = [".. generated by scripts/trim_yield.py (make trim-yield); not edited by hand", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - row", "     - samples that meet it", "     - worst sample"]
    for key, name in names.items():
        share = summary["counts"][key] / summary["samples"] * 100
        lines += [f"   * - {name}", f"     - {summary['counts'][key]} ({share:.1f} %)",
                  "     - " + (worst[key].format(summary["worst"][key]) if key in worst else "")]
    lines += ["", f"{summary['samples']} samples from seed {summary['seed']}, mismatch from "
              f"{summary['mismatch_runs']} sampled block runs; the trim stopped on "
              f"{summary['counts']['trim_stopped']} samples, which meet no row."]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
