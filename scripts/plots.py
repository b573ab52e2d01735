"""Datasheet plots from a sign-off run folder and the THD sweep on the model."""
import json
import math
import sys
from pathlib import Path

TYPICAL = "tt_027C_1v80"
CORNERS = ("tt_027C_1v80", "ss_000C_1v71", "ff_070C_1v89")
CODES = ("0", "12", "63")
CORNER_COLOR = {"tt_027C_1v80": "tab:blue", "ss_000C_1v71": "tab:green", "ff_070C_1v89": "tab:red"}
CODE_COLOR = {"0": "tab:purple", "12": "tab:orange", "63": "tab:cyan"}
CORNER_STYLE = {"tt_027C_1v80": "-", "ss_000C_1v71": "--", "ff_070C_1v89": ":"}
CORNER_MARKER = {"tt_027C_1v80": "o", "ss_000C_1v71": "s", "ff_070C_1v89": "^"}
TRANSISTORS = "transistors with extracted core"
SIZE = (6, 4)
DPI = 100


class InputError(Exception):
    """An input file that is missing or does not hold what the plot needs."""

    def __init__(self, path, reason):
        super().__init__(f"{path}: {reason}")


# reading

def table(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise InputError(path, "is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(path, f"cannot be read ({error.__class__.__name__}: {error})") from None
    if not lines:
        raise InputError(path, "is empty")
    header, rows = lines[0], lines[1:]
    missing = [name for name in columns if name not in header]
    if missing:
        raise InputError(path, f"has no column {', '.join(missing)} (header: {' '.join(header)})")
    if len(rows) < 2:
        raise InputError(path, f"has {len(rows)} data rows, at least 2 needed")
    data = {name: [] for name in columns}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise InputError(path, f"line {number} has {len(row)} fields, the header {len(header)}")
        for name in columns:
            text = row[header.index(name)]
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise InputError(path, f"line {number}: {name} is not a finite number ({text!r})")
            data[name].append(value)
    return data


def load_json(path):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise InputError(path, "is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(path, f"cannot be read ({error.__class__.__name__}: {error})") from None
    except json.JSONDecodeError as error:
        raise InputError(path, f"is not valid JSON ({error})") from None


def number(path, where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(path, f"{where} is not a finite number ({value!r})")
    return float(value)


def numbers(path, where, values, length=None):
    if not isinstance(values, list) or not values:
        raise InputError(path, f"{where} is not a list of numbers")
    if length is not None and len(values) != length:
        raise InputError(path, f"{where} has {len(values)} entries, {length} expected")
    return [number(path, f"{where}[{index}]", value) for index, value in enumerate(values)]


def entry(path, where, mapping, key):
    if not isinstance(mapping, dict):
        raise InputError(path, f"{where} is not an object")
    if key not in mapping:
        raise InputError(path, f"{where} has no {key!r}")
    return mapping[key]


def model_cutoff(path):
    """{corner: (codes, fc_mhz, {code: transistor fc_mhz})} from the model bench's files, one a corner."""
    found = {}
    for corner in CORNERS:
        found.update(load_json(Path(path) / corner / "model.json"))
    result = {}
    for corner in CORNERS:
        figures = entry(path, "the file", found, corner)
        codes = numbers(path, f"{corner}.codes", entry(path, corner, figures, "codes"))
        if codes != [float(code) for code in range(64)]:
            raise InputError(path, f"{corner}.codes is not the codes 0 to 63")
        fc = numbers(path, f"{corner}.fc_mhz", entry(path, corner, figures, "fc_mhz"), len(codes))
        points = entry(path, corner, figures, "transistor")
        transistor = {code: number(path, f"{corner}.transistor.{code}",
                                   entry(path, f"{corner}.transistor", points, code)) for code in CODES}
        result[corner] = (codes, fc, transistor)
    return result


def model_thd(path):
    """{corner: ({code: (amplitude_mvpp, thd_dbc)}, transistor thd_dbc at 100 mVpp, code 12)}."""
    found = load_json(path)
    result = {}
    for corner in CORNERS:
        figures = entry(path, "the file", found, corner)
        curves = {}
        for code in CODES:
            curve = entry(path, corner, figures, code)
            amplitude = numbers(path, f"{corner}.{code}.amplitude_mvpp",
                                entry(path, f"{corner}.{code}", curve, "amplitude_mvpp"))
            thd = numbers(path, f"{corner}.{code}.thd_dbc", entry(path, f"{corner}.{code}", curve, "thd_dbc"),
                          len(amplitude))
            curves[code] = (amplitude, thd)
        point = entry(path, corner, figures, "transistor_100mvpp")
        result[corner] = (curves, number(path, f"{corner}.transistor_100mvpp.12",
                                         entry(path, f"{corner}.transistor_100mvpp", point, "12")))
    return result


def bench_file(run, bench, corner, name):
    return Path(run) / "spec" / bench / corner / name


# plotting

def figure(plt):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def save(plt, fig, out, name):
    fig.tight_layout()
    path = Path(out) / name
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    return path


def ac_response(plt, data, out):
    fig, axes = figure(plt)
    for code in CODES:
        axes.semilogx(data["frequency"], [20 * math.log10(value) for value in data[f"gain{code}"]],
                      color=CODE_COLOR[code], label=f"code {code}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title(f"AC response, {TRANSISTORS}, {TYPICAL}", fontsize=10)
    axes.legend(fontsize=8)
    return save(plt, fig, out, "ac_response.png")


def step_response(plt, data, out):
    fig, axes = figure(plt)
    time_us = [value * 1e6 for value in data["time"]]
    for code in CODES:
        axes.plot(time_us, [value * 1e3 for value in data[f"dout{code}"]], color=CODE_COLOR[code],
                  label=f"code {code}")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("output change (mV)")
    axes.set_title(f"100 mV input step at 5 us, {TRANSISTORS}, {TYPICAL}", fontsize=10)
    axes.legend(fontsize=8)
    return save(plt, fig, out, "step_response.png")


def cell_error(plt, per_corner, out):
    fig, axes = figure(plt)
    for corner, data in per_corner.items():
        axes.plot([value * 1e6 for value in data["i2"]], [value * 1e6 for value in data["cell_error"]],
                  color=CORNER_COLOR[corner], linewidth=1, label=corner)
    axes.set_xlabel("I2 (uA)")
    axes.set_ylabel("I(tio) - sqrt(I1 I2) (uA)")
    axes.set_title(f"Cell error, I1 = 1 uA, 0 to 10 uA triangle, {TRANSISTORS}", fontsize=10)
    axes.legend(fontsize=8)
    return save(plt, fig, out, "cell_error.png")


def cutoff_code(plt, found, out):
    fig, axes = figure(plt)
    for corner, (codes, fc, transistor) in found.items():
        color = CORNER_COLOR[corner]
        axes.plot(codes, fc, color=color, label=f"model, {corner}")
        axes.plot([int(code) for code in CODES], [transistor[code] for code in CODES], linestyle="none",
                  marker=CORNER_MARKER[corner], color=color, markerfacecolor="none",
                  label=f"transistors, {corner}")
    axes.set_xlabel("tuning code")
    axes.set_ylabel("cutoff (MHz)")
    axes.set_xlim(-1.5, 64.5)
    axes.set_title("Cutoff against tuning code:\nmodel (lines), transistors with extracted core (markers)", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    return save(plt, fig, out, "cutoff_code.png")


def thd_amplitude(plt, found, out):
    from matplotlib.lines import Line2D

    fig, axes = figure(plt)
    for corner, (curves, transistor) in found.items():
        for code, (amplitude, thd) in curves.items():
            axes.plot(amplitude, thd, color=CODE_COLOR[code], linestyle=CORNER_STYLE[corner], linewidth=1)
        axes.plot([100], [transistor], linestyle="none", marker=CORNER_MARKER[corner], markersize=7,
                  color="black", markerfacecolor="none")
    handles = [Line2D([], [], color=CODE_COLOR[code], label=f"model, code {code}") for code in CODES]
    handles += [Line2D([], [], color="gray", linestyle=CORNER_STYLE[corner], marker=CORNER_MARKER[corner],
                       markeredgecolor="black", markerfacecolor="none", label=corner) for corner in CORNERS]
    handles.append(Line2D([], [], color="black", linestyle="none", marker="o", markerfacecolor="none",
                          label="transistors, code 12 (marker per corner)"))
    axes.legend(handles=handles, fontsize=7, ncol=2)
    axes.set_xlabel("input amplitude (mVpp)")
    axes.set_ylabel("THD (dBc)")
    axes.set_title("THD: model (curves), transistors with extracted core at 100 mVpp (markers)", fontsize=9)
    return save(plt, fig, out, "thd_amplitude.png")


def main(argv):
    if len(argv) != 3:
        print("usage: python3 scripts/plots.py RUN_FOLDER THD_JSON OUT_DIR", file=sys.stderr)
        return 2
    run, thd_json, out = argv
    model_json = Path(run) / "spec" / "model"
    try:
        if not Path(run).is_dir():
            raise InputError(run, "is not a run folder")
        # every input is read before the first plot, so that a bad one leaves no partial set
        ac_path = bench_file(run, "tune", TYPICAL, "tune_ac.txt")
        ac = table(ac_path, ("frequency",) + tuple(f"gain{code}" for code in CODES))
        for name in ("frequency",) + tuple(f"gain{code}" for code in CODES):
            if min(ac[name]) <= 0:
                raise InputError(ac_path, f"{name} is not positive everywhere, no log axis or dB figure")
        step = table(bench_file(run, "step", TYPICAL, "step.txt"),
                     ("time",) + tuple(f"dout{code}" for code in CODES))
        cell = {corner: table(bench_file(run, "cell", corner, "triangle_triangle_corner.txt"), ("i2", "cell_error"))
                for corner in CORNERS}
        cutoff = model_cutoff(model_json)
        thd = model_thd(thd_json)
    except InputError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1

    try:
        import matplotlib
    except ImportError:
        print("plots.py: matplotlib is missing (python3 -m pip install matplotlib)", file=sys.stderr)
        return 1
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        Path(out).mkdir(parents=True, exist_ok=True)
        written = [ac_response(plt, ac, out), step_response(plt, step, out), cell_error(plt, cell, out),
                   cutoff_code(plt, cutoff, out), thd_amplitude(plt, thd, out)]
    except OSError as error:
        print(f"plots.py: cannot write into {out}: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
