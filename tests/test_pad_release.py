import sys
from argparse import Namespace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import pad_release  # noqa: E402


def run(extra=0, toggles=0, rise=6e-12, fall=0.1e-12):
    """One code's run: its extra edges at dqs_delayed, receiver toggles and first-edge excess."""
    return {"extra": [(1e-8 + k * 1e-9, True) for k in range(extra)], "receiver_toggles": toggles,
            "excess": {"dqs_delayed": (rise, fall)}}


def test_both_codes_known_answer():
    together = pad_release.combined({"low": run(extra=1, toggles=2, rise=6.0e-12, fall=0.1e-12),
                                     "high": run(extra=0, toggles=1, rise=17.2e-12, fall=-0.3e-12)})
    assert together["extra_edges"] == 1
    assert together["receiver_toggles"] == 3
    assert together["first_rise_excess"] == pytest.approx(17.2e-12)
    assert together["first_fall_excess"] == pytest.approx(-0.3e-12)


@pytest.mark.parametrize("low, high", [((4e-12, -2e-12), (-9e-12, 1e-12)), ((-9e-12, 1e-12), (4e-12, -2e-12))])
def test_the_larger_excess_wins_in_both_orders(low, high):
    together = pad_release.combined({"low": run(rise=low[0], fall=low[1]), "high": run(rise=high[0], fall=high[1])})
    assert together["first_rise_excess"] == pytest.approx(-9e-12)
    assert together["first_fall_excess"] == pytest.approx(-2e-12)


@pytest.mark.parametrize("found", [{"low": run()}, {"high": run()}, {}])
def test_a_missing_code_fails(found):
    with pytest.raises(ValueError, match="no run"):
        pad_release.combined(found)


def test_one_code_for_the_pin_bench_is_the_lower_of_the_pair(tmp_path, monkeypatch):
    (tmp_path / "model_tt.json").write_text('{"run": "make model-cases", "lock_pair": {"400e6": [70, 71]}}')
    original = pad_release.match.lock_pair
    monkeypatch.setattr(pad_release.match, "lock_pair", lambda corner, fclk: original(corner, fclk, tmp_path))
    n, source = pad_release.lock_choice(Namespace(corner="tt", fclk=400e6), tmp_path, ["cells.spice"], 2.5e-9)
    assert n == 70
    assert source.startswith("lower code of the model's dither pair from reset")
    with pytest.raises(SystemExit):
        pad_release.lock_choice(Namespace(corner="tt", fclk=300e6))
    with pytest.raises(SystemExit):
        pad_release.lock_choice(Namespace(corner="slow_cold", fclk=400e6))
