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
