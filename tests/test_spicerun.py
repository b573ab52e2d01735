import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spicerun

CASES = Path(__file__).resolve().parent / "cases"


def test_values_from_print_and_measure_lines():
    text = (CASES / "spicerun_log.txt").read_text()
    found = spicerun.values(text)
    assert found["level"] == [0.4814391]
    assert found["f3db"] == [1.0372e6]
    assert found["iout"] == [-2.5e-6]
    assert found["worst"] == [1.4e-7, 9.0e-8]


def test_last_value_wins_and_missing_name_fails():
    found = spicerun.values("gain = 0.5\ngain = 0.25\n")
    assert spicerun.one(found, "gain", "deck") == 0.25
    with pytest.raises(spicerun.SimulationError):
        spicerun.one(found, "level", "deck")


@pytest.mark.parametrize("line", ["level = nan", "level = ", "level = 1.0.0x", "level == 3"])
def test_garbled_value_is_not_read(line):
    with pytest.raises(spicerun.SimulationError):
        spicerun.one(spicerun.values(line), "level", "deck")


def test_failures_are_found():
    text = (CASES / "spicerun_log.txt").read_text()
    assert spicerun.failures(text) == []
    broken = text + "\nError: no such vector xdut.vc\ndoAnalyses: TRAN:  Timestep too small\n"
    assert len(spicerun.failures(broken)) == 2


def test_failed_operating_point_is_found():
    # a solver that recovers on a later method is no failure; one that runs out of methods is
    recovered = "Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n"
    assert spicerun.failures(recovered) == []
    exhausted = "Warning: True gmin stepping failed\nNote: Starting source stepping\nWarning: source stepping failed\n"
    assert spicerun.failures(exhausted) == ["Warning: source stepping failed"]


def test_run_needs_the_sign_off_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(KeyError):
        spicerun.run("missing", "")


def triangle_file(path, zero, io=1e-6, falling_zero=None):
    """A triangle whose cell reads zero below I2 = zero and sqrt(I1 (I2 - zero)) above it.

    falling_zero, where given, is the zero on the way back down."""
    lines = [" time i2 cell_error"]
    for step in range(201):
        i2 = 10e-6 * (step if step <= 100 else 200 - step) / 100
        here = zero if step <= 100 or falling_zero is None else falling_zero
        output = (io * (i2 - here)) ** 0.5 if i2 > here else 0.0
        lines.append(f" {step * 1e-5:.6e} {i2:.6e} {output - (io * i2) ** 0.5:.6e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_law_zero_known_answer(tmp_path):
    # the output reaches 10 nA at I2 = zero + 0.1 nA, and the sweep steps by 0.1 uA
    assert spicerun.law_zero(triangle_file(tmp_path / "a.txt", 0.25e-6)) == pytest.approx(0.3e-6)
    assert spicerun.law_zero(triangle_file(tmp_path / "b.txt", 0.55e-6)) == pytest.approx(0.6e-6)


def test_law_zero_reads_the_rising_slope_only(tmp_path):
    path = triangle_file(tmp_path / "a.txt", 0.25e-6)
    lines = path.read_text().splitlines()
    # a falling slope that reads high near I2 = 0 must not move the figure
    lines[-1] = " 2.0e-03 1.0e-09 5.0e-07"
    path.write_text("\n".join(lines) + "\n")
    assert spicerun.law_zero(path) == pytest.approx(0.3e-6)


def test_law_zero_on_each_slope_in_both_orders(tmp_path):
    early = triangle_file(tmp_path / "early.txt", 0.25e-6, falling_zero=0.55e-6)
    assert spicerun.law_zero(early) == pytest.approx(0.3e-6)
    assert spicerun.law_zero(early, slope="falling") == pytest.approx(0.6e-6)
    late = triangle_file(tmp_path / "late.txt", 0.55e-6, falling_zero=0.25e-6)
    assert spicerun.law_zero(late) == pytest.approx(0.6e-6)
    assert spicerun.law_zero(late, slope="falling") == pytest.approx(0.3e-6)


def test_law_zero_rejects_an_unknown_slope(tmp_path):
    with pytest.raises(ValueError):
        spicerun.law_zero(triangle_file(tmp_path / "a.txt", 0.25e-6), slope="both")


def test_slope_gap_known_answer_in_both_orders(tmp_path):
    # the helper's triangle steps by 0.1 uA, so the window reaches its first step above zero
    window = 0.1e-6
    assert spicerun.slope_gap(triangle_file(tmp_path / "a.txt", 0.25e-6, falling_zero=0.55e-6), below=window) == 0.0
    # a zero that moves by 20 nA: at I2 = 0.1 uA the outputs are sqrt(1 uA x 0.1 uA) and sqrt(1 uA x 0.08 uA)
    early = triangle_file(tmp_path / "early.txt", 0.0, falling_zero=0.02e-6)
    late = triangle_file(tmp_path / "late.txt", 0.02e-6, falling_zero=0.0)
    gap = (1e-6 * 0.1e-6) ** 0.5 - (1e-6 * 0.08e-6) ** 0.5
    assert spicerun.slope_gap(early, below=window) == pytest.approx(gap, rel=1e-6)
    assert spicerun.slope_gap(late, below=window) == pytest.approx(gap, rel=1e-6)


def test_slope_gap_fails_without_low_points(tmp_path):
    (tmp_path / "empty.txt").write_text(" time i2 cell_error\n")
    with pytest.raises(spicerun.SimulationError):
        spicerun.slope_gap(tmp_path / "empty.txt")
    with pytest.raises(spicerun.SimulationError):
        spicerun.slope_gap(triangle_file(tmp_path / "a.txt", 0.0), below=1e-12)


def test_law_zero_fails_on_empty_garbled_or_dead_output(tmp_path):
    (tmp_path / "empty.txt").write_text(" time i2 cell_error\n")
    with pytest.raises(spicerun.SimulationError):
        spicerun.law_zero(tmp_path / "empty.txt")
    (tmp_path / "garbled.txt").write_text(" time i2 cell_error\n 0 x 1\n")
    with pytest.raises(ValueError):
        spicerun.law_zero(tmp_path / "garbled.txt")
    with pytest.raises(spicerun.SimulationError):
        spicerun.law_zero(triangle_file(tmp_path / "dead.txt", 20e-6))
    with pytest.raises(spicerun.SimulationError):
        spicerun.law_zero(triangle_file(tmp_path / "dead.txt", 20e-6), slope="falling")
    with pytest.raises(FileNotFoundError):
        spicerun.law_zero(tmp_path / "missing.txt")
