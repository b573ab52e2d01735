import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# plain pytest puts only tests/ on sys.path, so add the work tree for the trim package
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import trim  # noqa: E402
from trim import TrimError, run_trim  # noqa: E402

# spec values, written out here so that an error in the package constants is not copied
VC_COUNT = 32
FINE_COUNT = 16
VC_MID = 16
FINE_MID = 8
TARGET = 1.0e6
MAX_CELL_ERRORS = 7
MAX_CUTOFFS = 6


def load(name):
    with open(CASES / name) as handle:
        return json.load(handle)


PLANTS = load("trim_plants.json")["plants"]
TIES = load("trim_ties.json")["ties"]
GARBLED = load("trim_garbled.json")
KNOWN = load("trim_known.json")


class Plant:
    def __init__(self, spec):
        self.cell = spec["cell_error"]
        self.cut = spec["cutoff"]
        self.calls = []

    def cell_error(self, vc, fine):
        law = self.cell
        if str(vc) in law.get("points", {}):
            return law["points"][str(vc)]
        if "table" in law:
            return law["table"][vc]
        zero = law["zero"] + law.get("fine_shift", 0.0) * (fine - FINE_MID)
        return law["gain"] * (vc - zero)

    def cutoff(self, vc, fine):
        law = self.cut
        if str(fine) in law.get("points", {}):
            return law["points"][str(fine)]
        if "table" in law:
            return law["table"][fine]
        shift = law.get("vc_step", 0.0) * (vc - VC_MID)
        if law["law"] == "linear":
            return law["start"] + law["step"] * fine + shift
        if law["law"] == "power":
            return law["mid"] * ((0.70 + 0.04 * fine) / 1.02) ** law["exponent"] + shift
        raise ValueError(law["law"])

    def __call__(self, kind, vc, fine):
        self.calls.append((kind, vc, fine))
        if kind == "cell_error":
            return self.cell_error(vc, fine)
        if kind == "cutoff":
            return self.cutoff(vc, fine)
        raise ValueError(kind)


class Injected(Plant):
    def __init__(self, spec, call, value):
        super().__init__(spec)
        self.call = call
        self.value = value

    def __call__(self, kind, vc, fine):
        index = len(self.calls)
        clean = super().__call__(kind, vc, fine)
        if index != self.call:
            return clean
        if isinstance(self.value, dict) and "raise" in self.value:
            raise RuntimeError(self.value["raise"])
        if isinstance(self.value, dict) and "float" in self.value:
            return float(self.value["float"])
        return self.value


def slope_of(spec):
    return spec.get("cell_error_slope", -1)


def closest(values, target):
    # exhaustive reference: smallest distance, lower code on a tie
    return min(range(len(values)), key=lambda code: (abs(values[code] - target), code))


def reference(spec, fine_held=FINE_MID, target=TARGET):
    plant = Plant(spec)
    vc = closest([plant.cell_error(code, fine_held) for code in range(VC_COUNT)], 0.0)
    fine = closest([plant.cutoff(vc, code) for code in range(FINE_COUNT)], target)
    return vc, fine


def check_search_shape(result):
    cells = [item for item in result.measurements if item.kind == "cell_error"]
    cutoffs = [item for item in result.measurements if item.kind == "cutoff"]
    assert len(cells) + len(cutoffs) == len(result.measurements)
    assert len(cells) <= MAX_CELL_ERRORS
    assert len(cutoffs) <= MAX_CUTOFFS
    assert all(item.fine == FINE_MID for item in cells)
    assert all(item.vc == result.vc for item in cutoffs)
    assert len({item.vc for item in cells}) == len(cells)
    assert len({item.fine for item in cutoffs}) == len(cutoffs)
    assert result.measurements.index(cutoffs[0]) == len(cells)


# constants

def test_constants_match_spec():
    assert trim.CELL_ERROR_SLOPE == -1
    assert trim.CUTOFF_TARGET == TARGET
    assert trim.CELL_ERROR_LIMIT == 3e-6
    assert (trim.CUTOFF_MIN, trim.CUTOFF_MAX) == (0.2e6, 5e6)
    assert list(trim.VC_CODES) == list(range(VC_COUNT))
    assert list(trim.FINE_CODES) == list(range(FINE_COUNT))
    assert trim.FINE_MID == FINE_MID


# synthetic plants

@pytest.mark.parametrize("spec", PLANTS, ids=[spec["name"] for spec in PLANTS])
def test_plant_case_agrees_with_reference(spec):
    assert reference(spec) == (spec["expect"]["vc"], spec["expect"]["fine"])


@pytest.mark.parametrize("spec", PLANTS, ids=[spec["name"] for spec in PLANTS])
def test_plant_optimum(spec):
    plant = Plant(spec)
    result = run_trim(plant, cell_error_slope=slope_of(spec))
    expect = spec["expect"]

    assert (result.vc, result.fine) == (expect["vc"], expect["fine"])
    assert result.vc_saturated is expect["vc_saturated"]
    assert result.fine_saturated is expect["fine_saturated"]
    assert result.saturated is (expect["vc_saturated"] or expect["fine_saturated"])
    assert result.cell_error == plant.cell_error(result.vc, FINE_MID)
    assert result.cutoff == plant.cutoff(result.vc, result.fine)
    check_search_shape(result)

    # the record matches what the plant was asked and answered
    assert [(m.kind, m.vc, m.fine) for m in result.measurements] == plant.calls
    for item in result.measurements:
        assert item.value == Plant(spec)(item.kind, item.vc, item.fine)


