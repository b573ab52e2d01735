import math
from dataclasses import dataclass

import numpy as np

from .laws import CellLaw, Curve, Response, square_law

FINE_BITS = (1, 2, 4, 8)
CUTOFF_REFERENCE = 10e3
PEAKING_REFERENCE = 1e3
TEST_I1 = 1e-6
TEST_I2 = 10e-6
NOISE_BAND = (1e3, 2e6)


def dac_current(dacs, key, tune, fine):
    """io, icm or iz at any code: linear in the tuning code between the runs, scaled by Iu(fine)."""
    if not 0 <= fine <= 15 or not 0 <= tune <= 63:
        raise ValueError(f"code {tune} or fine code {fine} is out of range")
    settings = [tuple(item) for item in dacs["settings"]]
    values = dict(zip(settings, dacs[key]))
    io = dict(zip(settings, dacs["io"]))
    base = io[(12, 0)] / 14
    iu = base + sum(io[(12, bit)] / 14 - base for bit in FINE_BITS if fine & bit)
    tunes = sorted(code for code, trim in settings if trim == 8)
    mid = float(np.interp(tune, tunes, [values[(code, 8)] for code in tunes]))
    return mid * iu / (io[(12, 8)] / 14)


def closed_loop(a, b, bq, c, y1, y2, servo, feed, buffer, injected=None):
    """Solve the two node equations for out, per unit input or per unit current injected at node 1 or 2.

        Y1 V1 = (A + S + F1u) U - (B + S - F12) V2
        Y2 V2 = (C + F21) V1 - Bq V2 + F2u U
    """
    m11, m12 = y1, b + servo - feed["12"]
    m21, m22 = -(c + feed["21"]), y2 + bq
    if injected is None:
        r1, r2 = a + servo + feed["1u"], feed["2u"]
    elif injected == 1:
        r1, r2 = 1.0, 0.0
    elif injected == 2:
        r1, r2 = 0.0, 1.0
    else:
        raise ValueError(f"no node {injected}")
    return buffer * (m11 * r2 - m21 * r1) / (m11 * m22 - m12 * m21)


def find_cutoff(response, reference=CUTOFF_REFERENCE, top=25e6):
    """First frequency above the reference where the gain falls 3 dB below the gain at the reference."""
    level = abs(response(reference)) / math.sqrt(2)
    frequency = np.logspace(math.log10(reference), math.log10(top), 2000)
    gain = np.abs(response(frequency))
    if not np.all(np.isfinite(gain)):
        raise ValueError("the response is not finite")
    below = np.nonzero(gain < level)[0]
    if len(below) == 0:
        raise ValueError(f"the response does not fall 3 dB below {top / 1e6:g} MHz")
    low, high = frequency[below[0] - 1], frequency[below[0]]
    for _ in range(40):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(response(middle)) > level else (low, middle)
    return math.sqrt(low * high)


@dataclass
class Point:
    """The filter at one setting: its dc levels and the small-signal terms of the state equations."""
    tune: int
    fine: int
    vcode: int
    io: float
    icm: float
    vc: float
    u: float
    v1: float
    v2: float
    out: float
    iu: float
    i1: float
    i2: float
    servo_current: float
    g_a: float
    g_b: float
    g_bq: float
    g_c: float
    scale_cell: float
    scale_converter: float
    servo_gain: float
    servo_offset: float


