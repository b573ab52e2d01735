#!/usr/bin/env python3
"""Write the datasheet's electrical table and trim table from a sign-off run folder, and the cell bench's mismatch samples."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "scripts")]

import records  # noqa: E402
from results_table import CORNERS, limit, read_values, rows  # noqa: E402

SOURCE = {"noise": "estimate from .noise, extracted core", "noise_stretch": "estimate from .noise, extracted core",
          "model_agreement": "model against transistors, extracted core", "core_slope": "extracted core alone"}


def printed(run, bench, corner, log, name):
    folder = run / "spec" / bench / corner
    if not (folder / log).exists():
        raise SystemExit(f"{folder / log} is missing")
    return records.printed(folder, log, name)


def shown(values, digits=4):
    return f"{values[0]:.{digits}g}" if len(values) == 1 else f"{min(values):.{digits}g} to {max(values):.{digits}g}"


def electrical(run):
    figures, _ = read_values(run / "spec" / "values.csv")
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - row", "     - min", "     - typical (tt_027C_1v80)",
             "     - max", "     - limit", "     - unit", "     - from"]
    for row in rows(ROOT / "signoff" / "tomsqrtlowpass.toml"):
        every = [value for corner in CORNERS for value in figures.get((row["name"], corner), [])]
        typical = figures.get((row["name"], CORNERS[0]), [])
        if not every:
            raise SystemExit(f"{run}/spec/values.csv holds no figure of row {row['name']}")
        source = SOURCE.get(row["name"], "transistors, extracted core")
        if "samples" in row:
            source += f", {row['samples']} mismatch samples"
        lines += [f"   * - {row['name']}{' (stretch)' if row.get('stretch') else ''}", f"     - {min(every):.4g}",
                  f"     - {shown(typical) if typical else 'not run'}", f"     - {max(every):.4g}",
                  f"     - {limit(row)}", f"     - {row.get('unit', '')}", f"     - {source}"]
    return lines


def model_trim(run, corner):
    """The model's own trim codes, or the reason that the model bench printed for a trim that stopped."""
    try:
        vc = printed(run, "model", corner, "command.log", "trim_vc_code")
        fine = printed(run, "model", corner, "command.log", "trim_fine_code")
        return f"{vc[-1]:.0f}, {fine[-1]:.0f}"
    except RuntimeError:
        log = run / "spec" / "model" / corner / "command.log"
        stopped = [line[2:].strip() for line in log.read_text().splitlines()
                   if line.startswith("* production trim on the model stopped")]
        if not stopped:
            raise SystemExit(f"{log} printed no trim codes and no stop")
        return stopped[-1].replace("production trim on the model ", "")


def trim(run):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - corner", "     - cutoff at mid trim (MHz)",
             "     - vc code", "     - fine code", "     - trimmed cutoff at 27 C (MHz)", "     - drift to 0 / 70 C (%)",
             "     - cell error at mid Vc, model (uA)", "     - cell error after the Vc search (uA)",
             "     - trim of the model at the corner (vc, fine)"]
    for corner in CORNERS:
        untrimmed = printed(run, "ac", corner, "run.log", "f3db_mhz")
        vc = printed(run, "trim", corner, "command.log", "vc_code")
        fine = printed(run, "trim", corner, "command.log", "fine_code")
        trimmed = printed(run, "trim", corner, "command.log", "fc12_mhz")
        drift = printed(run, "trim", corner, "command.log", "drift_pct")
        mid = printed(run, "model", corner, "command.log", "cell_error_mid_ua")
        searched = printed(run, "cell", corner, "command.log", "err_ua")
        lines += [f"   * - {corner}", f"     - {untrimmed[-1]:.4g}", f"     - {vc[-1]:.0f}", f"     - {fine[-1]:.0f}",
                  f"     - {shown(trimmed)}", f"     - {drift[0]:+.1f} / {drift[-1]:+.1f}", f"     - {mid[-1]:.3f}",
                  f"     - {searched[-1]:.3f}", f"     - {model_trim(run, corner)}"]
    return lines


def samples(run, corner="tt_027C_1v80"):
    folders = sorted((run / "spec" / "cell_samples").glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise SystemExit(f"{run}/spec/cell_samples holds no sample of {corner}")
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - sample", "     - vc code", "     - cell error after the Vc search (uA)",
             "     - error at I2 = 10 uA at that code (uA)"]
    for folder in folders:
        # a sample whose bench did not finish printed no figure, and is listed as such
        if "err_ua" not in records.spicerun.values((folder / "command.log").read_text()):
            lines += [f"   * - {folder.name.rsplit('_', 1)[1]}", "     - not read", "     - the run did not finish", "     - not read"]
            continue
        vc = printed(run, "cell_samples", folder.name, "command.log", "vc_code")[-1]
        error = printed(run, "cell_samples", folder.name, "command.log", "err_ua")[-1]
        top = records.printed(folder, f"corner_vc{vc:.0f}.log", "iout")[-1] - (1e-6 * 10e-6) ** 0.5
        lines += [f"   * - {folder.name.rsplit('_', 1)[1]}", f"     - {vc:.0f}", f"     - {error:.3f}", f"     - {top * 1e6:+.3f}"]
    return lines


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: datasheet_tables.py RUN_FOLDER RUN_NAME SAMPLES_FOLDER|keep")
    run, name, sampled = Path(argv[0]), argv[1], argv[2]
    target = ROOT / "doc" / "datasheet_tables.rst"

    # the samples run is outside CI, so "keep" carries the samples table of the present file over
    if sampled == "keep":
        kept = target.read_text().split(".. _cell-samples:\n\n", 1)
        if len(kept) != 2:
            raise SystemExit(f"{target} holds no samples table to keep")
        sample_lines = kept[1].rstrip("\n").split("\n")
    else:
        sample_lines = samples(Path(sampled))
    text = [f".. generated by scripts/datasheet_tables.py from {name}; not edited by hand", "",
            ".. _electrical:", ""] + electrical(run) + ["", ".. _trim-figures:", ""] + trim(run) + \
        ["", ".. _cell-samples:", ""] + sample_lines
    target.write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
