import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402

INNER = "sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=1u pre_layout=0"
OUTER = "sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=1u pre_layout=0"


def devices(lines):
    return [line.split() for line in lines if merge_fingers.parse_device(line)]


def test_equal_fingers_become_one_device_with_m():
    lines = [
        ".subckt amp d s g b\n",
        f"X1 d g s b {INNER}\n",
        "C1 d s 1.5e-16\n",
        f"X2 d g s b {INNER}\n",
        f"X3 d g s b {INNER}\n",
        ".ends amp\n",
    ]
    out = merge_fingers.merge_lines(lines)
    assert out[0] == lines[0] and out[2] == lines[2] and out[-1] == lines[-1]
    merged = devices(out)
    assert len(merged) == 1
    assert merged[0][:5] == ["X1", "d", "g", "s", "b"] and "m=3" in merged[0]


def test_a_reversed_finger_joins_with_its_junctions_swapped():
    # X2 is X1 written source first: its drain side has the outer finger's area
    lines = [f"X1 a g b vss {OUTER}\n", "X2 b g a vss sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=1u "
             "pre_layout=0\n"]
    merged = devices(merge_fingers.merge_lines(lines))
    assert len(merged) == 1 and "m=2" in merged[0]
    assert "as=2.72p" in merged[0] and "ad=1.52p" in merged[0]


def test_unequal_fingers_stay_apart():
    lines = [f"X1 d g s b {INNER}\n", f"X2 d g s b {OUTER}\n", f"X3 d g2 s b {INNER}\n",
             f"X4 d g s b {INNER.replace('l=1u', 'l=0.13u')}\n", f"X5 d g s b {INNER.replace('nmos', 'pmos')}\n"]
    merged = devices(merge_fingers.merge_lines(lines))
    assert len(merged) == 5 and not any(token.startswith("m=") for device in merged for token in device)


def test_fingers_in_two_cells_stay_apart():
    lines = [".subckt a d g s b\n", f"X1 d g s b {INNER}\n", ".ends a\n",
             ".subckt c d g s b\n", f"X1 d g s b {INNER}\n", ".ends c\n"]
    assert len(devices(merge_fingers.merge_lines(lines))) == 2


@pytest.mark.parametrize("line", [
    "X1 d g s b sg13_lv_nmos w=8u pre_layout=0\n",  # no length
    "X1 d g s b sg13_lv_nmos w=8u l=1u m=2\n",  # already multiplied
    "X1 d g s b sg13_lv_nmos w=8u l=1u as\n",  # a bare parameter
    "X1 d g s b sg13_lv_nmos w=eight l=1u\n",  # not a number
    "+ w=8u\n",  # a continuation line
])
def test_a_garbled_line_fails(line):
    with pytest.raises(ValueError):
        merge_fingers.merge_lines([f"X0 d g s b {INNER}\n", line])


def test_a_missing_or_empty_netlist_fails(tmp_path):
    script = ROOT / "scripts/merge_fingers.py"
    missing = subprocess.run([sys.executable, str(script), str(tmp_path / "none.spice"), str(tmp_path / "o")],
                             capture_output=True, text=True)
    assert missing.returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt x a b\nC1 a b 1f\n.ends x\n")
    result = subprocess.run([sys.executable, str(script), str(empty), str(tmp_path / "o")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "no transistor" in result.stderr


def test_the_merged_device_simulates_as_its_fingers(tmp_path):
    """Drain current and gate, drain and source capacitance of 6 fingers, as drawn and merged."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
    # two outer fingers, one of them written source first, and four inner ones
    drawn = [f"XF{i} d1 g1 s1 0 {INNER if 0 < i < 5 else OUTER}" for i in range(6)]
    drawn[5] = "XF5 s1 g1 d1 0 " + OUTER.replace("ad=1.52p pd=8.38u as=2.72p ps=16.68u",
                                                 "ad=2.72p pd=16.68u as=1.52p ps=8.38u")
    merged = merge_fingers.merge_lines([line.replace("XF", "XM").replace("1 ", "2 ") + "\n" for line in drawn])
    assert len(devices(merged)) == 2
    deck = "\n".join([
        "fingers against their merged device",
        f".lib {models}/models/cornerMOSlv.lib mos_tt",
        "Vg1 g1 0 0.6 ac 1", "Vg2 g2 0 0.6 ac 1", "Vd1 d1 0 0.4 ac 1", "Vd2 d2 0 0.4 ac 1",
        "Vs1 s1 0 0.1", "Vs2 s2 0 0.1",
        *drawn, *[line.rstrip() for line in merged],
        ".control", "op", "print i(vd1) i(vd2)", "ac lin 1 100meg 100meg",
        "print imag(i(vg1)) imag(i(vg2)) imag(i(vd1)) imag(i(vd2)) imag(i(vs1)) imag(i(vs2))", ".endc", ".end", ""])
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {models}/osdi/psp103.osdi\n")
    printed = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    values = {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)", printed, re.M)}
    for name in ("i(vd{})", "imag(i(vg{}))", "imag(i(vd{}))", "imag(i(vs{}))"):
        as_drawn, as_merged = values[name.format(1)], values[name.format(2)]
        assert as_drawn != 0 and as_merged == pytest.approx(as_drawn, rel=1e-6), name
