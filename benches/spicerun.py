import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
# the last line catches an operating point that every method failed on, which ngspice would go on from
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|no such vector"
                     r"|source stepping failed")


class SimulationError(RuntimeError):
    pass


def values(text):
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found.setdefault(match[1], []).append(float(match[2]))
    return found


def failures(text):
    return [line.strip() for line in text.splitlines() if FAILURE.search(line)]


def run(name, body, temp=None, vdd=None, extra=()):
    """Run one deck in the sign-off run folder on the netlist under test; returns its printed values."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    lines = [f"* {name}", f".include {os.environ['SIGNOFF_HEADER']}"]

    # a later .temp or .param overrides the header's
    if temp is not None:
        lines.append(f".temp {temp}")
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    lines += list(extra)
    lines += [f".include {os.environ['SIGNOFF_NETLIST']}",
              f".include {ROOT}/cells/tomsqrtlowpass.spice",
              f".include {ROOT}/benches/fixture.spice",
              body, ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")

    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problems = failures(log)
    if done.returncode or problems:
        raise SimulationError(f"{name}: ngspice exit {done.returncode}: {'; '.join(problems[:3])}")
    return values(log)


# current that the offset loop pushes into v1, from its two output cascodes
SERVO_SOURCE = "@m.{copy}.xdut.xservo.xcasc_source.msky130_fd_pr__pfet_01v8_lvt[id]"
SERVO_SINK = "@m.{copy}.xdut.xservo.xcasc_sink.msky130_fd_pr__nfet_01v8_lvt[id]"


def servo_current(copy):
    return f"({SERVO_SOURCE.format(copy=copy)} - {SERVO_SINK.format(copy=copy)})"


def tuning_code(default=None):
    """The tuning code that the row names through SIGNOFF_TUNE, or default."""
    text = os.environ.get("SIGNOFF_TUNE", default)
    if text is None:
        raise SystemExit("no tuning code (SIGNOFF_TUNE)")
    code = float(text)
    if code != int(code) or not 0 <= code <= 63:
        raise SystemExit(f"tuning code {text} is not a code")
    return int(code)


def one(found, name, deck):
    if name not in found:
        raise SimulationError(f"{deck} printed no {name}")
    return found[name][-1]


AC_CUTOFF = """vvdd vdd 0 {{vdd}}
vsig sig 0 dc 0 ac 1
xf vdd out vcm sig ti1 ti2 tio filter_copy tune={tune} fine={fine} vcode={vcode}
.control
ac dec 100 10k 20meg
let gain = mag(v(out))
meas ac g10k find gain at=10k
let threshold = g10k/sqrt(2)
meas ac f3db when gain=$&threshold fall=1
print f3db
.endc
"""


def cutoff(name, tune, fine, vcode, temp=None, vdd=None):
    found = run(name, AC_CUTOFF.format(tune=tune, fine=fine, vcode=vcode), temp=temp, vdd=vdd)
    return one(found, "f3db", name)


TEST_MODE = """vvdd vdd 0 {{vdd}}
vsig sig 0 0
iti1 0 ti1 1u
iti2 0 ti2x {i2}
vti2 ti2x ti2 0
vtio tio 0 0.9
xf vdd out vcm sig ti1 ti2 tio filter_copy tune=12 fine={fine} vcode={vcode} tm=1
.control
{analysis}
.endc
"""


def thd(name, fine, vcode):
    """THD of benches/thd.sp, the thd row's own deck, at the given trim codes and the corner's conditions."""
    deck = (ROOT / "benches/thd.sp").read_text().splitlines()[1:]
    body = [line for line in deck if not line.lower().startswith((".include", ".end"))]
    copy = [n for n, line in enumerate(body) if line.startswith("xf ")]
    if len(copy) != 1:
        raise SimulationError("benches/thd.sp: expected one filter copy xf")
    body[copy[0]] += f" fine={fine} vcode={vcode}"
    found = run(name, "\n".join(body))
    return one(found, "thd_dbc", name)


def cell_error(name, vcode, fine=8, i2=10e-6, temp=None, vdd=None):
    """Signed cell error in test mode at one point: I(tio) - sqrt(I1 I2), I1 = 1 uA."""
    # the cell sinks its output from tio, so the current enters at the tester's plus terminal
    analysis = "op\nlet iout = -i(vtio)\nprint iout"
    found = run(name, TEST_MODE.format(i2=i2, fine=fine, vcode=vcode, analysis=analysis), temp=temp, vdd=vdd)
    return one(found, "iout", name) - (1e-6 * i2) ** 0.5


def law_zero(path, io=1e-6, threshold=0.01, slope="rising"):
    """I2 at which the cell's output reaches threshold x I1 on one slope of the triangle.

    On the rising slope it is the first point that reaches it, on the falling slope the
    last one before the output drops below it."""
    data = [tuple(map(float, line.split())) for line in Path(path).read_text().splitlines()[1:] if line.strip()]
    if not data:
        raise SimulationError(f"{path}: no triangle points")
    peak = max(range(len(data)), key=lambda index: data[index][1])
    if slope == "rising":
        points = data[:peak + 1]
    elif slope == "falling":
        points = data[peak:][::-1]
    else:
        raise ValueError(f"slope {slope!r}")
    for _, i2, error in points:
        if error + (io * i2) ** 0.5 >= threshold * io:
            return i2
    raise SimulationError(f"{path}: the output never reached {threshold * io:g} A on the {slope} slope")


def slope_gap(path, io=1e-6, below=50e-9):
    """Largest difference between the cell's outputs on the falling and the rising slope at equal I2 below below."""
    data = [tuple(map(float, line.split())) for line in Path(path).read_text().splitlines()[1:] if line.strip()]
    peak = max(range(len(data)), key=lambda index: data[index][1]) if data else 0
    rising = [(i2, error + (io * i2) ** 0.5) for _, i2, error in data[:peak + 1] if i2 <= below]
    falling = [(i2, error + (io * i2) ** 0.5) for _, i2, error in data[peak:] if i2 <= below]
    if len(rising) < 2 or not falling:
        raise SimulationError(f"{path}: no triangle points below {below:g} A on both slopes")
    gap = 0.0
    for i2, output in falling:
        # the rising output at this I2, by linear interpolation
        upper = next((n for n, (x, _) in enumerate(rising) if x >= i2), len(rising) - 1)
        lower = max(upper - 1, 0)
        (x0, y0), (x1, y1) = rising[lower], rising[upper]
        there = y0 if x1 == x0 else y0 + (y1 - y0) * (i2 - x0) / (x1 - x0)
        gap = max(gap, abs(output - there))
    return gap


