import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# window by number of ones: units of each interpolator on A, and the code
EXPECTED = {0: (8, 4, 0), 1: (7, 3, 1), 2: (5, 1, 3), 3: (4, 0, 4)}


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    folder = tmp_path_factory.mktemp("decoder")
    binary = folder / "decoder_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests/decoder_tb.sv"),
                    str(ROOT / "rtl/talbit_decoder.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout


@pytest.fixture(scope="module")
def table(printed):
    selects = re.findall(r"thermometer=([01]{3}) sel_a=([01]{8}) sel_b=([01]{8}) sel_d=([01]{8}) held=(\d+)", printed)
    codes = dict(re.findall(r"thermometer=([01]{3}) code=(\d+)", printed))
    assert len(selects) == 8 and len(codes) == 8, printed
    return {int(t, 2): (a, b, d, int(codes[t])) for t, a, b, d, _ in selects}


@pytest.fixture(scope="module")
def held(printed):
    rows = re.findall(r"thermometer=([01]{3}) sel_a=[01]{8} sel_b=[01]{8} sel_d=[01]{8} held=(\d+)", printed)
    assert len(rows) == 8, printed
    return [int(code) for _, code in rows]


def ones(bits):
    return bits.count("1")


def is_filled_from_bit_0(bits):
    return bits == "0" * (len(bits) - ones(bits)) + "1" * ones(bits)


def test_every_input_picks_the_window_of_its_number_of_ones(table):
    for thermometer, (sel_a, sel_b, sel_d, code) in table.items():
        units_a, units_b, expected_code = EXPECTED[ones(f"{thermometer:03b}")]
        assert (ones(sel_a), ones(sel_b), code) == (units_a, units_b, expected_code), thermometer
        assert is_filled_from_bit_0(sel_a) and is_filled_from_bit_0(sel_b)


def test_each_amplifier_always_drives_twelve_units(table):
    for thermometer, (sel_a, sel_b, sel_d, _) in table.items():
        on_a = ones(sel_a) + ones(sel_b) + ones(sel_d)
        assert on_a == 12, thermometer


def test_dummies_are_split_evenly_between_the_interpolators(table):
    for thermometer, (_, _, sel_d, _) in table.items():
        # sel_d[7:4] serves CDAC b, sel_d[3:0] CDAC a
        assert ones(sel_d[:4]) == ones(sel_d[4:]), thermometer


def test_a_bubble_moves_to_a_neighbouring_window(table):
    assert table[0b101][3] == table[0b011][3] == 3
    assert table[0b010][3] == table[0b001][3] == 1


def test_code_is_registered_on_the_rising_clock(table, held):
    # before each edge the code still shows the previous input's window
    assert held[0] == 0
    for value in range(1, 8):
        assert held[value] == table[value - 1][3], value


def test_reset_clears_a_loaded_code_without_a_clock(printed):
    assert re.search(r"loaded code=4\b", printed), printed
    assert re.search(r"reset code=0\b", printed), printed
