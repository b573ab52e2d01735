from pathlib import Path

import numpy as np

# block decks of the model; each runs through spicerun on the netlist under test

PINS = {"tune": ("t", 6), "fine": ("f", 4), "vcode": ("c", 5)}


def code_pins(tune, fine, vcode, suffix=""):
    lines = []
    for name, value in (("tune", tune), ("fine", fine), ("vcode", vcode)):
        prefix, width = PINS[name]
        for bit in range(width):
            level = "{vdd}" if (value >> bit) & 1 else "0"
            lines.append(f"v{prefix}{bit}{suffix} {prefix}{bit}{suffix} 0 {level}")
    return "\n".join(lines)


def pin_list(prefix, width, suffix=""):
    return " ".join(f"{prefix}{bit}{suffix}" for bit in reversed(range(width)))


def table(folder, name):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(folder) / name
    if not path.exists():
        raise RuntimeError(f"{name} was not written")
    with path.open() as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.size == 0 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise RuntimeError(f"{name} is empty or garbled")
    return {key: data[:, index] for index, key in enumerate(names)}


# dacs: iu at fine 0, each fine bit and 15, io and icm at the tuning codes that bend the law
# one run a setting, since the operating point of many copies together needs minutes of gmin stepping
DAC_FINE = [0, 1, 2, 4, 8, 15]
DAC_TUNE = [0, 12, 38, 63]

DAC_DECK = """vvdd vdd 0 {{vdd}}
iref iref 0 1u
{pins}
xbias vdd 0 iref vbp itrim bias
xtrimdac vdd 0 itrim iu f3 f2 f1 f0 trimdac
xidac vdd 0 iu t5 t4 t3 t2 t1 t0 ioa iob ioc isk icm ioz cap idac
vioa ioa 0 1.0
viob iob 0 1.0
vioc ioc 0 1.0
visk isk 0 0.5
vicm icm 0 0.63
vioz ioz 0 0.5
xvcdac vdd 0 vbp c4 c3 c2 c1 c0 vc vcdac
.control
op
let io = i(vioa)
let icm = i(vicm)
let iz = i(vioz)
print io icm iz
{taps}
.endc
"""


def run_dacs(run):
    settings = [(12, fine) for fine in DAC_FINE] + [(tune, 8) for tune in DAC_TUNE if tune != 12]
    result = {"settings": settings, "io": [], "icm": [], "iz": []}
    for index, (tune, fine) in enumerate(settings):
        taps = ""
        if index == 0:
            taps = "\n".join(f"let tap{code} = v(xvcdac.t{code})" for code in range(32))
            taps += "\nprint " + " ".join(f"tap{code}" for code in range(32))
        name = f"model_dac_{tune}_{fine}"
        found = run(name, DAC_DECK.format(pins=code_pins(tune, fine, 0), taps=taps))
        for key in ("io", "icm", "iz"):
            if key not in found:
                raise RuntimeError(f"{name} printed no {key}")
            result[key].append(found[key][-1])
        if index == 0:
            missing = [code for code in range(32) if f"tap{code}" not in found]
            if missing:
                raise RuntimeError(f"{name} printed no vc tap {missing[0]}")
            result["vc"] = [found[f"tap{code}"][-1] for code in range(32)]
    return result


# cells: each cell's one-way output against ix, at a list of io and vc, loaded by integ
CELL_DECK = """vvdd vdd 0 {{vdd}}
vvc vc 0 1.0
iioa vdd ioa 1u
iiob vdd iob 1u
iioc vdd ioc 1u
iisk vdd isk 1u
iix vdd ix0 pwl(0 0 {ramp} {top})
vix0 ix0 0 0
fixs vdd ixs vix0 1
vix ixs ixa 0
fixb vdd ixb vix 1
fixc vdd ixc vix 1
xgm vdd 0 vc isk vcp ioa ixa oa_c iob ixb ob_c obq_c ioc ixc oc_c gm_core
vaoa oa oa_c 0
vaob v1 ob_c 0
vaobq v2 obq_c 0
vaoc oc oc_c 0
xint vdd 0 vcp oa oc v1 v2 integ
vv1 v1 0 {v1}
vv2 v2 0 {v2}
.control
set wr_singlescale
set wr_vecnames
save i(vix) i(vaoa) i(vaob) i(vaobq) i(vaoc)
{sweeps}
.endc
"""

