import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402

PERIOD = 3.3333e-9


def coarse_table(step, low=300e-12):
    """Coarse codes 0, 16, ... 240 and 255 of a segment whose rise and fall delay grow by step a coarse code."""
    table = {16 * c: (low + c * step, low + c * step) for c in range(16)}
    table[255] = (low + 15.94 * step, low + 15.94 * step)
    return table


# lock point from the coarse table

def test_crossing_and_lock_code_known_answer():
    # master delay 4 (300 + 60 c) ps reaches 3333 ps at c = 8.89
    table = coarse_table(60e-12)
    assert loop.upper_coarse(table, PERIOD) == 144
    assert loop.estimated_lock(table, PERIOD) == 128 + 14
    assert loop.fine_codes(table, [PERIOD]) == list(range(124, 148))


def test_a_shorter_period_moves_the_lock_code_down():
    table = coarse_table(60e-12)
    assert loop.estimated_lock(table, 2.5e-9) < loop.estimated_lock(table, PERIOD)


def test_a_line_too_short_is_measured_at_its_longest_code():
    table = coarse_table(20e-12)
    assert loop.upper_coarse(table, PERIOD) is None
    assert loop.estimated_lock(table, PERIOD) == 255
    assert loop.fine_codes(table, [PERIOD]) == list(range(235, 256))


def test_a_line_too_long_is_measured_at_code_0():
    table = coarse_table(60e-12, low=900e-12)
    assert loop.upper_coarse(table, PERIOD) == 0
    assert loop.estimated_lock(table, PERIOD) == 0
    assert loop.fine_codes(table, [PERIOD]) == list(range(0, 20))


def test_fine_codes_of_two_lock_points_are_listed_once():
    table = coarse_table(60e-12)
    codes = loop.fine_codes(table, [PERIOD, 2.5e-9])
    assert len(codes) == len(set(codes))
    assert set(range(124, 148)) <= set(codes)


def test_fine_codes_hold_the_transistor_path_of_any_pair_in_the_coarse_code_below():
    # the pair lies from one code below the coarse code under the crossing up to the crossing
    table = coarse_table(60e-12)
    upper = loop.upper_coarse(table, PERIOD)
    codes = set(loop.fine_codes(table, [PERIOD]))
    for low in range(upper - 17, upper + 1):
        assert set(range(low - loop.START_BELOW, low + 1 + 3)) <= codes
    assert upper - 17 - loop.START_BELOW - 1 not in codes


def test_an_empty_table_has_no_crossing():
    assert loop.upper_coarse({}, PERIOD) is None
    with pytest.raises(KeyError):
        loop.estimated_lock({16: (1e-9, 1e-9)}, PERIOD)


# truncation error tolerance of the decks

def _control_lines(deck):
    return deck[deck.index(".control"):].splitlines()


def test_the_co_simulated_deck_keeps_the_analog_trtol():
    # ngspice lowers trtol to 1 wherever an XSPICE 'A' device stands, unless xtrtol is set before the analysis
    deck = loop.transistor_deck("header.spice", ["cells.spice"], 1.8, 1.1, PERIOD, 100e-9, Path("w.data"))
    lines = _control_lines(deck)
    assert "Alogic" in deck
    tran = next(k for k, text in enumerate(lines) if text.startswith("tran "))
    assert f"set xtrtol={loop.MIXED_TRTOL}" in lines[:tran]
    assert loop.MIXED_TRTOL == 7


def test_the_analog_decks_hold_no_bridge_and_set_no_xtrtol():
    deck = loop.context_deck("header.spice", ["cells.spice"], 1.8, 1.1, PERIOD, 130, Path("w.data"))
    assert not any(text.startswith("A") for text in deck.splitlines())
    assert not any("xtrtol" in text for text in _control_lines(deck))


# dither pair from reset and the case file

def reset_run(before, after):
    """Model records: codes before the lock flag, then codes with it."""
    return {"records": [{"locked": 0, "code": n} for n in before] + [{"locked": 1, "code": n} for n in after]}


def test_reset_pair_known_answer():
    # 126 and 127 held eight times against 127 and 128 held six times; the search's codes before the
    # flag do not count
    run = reset_run([0, 16, 112, 125, 126, 127, 128, 128], [127, 126, 127, 126, 127, 128, 127, 126])
    assert loop.reset_pair(run) == (126, 127)


@pytest.mark.parametrize("after, pair", [([70, 71, 70, 71, 72, 71], (70, 71)), ([72, 71, 72, 71, 70, 71], (71, 72))])
def test_reset_pair_takes_the_pair_held_most_in_either_order(after, pair):
    assert loop.reset_pair(reset_run([0, 16], after)) == pair


def test_reset_pair_without_a_lock_flag_is_none():
    assert loop.reset_pair(reset_run([0, 16, 32, 48, 47, 48], [])) is None


def write_params(folder):
    path = folder / "params.json"
    path.write_text(json.dumps({"corner": "tt", "run": "model bench", "lock_code": {"300e6": 127, "400e6": 71}}))
    return path


def test_case_file_holds_both_pairs(tmp_path):
    params = write_params(tmp_path)
    runs = {"300e6": reset_run([0], [126, 127, 126, 127]), "400e6": reset_run([0], [71, 72, 71, 72, 71])}
    path = loop.write_case(tmp_path, params, json.loads(params.read_text()), runs)
    case = json.loads(path.read_text())
    assert case["lock_pair"] == {"300e6": [126, 127], "400e6": [71, 72]}
    assert case["lock_code"] == {"300e6": 127, "400e6": 71}


def test_case_file_without_a_lock_flag_fails_and_is_not_written(tmp_path):
    params = write_params(tmp_path)
    runs = {"300e6": reset_run([0], [126, 127]), "400e6": reset_run([0, 16, 32], [])}
    with pytest.raises(SystemExit, match="400e6"):
        loop.write_case(tmp_path, params, json.loads(params.read_text()), runs)
    assert not (tmp_path / "case.json").exists()
