import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trim import TrimError, run_trim, trim_vc


def plant(zero_at):
    def measure(kind, vc, fine):
        if kind == "cell_error":
            return -20e-9 * (vc - zero_at)
        return 0.8e6 + 0.03e6 * fine
    return measure


@pytest.mark.parametrize("zero_at", [0.2, 9.6, 17.4, 30.9])
def test_vc_step_alone_matches_the_whole_trim(zero_at):
    vc, error, saturated, log = trim_vc(plant(zero_at))
    assert vc == run_trim(plant(zero_at)).vc == round(zero_at)
    assert not saturated
    assert all(item.fine == 8 and item.kind == "cell_error" for item in log)
    assert error == pytest.approx(-20e-9 * (vc - zero_at))


def test_vc_step_alone_fails_on_a_garbled_reading():
    def measure(kind, vc, fine):
        return math.nan if vc == 15 else -20e-9 * (vc - 9.6)
    with pytest.raises(TrimError):
        trim_vc(measure)