# a slow ramp in a transient rather than a dc sweep: every dc point of the cells needs gmin
# stepping, while the ramp stays within 0.01% of it and runs twenty times faster
CELL_SWEEP = """alter iioa dc={io}
alter iiob dc={io}
alter iioc dc={io}
alter iisk dc={io}
alter vvc dc={vc}
alter fixs gain={scale}
tran {step} {ramp} 0 {step}
linearize
let ix = i(vix)
let fa = i(vaoa)
let fb = i(vaob)
let fbq = i(vaobq)
let fc = i(vaoc)
wrdata {file} ix fa fb fbq fc
"""

IX_POINTS = 401
IX_RAMP = 1e-3
IX_TOP = 12e-6


def run_cells(run, folder, io_list, vc_list, v1, v2, tag="model_cells"):
    """One-way output of each cell against ix at every io and vc of the lists."""
    # ix reaches 12 io, or the 12 uA past the test triangle's top, so low codes keep their resolution
    sweeps = []
    step = IX_RAMP / (IX_POINTS - 1)
    for i, io in enumerate(io_list):
        top = min(IX_TOP, 12 * io)
        for j, vc in enumerate(vc_list):
            sweeps.append(CELL_SWEEP.format(io=f"{io:.6e}", vc=f"{vc:.6f}", step=f"{step:.6e}", ramp=f"{IX_RAMP:.6e}",
                                            scale=f"{top / IX_TOP:.6e}", file=f"{tag}_{i}_{j}.txt"))
    run(tag, CELL_DECK.format(v1=f"{v1:.6f}", v2=f"{v2:.6f}", ramp=f"{IX_RAMP:.6e}", top=f"{IX_TOP:.6e}",
                              sweeps="".join(sweeps)))

    grid = {key: np.zeros((len(io_list), len(vc_list), IX_POINTS)) for key in ("fa", "fb", "fbq", "fc")}
    ix = []
    for i in range(len(io_list)):
        for j in range(len(vc_list)):
            data = table(folder, f"{tag}_{i}_{j}.txt")
            if len(data["ix"]) != IX_POINTS:
                raise RuntimeError(f"{tag}_{i}_{j}.txt holds {len(data['ix'])} points, not {IX_POINTS}")
            for key in grid:
                grid[key][i, j] = data[key]
        ix.append(data["ix"].tolist())
    return {"io": list(io_list), "vc": list(vc_list), "ix": ix, **{key: value.tolist() for key, value in grid.items()}}