@pytest.mark.parametrize("spec", PLANTS, ids=[spec["name"] for spec in PLANTS])
def test_cell_error_read_at_mid_scale_fine_only(spec):
    # in test mode the tester's I1 reaches the cell 1:1 only at fine 8
    plant = Plant(spec)
    run_trim(plant, cell_error_slope=slope_of(spec))
    assert {fine for kind, _, fine in plant.calls if kind == "cell_error"} == {FINE_MID}


# ties

@pytest.mark.parametrize("case", TIES, ids=[case["name"] for case in TIES])
def test_tie_goes_to_lower_code(case):
    plant = Plant(case)
    result = run_trim(plant)
    lower, upper = case["codes"]

    if case["search"] == "vc":
        picked = result.vc
        seen = [m.vc for m in result.measurements if m.kind == "cell_error"]
        assert abs(plant.cell_error(lower, FINE_MID)) == abs(plant.cell_error(upper, FINE_MID))
    else:
        picked = result.fine
        seen = [m.fine for m in result.measurements if m.kind == "cutoff"]
        assert abs(plant.cutoff(result.vc, lower) - TARGET) == abs(plant.cutoff(result.vc, upper) - TARGET)

    # confirm the order the case claims, so both orders are really exercised
    assert lower in seen and upper in seen
    first = "lower" if seen.index(lower) < seen.index(upper) else "upper"
    assert first == case["first"]
    assert picked == case["expect"] == lower


def test_ties_cover_both_orders():
    for search in ("vc", "fine"):
        orders = {case["first"] for case in TIES if case["search"] == search}
        assert orders == {"lower", "upper"}


# garbled measurements

@pytest.mark.parametrize("case", GARBLED["injected"], ids=[case["name"] for case in GARBLED["injected"]])
def test_garbled_measurement_stops_trim(case):
    plant = Injected(GARBLED["base"], case["call"], case["value"])
    result = None
    with pytest.raises(TrimError, match=case["reason"]) as caught:
        result = run_trim(plant)
    assert result is None

    # nothing is measured after the bad value
    assert len(plant.calls) == case["call"] + 1
    log = caught.value.measurements
    if isinstance(case["value"], dict) and "raise" in case["value"]:
        assert len(log) == case["call"]
        assert isinstance(caught.value.__cause__, RuntimeError)
    else:
        assert len(log) == case["call"] + 1
        assert (log[-1].kind, log[-1].vc, log[-1].fine) == plant.calls[-1]


@pytest.mark.parametrize("case", GARBLED["wrong_slope"], ids=[case["name"] for case in GARBLED["wrong_slope"]])
def test_wrong_slope_stops_trim(case):
    plant = Plant(case)
    result = None
    with pytest.raises(TrimError, match="slope") as caught:
        result = run_trim(plant, cell_error_slope=slope_of(case))
    assert result is None
    assert len(plant.calls) == case["stops_after"]
    assert len(caught.value.measurements) == case["stops_after"]


@pytest.mark.parametrize("slope", [0, 2, -2, 0.5, None])
def test_bad_slope_argument(slope):
    with pytest.raises(ValueError):
        run_trim(Plant(PLANTS[0]), cell_error_slope=slope)


# known answers

@pytest.mark.parametrize("case", KNOWN["answers"], ids=[case["name"] for case in KNOWN["answers"]])
def test_known_answer(case):
    result = run_trim(Plant(case), cell_error_slope=slope_of(case))
    expect = case["expect"]

    assert (result.vc, result.fine) == (expect["vc"], expect["fine"])
    assert result.cell_error == pytest.approx(expect["cell_error"], rel=1e-6)
    assert result.cutoff == pytest.approx(expect["cutoff"], rel=1e-9)
    assert result.vc_saturated is expect["vc_saturated"]
    assert result.fine_saturated is expect["fine_saturated"]


@pytest.mark.parametrize("case", KNOWN["answers"], ids=[case["name"] for case in KNOWN["answers"]])
def test_known_answer_is_discriminating(case):
    expect = (case["expect"]["vc"], case["expect"]["fine"])
    assert reference(case) == expect

    # a halved or doubled mid scale, target or wrong-vc cutoff search must all land elsewhere
    assert reference(case, fine_held=FINE_MID // 2) != expect
    assert reference(case, fine_held=FINE_MID * 2) != expect
    assert reference(case, target=TARGET / 2) != expect
    assert reference(case, target=TARGET * 2) != expect
    plant = Plant(case)
    at_mid = closest([plant.cutoff(VC_MID, code) for code in range(FINE_COUNT)], TARGET)
    assert at_mid != expect[1]

    # the swapped sign is rejected outright
    with pytest.raises(TrimError):
        run_trim(Plant(case), cell_error_slope=-slope_of(case))


@pytest.mark.parametrize("case", KNOWN["limits"], ids=[case["name"] for case in KNOWN["limits"]])
def test_range_limits(case):
    base = PLANTS[0]
    assert base["name"] == "centre"
    plant = Injected(base, case["call"], case["value"])

    if case["accept"]:
        result = run_trim(plant)
        assert (result.vc, result.fine) == (base["expect"]["vc"], base["expect"]["fine"])
        assert case["value"] in [item.value for item in result.measurements]
    else:
        with pytest.raises(TrimError, match="outside"):
            run_trim(plant)
        assert len(plant.calls) == case["call"] + 1


# printing

def test_format_measurements():
    result = run_trim(Plant(PLANTS[0]))
    lines = trim.format_measurements(result.measurements).splitlines()
    assert len(lines) == len(result.measurements) + 1
    assert lines[1].split()[:3] == ["cell_error", "0", "8"]
    assert lines[-1].split()[:3] == ["cutoff", "13", "8"]

    plant = Injected(GARBLED["base"], 1, "n/a")
    with pytest.raises(TrimError) as caught:
        run_trim(plant)
    assert trim.format_measurements(caught.value.measurements).splitlines()[-1].endswith("'n/a'")
