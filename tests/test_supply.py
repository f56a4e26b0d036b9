"""Tests of the supply bench's sensitivity from its printed delays."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import supply  # noqa: E402

PRINTED = """Note: no compatibility mode
rise_ps_minus = 640.5
fall_ps_minus = 630
rise_ps_nominal = 620
fall_ps_nominal = 615.25
rise_ps_plus = 600.5
fall_ps_plus = 603
cpu_min = 0.4
"""


def test_known_sensitivity():
    found = supply.delays(PRINTED)
    assert found["rise", "nominal"] == 620
    rise, fall = supply.sensitivity(found, 45)
    # a higher supply makes the segment faster, so the sensitivity is negative
    assert rise == pytest.approx(-40 / 90)
    assert fall == pytest.approx(-27 / 90)


def test_a_swapped_pair_of_cases_turns_the_sign():
    swapped = PRINTED.replace("rise_ps_minus", "rise_ps_was_plus").replace("rise_ps_plus", "rise_ps_minus")
    swapped = swapped.replace("rise_ps_was_plus", "rise_ps_plus")
    assert supply.sensitivity(supply.delays(swapped), 45)[0] == pytest.approx(40 / 90)


@pytest.mark.parametrize("text", [
    PRINTED.replace("fall_ps_plus = 603\n", ""),
    PRINTED.replace("603", "6o3"),
    PRINTED.replace("603", "nan"),
    PRINTED.replace("603", "-603"),
    PRINTED + "rise_ps_plus = 600.5\n",
    "",
])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(ValueError):
        supply.delays(text)


def test_a_step_that_is_not_positive_fails():
    with pytest.raises(ValueError):
        supply.sensitivity(supply.delays(PRINTED), 0)