# paths: every block wired as in the top level, with the loop opened at v1 and v2 and the
# converter gates of v1 and v2 driven on their own, so each path and each node is seen alone
PATHS_DECK = """vvdd vdd 0 {{vdd}}
iref iref 0 1u
{pins}
xbias vdd 0 iref vbp itrim bias
xtrimdac vdd 0 iin iu f3 f2 f1 f0 trimdac
xidac vdd 0 iu t5 t4 t3 t2 t1 t0 ioa_d iob ioc isk vcm_d ioz cap idac
vaioa ioa_d ioa 0
vaicm vcm_d vcm 0
xvcdac vdd 0 vbp c4 c3 c2 c1 c0 vc vcdac
xsqlaw vdd 0 vcp in g1 g2 vcm ixa_s ixb_s ixc_s cap sqlaw
vaixa ixa_s ixa 0
vaixb ixb_s ixb 0
vaixc ixc_s ixc 0
vtm tm 0 0
xtmux vdd 0 tm itrim iin ixa oa_t ti1 ti2 tio ix_a o_a tmux
rti1 ti1 0 1g
rti2 ti2 0 1g
rtio tio 0 1g
vaoa oa_t oa 0
xgm_core vdd 0 vc isk vcp ioa ix_a o_a iob ixb ob_c obq_c ioc ixc oc_c gm_core
vaob ob_c v1 0
vaobq obq_c v2 0
vaoc oc_c oc 0
xinteg vdd 0 vcp oa oc v1i v2i integ
vai1 v1i v1 0
vai2 v2i v2 0
* servo held, so it loads v1 and v2 as in the filter and integrates nothing
xservo vdd 0 in v2 v1 ioz vbp vdd servo
xbuf vdd 0 v2 out vbp buf
cload out 0 2p

* wire loads of the top level
cw_v1 v1 0 20f
cw_v2 v2 0 20f
cw_vc vc 0 20f
cw_ioa ioa_d 0 10f
cw_iob iob 0 10f
cw_ioc ioc 0 10f
cw_isk isk 0 10f
cw_ioz ioz 0 10f
cw_vcm vcm 0 20f
cw_vbp vbp 0 30f

* drives, each an offset from vcm; the input through the driver's 1 kohm
vdu du 0 dc 0 ac 0 {ramp_du}
bin ins 0 v=v(vcm)+v(du)
rin ins in 1k
vdg1 dg1 0 dc {dv1} ac 0 {ramp_dg1}
bg1 g1h 0 v=v(vcm)+v(dg1)
vag1 g1h g1 0
vdg2 dg2 0 dc {dv2} ac 0 {ramp_dg2}
bg2 g2h 0 v=v(vcm)+v(dg2)
vag2 g2h g2 0
vdv1 dv1 0 dc {dv1} ac 0
bv1 v1h 0 v=v(vcm)+v(dv1)
vv1 v1h v1 0
vdv2 dv2 0 dc {dv2} ac 0 {ramp_dv2}
bv2 v2h 0 v=v(vcm)+v(dv2)
vv2 v2h v2 0
hn1 n1 0 vv1 1
hn2 n2 0 vv2 1
.control
set wr_singlescale
set wr_vecnames
{analyses}
.endc
"""

CONVERTER = "@m.xsqlaw.{device}.msky130_fd_pr__nfet_01v8_lvt[id]"

# the laws from one transient, a slow ramp a drive in turn while the others rest at the point
RAMP = 1e-3
MOVE = 20e-6
SWEEPS = {"du": (-0.25, 0.25), "dg2": (-0.25, 0.25), "dg1": (-0.25, 0.55), "dv2": (-0.25, 0.25)}


def ramp_windows():
    windows, start = {}, 0.0
    for name in SWEEPS:
        windows[name] = (start + MOVE, start + MOVE + RAMP)
        start += RAMP + 2 * MOVE
    return windows, start


def ramp_source(name, rest):
    low, high = SWEEPS[name]
    begin, end = ramp_windows()[0][name]
    points = [(0, rest), (begin - MOVE, rest), (begin, low), (end, high), (end + MOVE, rest)]
    return "pwl(" + " ".join(f"{time:.6e} {value:.6f}" for time, value in points) + ")"


PATHS_TRAN = f"""save v(in) v(vcm) v(vcp) i(vaioa) i(vaicm) v(g1) v(g2) v(v2) v(out) i(vaixa) i(vaixb) i(vaixc) i(vaoa) i(vaoc) i(vai1) i(vai2)
+ i(vaob) i(vaobq) {CONVERTER.format(device="xmu")} {CONVERTER.format(device="xm1")} {CONVERTER.format(device="xm2")}
op
let vcm0 = v(vcm)
let io0 = i(vaioa)
let icm0 = i(vaicm)
let vcp0 = v(vcp)
print vcm0 io0 icm0 vcp0
tran {{step}} {{stop}} 0 {{step}}
linearize
let u = v(in) - v(vcm)
let g1 = v(g1) - v(vcm)
let g2 = v(g2) - v(vcm)
let v2 = v(v2) - v(vcm)
let vout = v(out) - v(vcm)
let iu = i(vaixa)
let i1 = i(vaixc)
let i2 = i(vaixb)
let du = {CONVERTER.format(device="xmu")}
let d1 = {CONVERTER.format(device="xm1")}
let d2 = {CONVERTER.format(device="xm2")}
let fa = -i(vaoa)
let fc = -i(vaoc)
let ja = i(vai1)
let jb = i(vaob)
let jbq = i(vaobq)
let jc = i(vai2)
wrdata {{tag}}_laws.txt u g1 g2 v2 vout iu i1 i2 du d1 d2 fa fc ja jb jbq jc
"""

