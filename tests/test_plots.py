import json
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "plots.py"
CORNERS = ("tt_027C_1v80", "ss_000C_1v71", "ff_070C_1v89")
CODES = ("0", "12", "63")


def write_table(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([" ".join(header)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]) + "\n")


def inputs(tmp_path):
    """A complete set of small inputs: run folder with the model bench's files, and the THD file."""
    run = tmp_path / "run"
    spec = run / "spec"
    write_table(spec / "tune" / "tt_027C_1v80" / "tune_ac.txt", ["frequency", "gain0", "gain12", "gain63"],
                [[1e4 * 10 ** (k / 10)] + [1 / (1 + (1e4 * 10 ** (k / 10) / f) ** 2) for f in (4e5, 1e6, 2.3e6)]
                 for k in range(30)])
    write_table(spec / "step" / "tt_027C_1v80" / "step.txt", ["time", "dout0", "dout12", "dout63"],
                [[k * 20e-9] + [0.1 * (k > 250)] * 3 for k in range(500)])
    for corner in CORNERS:
        write_table(spec / "cell" / corner / "triangle_triangle_corner.txt", ["time", "i2", "cell_error"],
                    [[k * 1e-5, min(k, 200 - k) * 1e-7, 1e-8 * (k % 7)] for k in range(201)])
    for corner in CORNERS:
        model = {corner: {"codes": list(range(64)), "fc_mhz": [0.4 + 0.03 * code for code in range(64)],
                          "transistor": {"0": 0.41, "12": 1.0, "63": 2.3}}}
        (spec / "model" / corner).mkdir(parents=True)
        (spec / "model" / corner / "model.json").write_text(json.dumps(model))
    thd = {corner: dict({code: {"amplitude_mvpp": [50, 100, 200], "thd_dbc": [-50, -40, -30]} for code in CODES},
                        transistor_100mvpp={"12": -39}) for corner in CORNERS}
    (tmp_path / "thd.json").write_text(json.dumps(thd))
    return [str(run), str(tmp_path / "thd.json"), str(tmp_path / "out")]


def plots(args):
    return subprocess.run([sys.executable, str(SCRIPT)] + args, capture_output=True, text=True)


@pytest.mark.parametrize("missing", [
    "run/spec/tune/tt_027C_1v80/tune_ac.txt",
    "run/spec/step/tt_027C_1v80/step.txt",
    "run/spec/cell/ff_070C_1v89/triangle_triangle_corner.txt",
    "run/spec/model/ss_000C_1v71/model.json",
    "thd.json",
])
def test_missing_input_stops_the_script_and_names_the_file(tmp_path, missing):
    args = inputs(tmp_path)
    (tmp_path / missing).unlink()
    done = plots(args)
    assert done.returncode != 0
    assert str(tmp_path / missing) in done.stderr
    # every input is read before the first plot
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("garbled", ["run/spec/step/tt_027C_1v80/step.txt", "run/spec/model/tt_027C_1v80/model.json"])
def test_garbled_input_stops_the_script_and_names_the_file(tmp_path, garbled):
    args = inputs(tmp_path)
    path = tmp_path / garbled
    path.write_text(path.read_text()[: len(path.read_text()) // 2] + " nan\n")
    done = plots(args)
    assert done.returncode != 0
    assert str(path) in done.stderr


def test_complete_inputs_give_five_plots(tmp_path):
    args = inputs(tmp_path)
    done = plots(args)
    assert done.returncode == 0, done.stderr
    names = sorted(path.name for path in (tmp_path / "out").glob("*.png"))
    assert names == ["ac_response.png", "cell_error.png", "cutoff_code.png", "step_response.png", "thd_amplitude.png"]
