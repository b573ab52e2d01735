import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402
from model.filter import closed_loop, find_cutoff  # noqa: E402
from model.laws import CellLaw, Curve, Response, square_law  # noqa: E402

F0 = 1e6
C = 1e-12
G = 2 * math.pi * F0 * C
NO_FEED = {"1u": 0, "12": 0, "2u": 0, "21": 0}


def biquad(pole_ratio=None, q=1 / math.sqrt(2)):
    """Terms of the state equations for f0 = 1 MHz, with one pole on the path from v1 to v2."""
    def terms(frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        lag = 1.0 if pole_ratio is None else 1 / (1 + s / (pole_ratio * 2 * math.pi * F0))
        return G, G, G / q, G * lag, s * C, s * C, 0 * s, NO_FEED, 1.0
    return terms


def hand_cutoff(pole_ratio):
    # D(jw) = (-w^2 + j sqrt2 w)(1 + jw/wp) + 1 with w in units of w0; |D|^2 = 2 solved as a polynomial
    wp = pole_ratio
    real = np.poly1d([-1 - math.sqrt(2) / wp, 0, 1])
    imag = np.poly1d([-1 / wp, 0, math.sqrt(2), 0])
    roots = (real * real + imag * imag - 2).roots
    found = sorted(root.real for root in roots if abs(root.imag) < 1e-9 and root.real > 0)
    return found[0] * F0


def test_butterworth_cutoff_is_f0():
    terms = biquad()
    assert find_cutoff(lambda f: closed_loop(*terms(f))) == pytest.approx(F0, rel=1e-4)


def test_added_pole_moves_cutoff_as_solved_by_hand():
    for ratio in (10.0, 4.0):
        terms = biquad(ratio)
        expected = hand_cutoff(ratio)
        # the pole adds lag in the loop, so the peaking and the cutoff rise above f0
        assert expected > F0 * 1.02
        assert find_cutoff(lambda f: closed_loop(*terms(f))) == pytest.approx(expected, rel=1e-4)


def test_damping_sets_cutoff_both_ways():
    # Q = 0.5 is two real poles at f0, |H| = 1 / (1 + x^2), and the gain is read against 10 kHz
    terms = biquad(q=0.5)
    reference = 1 + (10e3 / F0) ** 2
    expected = math.sqrt(math.sqrt(2) * reference - 1) * F0
    assert expected == pytest.approx(0.6436 * F0, rel=1e-3)
    assert find_cutoff(lambda f: closed_loop(*terms(f))) == pytest.approx(expected, rel=1e-5)


def test_injected_current_reaches_output_with_its_own_transfer():
    terms = biquad()
    # at dc a current into v2 is taken by the damping path alone only through v1's integrator:
    # V2 = 0 there, while a current into v1 gives V2 = I / G
    low = closed_loop(*terms(1.0), injected=1)
    assert abs(low) == pytest.approx(1 / G, rel=1e-3)
    with pytest.raises(ValueError):
        closed_loop(*terms(1.0), injected=3)


def test_cutoff_fails_without_a_fall():
    with pytest.raises(ValueError):
        find_cutoff(lambda f: np.ones_like(np.asarray(f, dtype=float)))
    with pytest.raises(ValueError):
        find_cutoff(lambda f: np.full_like(np.asarray(f, dtype=float), np.nan))


def cell_grid(error):
    ix = np.linspace(0, 12e-6, 401)
    io_list = [0.5e-6, 1e-6, 2e-6]
    vc_list = [0.6, 0.8]
    law = [[np.sqrt(io * ix) + error(ix, vc) for vc in vc_list] for io in io_list]
    return {"io": io_list, "vc": vc_list, "ix": [ix.tolist()] * 3, "fa": law, "fb": law, "fbq": law, "fc": law}


def test_cell_law_with_known_error():
    # error +50 nA at vc 0.6 and -30 nA at vc 0.8, both rising with ix
    law = CellLaw(cell_grid(lambda ix, vc: (0.05e-6 if vc < 0.7 else -0.03e-6) * ix / 10e-6))
    assert law("fa", 10e-6, 1e-6, 0.6) - math.sqrt(1e-11) == pytest.approx(0.05e-6, abs=1e-10)
    assert law("fa", 10e-6, 1e-6, 0.8) - math.sqrt(1e-11) == pytest.approx(-0.03e-6, abs=1e-10)
    # halfway in vc, the error is halfway
    assert law("fa", 10e-6, 1e-6, 0.7) - math.sqrt(1e-11) == pytest.approx(0.01e-6, abs=1e-10)
    # small-signal gain of sqrt(io ix) is sqrt(io / ix) / 2
    assert law.slope("fa", 4e-6, 1e-6, 0.8) == pytest.approx(0.25 - 0.003, rel=2e-3)


def test_cell_law_between_currents_follows_sqrt():
    law = CellLaw(cell_grid(lambda ix, vc: 0 * ix))
    assert law("fb", 2e-6, 1.4e-6, 0.6) == pytest.approx(math.sqrt(2e-6 * 1.4e-6), rel=1e-3)


def test_cell_law_refuses_a_garbled_grid():
    grid = cell_grid(lambda ix, vc: 0 * ix)
    grid["fc"] = [row[:1] for row in grid["fc"]]
    with pytest.raises(ValueError):
        CellLaw(grid)
    grid = cell_grid(lambda ix, vc: 0 * ix)
    grid["fa"][1][0][7] = float("nan")
    with pytest.raises(ValueError):
        CellLaw(grid)


def test_square_law_fit():
    voltage = np.linspace(0.3, 0.8, 101)
    current = 22e-6 * np.clip(voltage - 0.42, 0, None) ** 2
    beta, vt = square_law(voltage, current, 0.2e-6, 2e-6)
    assert beta == pytest.approx(22e-6, rel=1e-6)
    assert vt == pytest.approx(0.42, abs=1e-6)


def test_curve_inverse_and_slope():
    law = Curve(np.linspace(0, 1, 11), 3 * np.linspace(0, 1, 11) + 1)
    assert law.inverse(2.5) == pytest.approx(0.5)
    assert law.slope(0.5) == pytest.approx(3)
    assert law(1.5) == pytest.approx(5.5)
    with pytest.raises(ValueError):
        law.inverse(9)
    with pytest.raises(ValueError):
        Curve([0, 1, 2, 3, float("nan")], [0, 1, 2, 3, 4])


def test_response_pole():
    frequency = np.logspace(3, 8, 101)
    value = 1 / (1 + 1j * frequency / 5e6)
    assert Response(frequency, value).pole(1e6) == pytest.approx(5e6, rel=2e-3)


def test_missing_and_garbled_block_results(tmp_path):
    with pytest.raises(RuntimeError, match="was not written"):
        blocks.table(tmp_path, "absent.txt")
    (tmp_path / "short.txt").write_text(" ix fa fb\n 1.0 2.0 3.0\n 2.0 4.0\n")
    with pytest.raises((RuntimeError, ValueError)):
        blocks.table(tmp_path, "short.txt")
    (tmp_path / "nan.txt").write_text(" ix fa\n 1.0 nan\n 2.0 4.0\n")
    with pytest.raises(RuntimeError, match="garbled"):
        blocks.table(tmp_path, "nan.txt")
    (tmp_path / "good.txt").write_text(" ix fa\n 1.0 2.0\n 2.0 4.0\n")
    assert list(blocks.table(tmp_path, "good.txt")["fa"]) == [2.0, 4.0]


def test_open_loop_deck_holds_every_block_and_wire_load_of_the_top():
    top = [line.split() for line in (ROOT / "cells" / "tomsqrtlowpass.spice").read_text().splitlines()
           if line[:1] and line[:1] in "xc"]
    deck = [line.split() for line in blocks.PATHS_DECK.splitlines() if line[:1] and line[:1] in "xc"]
    assert sorted(words[-1] for words in top if words[0].startswith("x")) == \
        sorted(words[-1] for words in deck if words[0].startswith("x"))
    assert sorted((words[0], words[-1]) for words in top if words[0].startswith("cw_")) == \
        sorted((words[0], words[-1]) for words in deck if words[0].startswith("cw_"))