# one ac drive at a time; every current is read as a complex ratio to the unit drive
HOLDERS = ["i(vv1)", "i(vv2)", "i(vag1)", "i(vag2)"]
AC_DRIVES = {
    "u": ("vdu", ["i(vaixa)", "i(vaoa)", "i(vai1)"] + HOLDERS),
    "g2": ("vdg2", ["i(vaixb)", "i(vaob)", "i(vaobq)"] + HOLDERS),
    "g1": ("vdg1", ["i(vaixc)", "i(vaoc)", "i(vai2)"] + HOLDERS),
    "v1": ("vdv1", HOLDERS),
    "v2": ("vdv2", ["v(out)"] + HOLDERS),
}


def vector_name(probe):
    return probe.replace("(", "_").replace(")", "")


def paths_ac(tag):
    lines = ["op"]
    for drive, (source, probes) in AC_DRIVES.items():
        lines.append(f"alter @{source}[acmag]=1")
        lines.append("ac dec 20 1k 30meg")
        names = []
        for probe in probes:
            name = vector_name(probe)
            lines.append(f"let {name}_re = real({probe})\nlet {name}_im = imag({probe})")
            names += [f"{name}_re", f"{name}_im"]
        lines.append(f"wrdata {tag}_ac_{drive}.txt {' '.join(names)}")
        lines.append(f"alter @{source}[acmag]=0")
    return "\n".join(lines)


def paths_noise(tag):
    # current noise that the open loop pushes into each held node, and the buffer's own at out
    lines = []
    for index, (output, name) in enumerate((("v(n1)", "n1"), ("v(n2)", "n2"), ("v(out)", "out"))):
        lines.append(f"noise {output} vdu dec 10 1k 2meg")
        lines.append(f"setplot noise{2 * index + 1}")
        lines.append(f"let spectrum = onoise_spectrum\nwrdata {tag}_noise_{name}.txt spectrum")
    return "\n".join(lines)


LAW_KEYS = {"du": ["u", "iu", "du", "fa", "ja"], "dg2": ["g2", "i2", "d2", "jb", "jbq"],
            "dg1": ["g1", "i1", "d1", "fc", "jc"], "dv2": ["v2", "vout"]}


def run_paths(run, folder, tune, fine, vcode, dv1, dv2, tag, ac=False, noise=False):
    """Laws of every path with the nodes held at dv1, dv2 above vcm; ac and noise at that point."""
    rests = {"du": 0.0, "dg1": dv1, "dg2": dv2, "dv2": dv2}
    windows, stop = ramp_windows()
    step = RAMP / 200

    def deck(analyses, ramps=True):
        sources = {f"ramp_{name}": ramp_source(name, rest) if ramps else "" for name, rest in rests.items()}
        return PATHS_DECK.format(pins=code_pins(tune, fine, vcode), dv1=f"{dv1:.6f}", dv2=f"{dv2:.6f}",
                                 analyses=analyses, **sources)

    found = run(tag, deck(PATHS_TRAN.format(step=f"{step:.6e}", stop=f"{stop:.6e}", tag=tag)))
    result = {"tune": tune, "fine": fine, "vcode": vcode, "vcm": found["vcm0"][-1], "io": found["io0"][-1],
              "icm": found["icm0"][-1], "vcp": found["vcp0"][-1], "dv1": dv1, "dv2": dv2}
    data = table(folder, f"{tag}_laws.txt")
    for name, keys in LAW_KEYS.items():
        begin, end = windows[name]
        inside = (data["time"] >= begin + step / 2) & (data["time"] <= end - step / 2)
        result[name] = {key: data[key][inside].tolist() for key in keys}
    if ac:
        run(f"{tag}_ac", deck(paths_ac(tag), ramps=False))
        result["ac"] = {}
        for drive, (_, probes) in AC_DRIVES.items():
            data = table(folder, f"{tag}_ac_{drive}.txt")
            result["ac"]["frequency"] = data["frequency"].tolist()
            for probe in probes:
                name = vector_name(probe)
                result["ac"][f"{drive}:{name}"] = [data[f"{name}_re"].tolist(), data[f"{name}_im"].tolist()]
    if noise:
        run(f"{tag}_noise", deck(paths_noise(tag), ramps=False))
        result["noise"] = {}
        for name in ("n1", "n2", "out"):
            data = table(folder, f"{tag}_noise_{name}.txt")
            result["noise"]["frequency"] = data["frequency"].tolist()
            result["noise"][name] = data["spectrum"].tolist()
    return result