class Model:
    """The filter's state equations with every law and response taken from block runs at one corner.

        C1 dV1/dt = J_A(U) + J_B(V2) + I_servo          J_A = integ(cell_A(sqlaw_U(U)))
        C2 dV2/dt = J_C(V1) + J_Bq(V2)                  J_B, J_Bq = -cell_B(sqlaw_2(V2)), 1 and 3/2
        dI_servo/dt = K (U - V2 - Vos)                  J_C = integ(cell_C(sqlaw_1(V1)))
    """

    def __init__(self, params):
        self.params = params
        self._dacs(params["dacs"])
        self.cells = CellLaw(params["cells"])
        self.paths = [self._paths(data) for data in params["paths"]]
        self._replica(params["replica"])

    # dacs
    def _dacs(self, dacs):
        self.dacs = dacs
        self.vc_taps = list(dacs["vc"])
        if len(self.vc_taps) != 32:
            raise ValueError("the vc string needs 32 taps")

    def io(self, tune, fine):
        return dac_current(self.dacs, "io", tune, fine)

    def icm(self, tune, fine):
        return dac_current(self.dacs, "icm", tune, fine)

    def vc(self, vcode):
        if not 0 <= vcode <= 31:
            raise ValueError(f"vc code {vcode} is outside 0 to 31")
        return self.vc_taps[vcode]

    # cells
    def cell(self, key, ix, io, vc):
        return self.cells(key, ix, io, vc)

    def cell_slope(self, key, ix, io, vc):
        return self.cells.slope(key, ix, io, vc)

    def cell_error(self, vcode, i2=TEST_I2, io=TEST_I1):
        """Signed error of cell A in test mode: its output less sqrt(I1 I2)."""
        return float(self.cell("fa", i2, io, self.vc(vcode)) - math.sqrt(io * i2))

    def triangle_error(self, vcode, io=TEST_I1):
        ix = np.linspace(0, TEST_I2, 401)
        return float(np.max(np.abs(self.cell("fa", ix, io, self.vc(vcode)) - np.sqrt(io * ix))))

    # paths, converters, integ mirrors, nodes and buffer from one open-loop run
    def _paths(self, data):
        vcm = data["vcm"]
        path = {"tune": data["tune"], "fine": data["fine"], "vcode": data["vcode"], "vcm": vcm,
                "io": data["io"], "icm": data["icm"]}
        a, b, c, buffer = data["du"], data["dg2"], data["dg1"], data["dv2"]
        path["sq_u"] = Curve(np.add(a["u"], vcm), a["iu"])
        path["device_u"] = Curve(np.add(a["u"], vcm), a["du"])
        path["sq_2"] = Curve(np.add(b["g2"], vcm), b["i2"])
        path["sq_1"] = Curve(np.add(c["g1"], vcm), c["i1"])
        path["integ_a"] = Curve(a["fa"], a["ja"])
        path["integ_c"] = Curve(c["fc"], c["jc"])
        path["buffer"] = Curve(np.add(buffer["v2"], vcm), np.add(buffer["vout"], vcm))
        path["composite"] = {"a": Curve(np.add(a["u"], vcm), a["ja"]), "b": Curve(np.add(b["g2"], vcm), b["jb"]),
                             "bq": Curve(np.add(b["g2"], vcm), b["jbq"]), "c": Curve(np.add(c["g1"], vcm), c["jc"])}
        path["beta"], path["vt"] = square_law(np.add(a["u"], vcm), a["du"], 0.2e-6, 2e-6)

        path["noise"] = data.get("noise")
        servo = data["servo"]
        path["servo_gain"] = (servo["rising"] - servo["falling"]) / (2 * servo["step"])
        if not path["servo_gain"] > 0:
            raise ValueError(f"the offset loop's gain {path['servo_gain']:.3g} A/V/s does not correct")
        # offset loop: K from the slopes of its correction for a step either side, Vos where they cancel
        path["servo_offset"] = -(servo["rising"] + servo["falling"]) / (2 * path["servo_gain"])
        if "ac" not in data:
            return path

        ac = data["ac"]
        frequency = np.asarray(ac["frequency"])

        def complex_of(key):
            real, imag = ac[key]
            return np.asarray(real) + 1j * np.asarray(imag)

        ixa, oa, i1 = complex_of("u:i_vaixa"), complex_of("u:i_vaoa"), complex_of("u:i_vai1")
        ixb, ob, obq = complex_of("g2:i_vaixb"), complex_of("g2:i_vaob"), complex_of("g2:i_vaobq")
        ixc, oc, i2 = complex_of("g1:i_vaixc"), complex_of("g1:i_vaoc"), complex_of("g1:i_vai2")
        # each block's own response, the ratio of the currents at its two ends
        path["response"] = {
            "sqlaw_u": Response(frequency, ixa), "cell_a": Response(frequency, oa / ixa), "integ_a": Response(frequency, i1 / oa),
            "sqlaw_2": Response(frequency, ixb), "cell_b": Response(frequency, ob / ixb), "cell_bq": Response(frequency, obq / ixb),
            "sqlaw_1": Response(frequency, ixc), "cell_c": Response(frequency, oc / ixc), "integ_c": Response(frequency, i2 / oc),
            "buffer": Response(frequency, complex_of("v2:v_out")),
        }
        # node admittances and the couplings that no path carries (gate overlap, the servo pair), from
        # what the holders of v1 and v2 and of the converter gates must supply
        path["frequency"] = frequency

        def node(index, drive):
            return complex_of(f"{drive}:i_vv{index}") + complex_of(f"{drive}:i_vag{index}")

        path["node_1"] = node(1, "v1") + node(1, "g1")
        path["node_2"] = node(2, "v2") + node(2, "g2") + obq
        path["feed_1u"] = -node(1, "u") - i1
        path["feed_12"] = -node(1, "v2") - node(1, "g2") - ob
        path["feed_2u"] = -node(2, "u")
        path["feed_21"] = -node(2, "v1") - node(2, "g1") - i2
        path["buffer_gain"] = complex_of("v2:v_out")[0].real
        return path

    def _replica(self, replica):
        self.replica = Curve(replica["icm"], replica["vcm"])

    def path_for(self, tune, ac=False):
        usable = [path for path in self.paths if "response" in path or not ac]
        if not usable:
            raise ValueError("no open-loop run with ac responses")
        return min(usable, key=lambda path: (abs(path["tune"] - tune), path["fine"] != 8))

    def capacitance(self, path):
        frequency = path["frequency"]
        low = frequency < 20e3
        return [float(np.mean(node[low].imag / (2 * np.pi * frequency[low]))) for node in (path["node_1"], path["node_2"])]

    # dc levels and small-signal terms
    def point(self, tune, fine, vcode):
        path = self.path_for(tune)
        io, icm, vc = self.io(tune, fine), self.icm(tune, fine), self.vc(vcode)
        u = float(self.replica(icm))
        v2 = u - path["servo_offset"]
        iu, i2 = float(path["sq_u"](u)), float(path["sq_2"](v2))

        def j_c(v1):
            return float(path["integ_c"](self.cell("fc", float(path["sq_1"](v1)), io, vc)))

        j_bq = -float(self.cell("fbq", i2, io, vc))
        low, high = path["vcm"] - 0.25, path["vcm"] + 0.55
        if not j_c(low) + j_bq < 0 < j_c(high) + j_bq:
            raise ValueError(f"integrator 2 has no dc balance at code {tune} inside the converter's sweep")
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if j_c(middle) + j_bq < 0 else (low, middle)
        v1 = (low + high) / 2
        i1 = float(path["sq_1"](v1))
        j_a = float(path["integ_a"](self.cell("fa", iu, io, vc)))
        j_b = -float(self.cell("fb", i2, io, vc))

        g_a = float(path["integ_a"].slope(self.cell("fa", iu, io, vc))) * self.cell_slope("fa", iu, io, vc) \
            * float(path["sq_u"].slope(u))
        g_b = self.cell_slope("fb", i2, io, vc) * float(path["sq_2"].slope(v2))
        g_bq = self.cell_slope("fbq", i2, io, vc) * float(path["sq_2"].slope(v2))
        g_c = float(path["integ_c"].slope(self.cell("fc", i1, io, vc))) * self.cell_slope("fc", i1, io, vc) \
            * float(path["sq_1"].slope(v1))
        return Point(tune, fine, vcode, io, icm, vc, u, v1, v2, float(path["buffer"](v2)), iu, i1, i2, -(j_a + j_b),
                     g_a, g_b, g_bq, g_c, scale_cell=math.sqrt(io / path["io"]),
                     scale_converter=math.sqrt(icm / path["icm"]), servo_gain=path["servo_gain"] * io / path["io"],
                     servo_offset=path["servo_offset"])

    # frequency domain
    def terms(self, point, frequency):
        path = self.path_for(point.tune, ac=True)
        response = path["response"]
        frequency = np.asarray(frequency, dtype=float)
        cell, converter = point.scale_cell, point.scale_converter
        a = point.g_a * response["sqlaw_u"](frequency, converter) * response["cell_a"](frequency, cell) \
            * response["integ_a"](frequency, cell)
        b = point.g_b * response["sqlaw_2"](frequency, converter) * response["cell_b"](frequency, cell)
        bq = point.g_bq * response["sqlaw_2"](frequency, converter) * response["cell_bq"](frequency, cell)
        c = point.g_c * response["sqlaw_1"](frequency, converter) * response["cell_c"](frequency, cell) \
            * response["integ_c"](frequency, cell)
        where = np.log(frequency)
        grid = np.log(path["frequency"])

        def read(key):
            return np.interp(where, grid, path[key].real) + 1j * np.interp(where, grid, path[key].imag)

        feed = {key: read(f"feed_{key}") for key in ("1u", "12", "2u", "21")}
        servo = point.servo_gain / (2j * np.pi * frequency)
        return a, b, bq, c, read("node_1"), read("node_2"), servo, feed, response["buffer"](frequency) * path["buffer_gain"]

    def response(self, point, frequency, injected=None):
        """out / in, or out per unit current pushed into v1 or v2 when injected is 1 or 2."""
        return closed_loop(*self.terms(point, frequency), injected=injected)

    def cutoff(self, point):
        return find_cutoff(lambda frequency: self.response(point, frequency))

    def peaking_db(self, point):
        frequency = np.logspace(3, math.log10(25e6), 2000)
        gain = np.abs(self.response(point, frequency))
        return 20 * math.log10(gain.max() / abs(self.response(point, PEAKING_REFERENCE)))

    def natural(self, point):
        """f0 and Q of the static state equations, from the dc terms and node capacitances alone."""
        c1, c2 = self.capacitance(self.path_for(point.tune, ac=True))
        f0 = math.sqrt(point.g_b * point.g_c / (c1 * c2)) / (2 * math.pi)
        return f0, math.sqrt(point.g_b * point.g_c * c2 / c1) / point.g_bq

    def poles(self, point, frequency=1e6):
        """Frequency of the single pole that gives each block's lag at frequency."""
        return {name: response.pole(frequency) for name, response in self.path_for(point.tune, ac=True)["response"].items()}

    # noise, an estimate: the open loop's current noise into each node, closed by the equations
    def noise_uvrms(self, point):
        noise = self.path_for(point.tune, ac=True)["noise"]
        if not noise:
            raise ValueError("the open-loop run carries no noise")
        frequency = np.asarray(noise["frequency"])
        inside = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
        frequency = frequency[inside]
        density = (np.abs(self.response(point, frequency, 1)) * np.asarray(noise["n1"])[inside]) ** 2 \
            + (np.abs(self.response(point, frequency, 2)) * np.asarray(noise["n2"])[inside]) ** 2 \
            + np.asarray(noise["out"])[inside] ** 2
        return math.sqrt(float(np.trapezoid(density, frequency))) * 1e6

    # time domain, for distortion
    def thd_dbc(self, point, amplitudes, frequency=100e3, periods=(4, 2), steps=2000, harmonics=5):
        """THD of out for sine inputs of the given peak-to-peak amplitudes, the state equations integrated."""
        path = self.path_for(point.tune, ac=True)
        io, vc = point.io, point.vc
        c1, c2 = self.capacitance(path)
        span = np.linspace(-0.3, 0.6, 1801)
        j_a = Curve(point.u + span, path["integ_a"](self.cell("fa", path["sq_u"](point.u + span), io, vc)))
        j_b = Curve(point.v2 + span, -self.cell("fb", path["sq_2"](point.v2 + span), io, vc))
        j_bq = Curve(point.v2 + span, -self.cell("fbq", path["sq_2"](point.v2 + span), io, vc))
        j_c = Curve(point.v1 + span, path["integ_c"](self.cell("fc", path["sq_1"](point.v1 + span), io, vc)))
        # each path's lag at the input frequency, as one pole before its law
        lags = {}
        for name, blocks in (("a", ("sqlaw_u", "cell_a", "integ_a")), ("b", ("sqlaw_2", "cell_b")),
                             ("bq", ("sqlaw_2", "cell_bq")), ("c", ("sqlaw_1", "cell_c", "integ_c"))):
            phase = -sum(float(np.angle(path["response"][block](frequency))) for block in blocks)
            lags[name] = max(math.tan(phase), 0.0) / (2 * math.pi * frequency)

        amplitude = np.asarray(amplitudes, dtype=float) / 2
        step = 1 / (frequency * steps)
        settle, measure = periods
        state = np.array([[point.v1, point.v2, point.u, point.v2, point.v2, point.v1, point.servo_current]] * len(amplitude)).T

        def derivative(time, x):
            v1, v2, ua, vb, vbq, vc1, servo = x
            u = point.u + amplitude * math.sin(2 * math.pi * frequency * time)
            lagged = []
            for value, target, name in ((ua, u, "a"), (vb, v2, "b"), (vbq, v2, "bq"), (vc1, v1, "c")):
                lagged.append((target - value) / lags[name] if lags[name] > step else 0 * value)
            ua_now = ua if lags["a"] > step else u
            vb_now = vb if lags["b"] > step else v2
            vbq_now = vbq if lags["bq"] > step else v2
            vc_now = vc1 if lags["c"] > step else v1
            return np.array([(j_a(ua_now) + j_b(vb_now) + servo) / c1, (j_c(vc_now) + j_bq(vbq_now)) / c2,
                             *lagged, point.servo_gain * (u - v2 - point.servo_offset)])

        time = 0.0
        outputs = []
        total = (settle + measure) * steps
        for index in range(total):
            k1 = derivative(time, state)
            k2 = derivative(time + step / 2, state + step / 2 * k1)
            k3 = derivative(time + step / 2, state + step / 2 * k2)
            k4 = derivative(time + step, state + step * k3)
            state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            time += step
            if index >= settle * steps:
                outputs.append(path["buffer"](state[1]))
        if not np.all(np.isfinite(outputs)):
            raise ValueError("the time-domain run of the state equations diverged")
        out = np.array(outputs)
        phase = 2 * np.pi * frequency * step * (settle * steps + 1 + np.arange(len(out)))
        powers = []
        for harmonic in range(1, harmonics + 1):
            sine = np.mean(out * np.sin(harmonic * phase)[:, None], axis=0)
            cosine = np.mean(out * np.cos(harmonic * phase)[:, None], axis=0)
            powers.append(sine ** 2 + cosine ** 2)
        return 10 * np.log10(np.sum(powers[1:], axis=0) / powers[0])

    # production trim on the model
    def measure(self, kind, vcode, fine):
        if kind == "cell_error":
            return self.cell_error(vcode)
        return self.cutoff(self.point(12, fine, vcode))
