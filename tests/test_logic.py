import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import talbit_logic as logic  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECODER = ROOT / "rtl/talbit_decoder.sv"
REGISTER = "always_ff @(posedge ck_trk or negedge rst_n)"


def variant(tmp_path, old, new):
    """A copy of the decoder with one line changed."""
    text = DECODER.read_text()
    assert text.count(old) == 1, old
    copy = tmp_path / "talbit_decoder.sv"
    copy.write_text(text.replace(old, new))
    return copy


def test_the_decoder_passes(tmp_path):
    figures, notes = logic.logic_figures(DECODER, tmp_path)
    assert figures == {"failures": 0, "unknown_outputs": 0}
    assert notes == []


def test_the_planted_fault_leaves_the_code_unknown_until_the_first_clock(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = ROOT / "tests/cases/faults/decoder_reset_synchronous.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    figures, _ = logic.logic_figures(tmp_path / "rtl/talbit_decoder.sv", tmp_path)
    # three code bits from the reset until the first rising ck_trk, about 5 ns at 50 ps a sample
    assert 3 * 90 < figures["unknown_outputs"] < 3 * 110
    assert figures["failures"] >= 1


def test_a_code_registered_at_the_start_of_the_hold_is_one_conversion_late(tmp_path):
    decoder = variant(tmp_path, REGISTER, "always_ff @(negedge ck_trk or negedge rst_n)")
    figures, notes = logic.logic_figures(decoder, tmp_path)
    assert figures["failures"] > 100
    assert any("registered" in note for note in notes)


def test_a_combinational_code_changes_before_the_hold_ends(tmp_path):
    decoder = variant(tmp_path, REGISTER, "always @(*)")
    figures, notes = logic.logic_figures(decoder, tmp_path)
    assert figures["failures"] > 100
    assert any("before the hold ended" in note for note in notes)


@pytest.mark.parametrize("old, new", [
    ("window_code = 3'd3", "window_code = 3'd4"),
    ("units_a = 4'd7; units_b = 4'd3", "units_a = 4'd7; units_b = 4'd2"),
    ("units_a = 4'd5; units_b = 4'd1", "units_a = 4'd4; units_b = 4'd1"),
])
def test_a_wrong_window_table_fails(tmp_path, old, new):
    figures, _ = logic.logic_figures(variant(tmp_path, old, new), tmp_path)
    assert figures["failures"] > 0
    assert figures["unknown_outputs"] == 0


def test_an_unbalanced_dummy_split_fails(tmp_path):
    decoder = variant(tmp_path, "assign sel_d = {dummy_fill[3:0], dummy_fill[3:0]};",
                      "assign sel_d = {dummy_fill[3:0] << 1, dummy_fill[3:0] >> 1};")
    figures, _ = logic.logic_figures(decoder, tmp_path)
    assert figures["failures"] > 0


def test_an_undriven_select_counts_as_unknown(tmp_path):
    decoder = variant(tmp_path, "assign sel_b = fill(units_b);", "assign sel_b = 8'bz;")
    figures, _ = logic.logic_figures(decoder, tmp_path)
    assert figures["unknown_outputs"] > 1000
    assert figures["failures"] > 0


def test_counts_need_each_line_once():
    assert logic.counts("checked = 3\nfailures = 0\n", ["checked", "failures"]) == {"checked": 3, "failures": 0}
    for printed in ("checked = 3\n", "checked = 3\nfailures = x\n", "checked = 3\nfailures = 0\nfailures = 1\n"):
        with pytest.raises(logic.LogicError):
            logic.counts(printed, ["checked", "failures"])


def test_a_bench_cut_short_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "CHECKED", logic.CHECKED + 1)
    with pytest.raises(logic.LogicError, match="checked"):
        logic.logic_figures(DECODER, tmp_path)


def test_a_decoder_that_does_not_compile_fails(tmp_path):
    decoder = variant(tmp_path, "endmodule", "")
    assert logic.main(["--decoder", str(decoder), "--folder", str(tmp_path)]) == 1


def test_a_missing_decoder_fails(tmp_path):
    assert logic.main(["--decoder", str(tmp_path / "none.sv"), "--folder", str(tmp_path)]) == 1


def test_a_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    with pytest.raises(logic.LogicError, match="not installed"):
        logic.logic_figures(DECODER, tmp_path)