# servo: released after power-up with the nodes held, in a step against v2; one copy and two runs,
# so a mismatch sample draws the same devices for both steps
SERVO_DECK = """vvdd vdd 0 pwl(0 0 10u {{vdd}})
xbias vdd 0 iref vbp itrim bias
iref iref 0 1u
rtrim itrim 0 100k
vtm tm 0 0
vv1 v1 0 {v1}
vv2 v2 0 {v2}
iz vdd iz {iz}
vin ins 0 {level}
rin ins in 1k
xservo vdd 0 in v2 v1 iz vbp tm servo
.control
save {source} {sink}
tran 50n {stop} 0 100n
let correction = {source} - {sink}
meas tran early find correction at={t1}
meas tran late find correction at={t2}
print early late
.endc
"""

SERVO_SOURCE = "@m.xservo.xcasc_source.msky130_fd_pr__pfet_01v8_lvt[id]"
SERVO_SINK = "@m.xservo.xcasc_sink.msky130_fd_pr__nfet_01v8_lvt[id]"
SERVO_STEP = 1e-3
SERVO_WINDOW = (55e-6, 75e-6)


def run_servo(run, v1, v2, iz, tag="model_servo"):
    slopes = {}
    for side, sign in (("rising", 1), ("falling", -1)):
        body = SERVO_DECK.format(v1=f"{v1:.6f}", v2=f"{v2:.6f}", iz=f"{iz:.6e}", level=f"{v2 + sign * SERVO_STEP:.6f}",
                                 source=SERVO_SOURCE, sink=SERVO_SINK, stop=f"{SERVO_WINDOW[1] + 1e-6:.3e}",
                                 t1=f"{SERVO_WINDOW[0]:.3e}", t2=f"{SERVO_WINDOW[1]:.3e}")
        found = run(f"{tag}_{side}", body)
        slopes[side] = (found["late"][-1] - found["early"][-1]) / (SERVO_WINDOW[1] - SERVO_WINDOW[0])
    return {**slopes, "step": SERVO_STEP}


# replica: vcm against icm, the converter diode on its own
REPLICA_DECK = """vvdd vdd 0 {{vdd}}
vvcp vcp 0 {vcp}
vin in 0 {vcm}
vg1 g1 0 {vcm}
vg2 g2 0 {vcm}
vixa ixa 0 0.5
vixb ixb 0 0.5
vixc ixc 0 0.5
iicm 0 vcmx pwl(0 {low} {ramp} {high})
vaicm vcmx vcm 0
xsqlaw vdd 0 vcp in g1 g2 vcm ixa ixb ixc 0 sqlaw
.control
set wr_singlescale
set wr_vecnames
save v(vcm) i(vaicm)
tran {step} {ramp} 0 {step}
linearize
let icm = i(vaicm)
let vcm = v(vcm)
wrdata model_replica.txt icm vcm
.endc
"""


def run_replica(run, folder, vcp, vcm, low=0.02e-6, high=2.2e-6):
    step = RAMP / 400
    run("model_replica", REPLICA_DECK.format(vcp=f"{vcp:.6f}", vcm=f"{vcm:.6f}", low=f"{low:.6e}", high=f"{high:.6e}",
                                             ramp=f"{RAMP:.6e}", step=f"{step:.6e}"))
    data = table(folder, "model_replica.txt")
    return {"icm": data["icm"].tolist(), "vcm": data["vcm"].tolist()}
