import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# thermometer (t2 t1 t0): sel_a, sel_b, sel_d and the code
EXPECTED = {
    "000": ("11111111", "00001111", "00000000", 0),
    "001": ("01111111", "00000111", "00010001", 1),
    "010": ("10011111", "00001001", "01100110", 2),
    "011": ("00011111", "00000001", "01110111", 3),
    "100": ("11101111", "00001110", "10001000", 1),
    "101": ("01101111", "00000110", "10011001", 2),
    "110": ("10001111", "00001000", "11101110", 3),
    "111": ("00001111", "00000000", "11111111", 4),
}

# thermometer codes: units of a and b on A for each number of ones
THERMOMETER_UNITS = {"000": (8, 4), "001": (7, 3), "011": (5, 1), "111": (4, 0)}

ROW = re.compile(r"^(\w+) thermometer=([01]{3}) sel_a=([01xz]{8}) sel_b=([01xz]{8}) sel_d=([01xz]{8}) code=(\S+)$",
                 re.MULTILINE)


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    folder = tmp_path_factory.mktemp("decoder")
    binary = folder / "decoder_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests/decoder_tb.sv"),
                    str(ROOT / "rtl/talbit_decoder.sv")], check=True)
    printed = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    found = ROW.findall(printed)
    assert [label for label, *_ in found] == ["loaded", "reset"] + ["decided", "taken", "tracking"] * 8, printed
    return [(label, thermometer, (sel_a, sel_b, sel_d), code) for label, thermometer, sel_a, sel_b, sel_d, code in found]


@pytest.fixture(scope="module")
def steps(rows):
    """Each thermometer value with its three rows: in the hold, after the rising ck_trk, after a change in tracking."""
    return [dict((label, row) for label, *row in rows[2 + 3 * n:5 + 3 * n]) for n in range(8)]


def selects(value):
    return EXPECTED[value][:3]


def ones(bits):
    return bits.count("1")


@pytest.mark.parametrize("value", sorted(EXPECTED))
def test_every_thermometer_value_sets_its_selects_at_once(steps, value):
    thermometer, selected, _ = steps[int(value, 2)]["decided"]
    assert thermometer == value
    assert selected == selects(value)


@pytest.mark.parametrize("value", sorted(EXPECTED))
def test_the_code_is_taken_at_the_rising_ck_trk(steps, value):
    thermometer, _, code = steps[int(value, 2)]["taken"]
    assert thermometer == value
    assert int(code) == EXPECTED[value][3]


def test_selects_follow_a_change_in_tracking_at_once(steps):
    for value, step in zip(sorted(EXPECTED), steps):
        moved = format(7 - int(value, 2), "03b")
        assert step["tracking"][0] == moved, value
        assert step["tracking"][1] == selects(moved), value


def test_the_code_changes_only_at_the_rising_ck_trk(steps):
    previous = 0
    for value, step in zip(sorted(EXPECTED), steps):
        codes = [int(step[label][2]) for label in ("decided", "taken", "tracking")]
        assert codes == [previous, EXPECTED[value][3], EXPECTED[value][3]], value
        previous = EXPECTED[value][3]


def test_thermometer_codes_fill_the_units_from_bit_0():
    for value, (units_a, units_b) in THERMOMETER_UNITS.items():
        sel_a, sel_b, _, _ = EXPECTED[value]
        assert (ones(sel_a), ones(sel_b)) == (units_a, units_b), value
        assert sel_a == "0" * (8 - units_a) + "1" * units_a and sel_b == "0" * (8 - units_b) + "1" * units_b


def test_a_bubble_gives_the_window_between_its_neighbours():
    for value in ("010", "101"):
        sel_a, sel_b, _, code = EXPECTED[value]
        assert (ones(sel_a), ones(sel_b), code) == (6, 2, 2), value


def test_each_amplifier_always_drives_twelve_units():
    for value, (sel_a, sel_b, sel_d, _) in EXPECTED.items():
        assert ones(sel_a) + ones(sel_b) + ones(sel_d) == 12, value


def test_dummies_are_split_evenly_between_the_interpolators():
    for value, (_, _, sel_d, _) in EXPECTED.items():
        # sel_d[7:4] serves CDAC b, sel_d[3:0] CDAC a
        assert sel_d[:4] == sel_d[4:], value


def test_the_code_is_the_window_of_the_selects():
    # code d leaves 8 - d units of a and 4 - d of b on A, and sends d dummies of each interpolator there
    for value, (sel_a, sel_b, sel_d, code) in EXPECTED.items():
        assert [8 - ones(sel_a), 4 - ones(sel_b), ones(sel_d[:4]), ones(sel_d[4:])] == [code] * 4, value


def test_reset_clears_the_code_without_a_clock_and_leaves_the_selects(rows):
    loaded, reset = rows[0], rows[1]
    assert loaded[0] == "loaded" and loaded[1] == "111" and loaded[2] == selects("111") and loaded[3] == "4"
    # the selects have no reset and keep following the thermometer
    assert reset[0] == "reset" and reset[1] == "111" and reset[2] == selects("111") and reset[3] == "0"