# the one-way output leaves its clamp near I2 = 0 with a lag that follows the slope, so the
# triangle runs a thousand times slower below 50 nA than above it (10 nA/ms against 10 uA/ms);
# dc points cost about 1.5 s each in test mode and serve no better
TRIANGLE = "pwl(0 0 5m 50n 6m 10u 7m 50n 12m 0)"


def triangle_error(name, vcode, fine=8, temp=None, vdd=None):
    """Largest |I(tio) - sqrt(I1 I2)| with I1 = 1 uA and I2 a 0 to 10 uA triangle, static at its low end.

    The run folder also gets triangle_<name>.txt for the datasheet: time, i2 and the signed
    cell_error I(tio) - sqrt(I1 I2), in s and A, at the transient's own time points."""
    analysis = ("tran 1u 12m 0 2u\n"
                "let error = abs(-i(vtio) - sqrt(1e-6*abs(i(vti2))))\n"
                "let worst = maximum(error)\nprint worst\n"
                "let i2 = abs(i(vti2))\n"
                "let cell_error = -i(vtio) - sqrt(1e-6*i2)\n"
                f"set wr_singlescale\nset wr_vecnames\nwrdata triangle_{name}.txt i2 cell_error")
    found = run(name, TEST_MODE.format(i2=TRIANGLE, fine=fine, vcode=vcode, analysis=analysis), temp=temp, vdd=vdd)
    return one(found, "worst", name)
