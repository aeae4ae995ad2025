import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import talbit_logic as logic  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECODER = ROOT / "rtl/talbit_decoder.sv"
REGISTER = "always_ff @(posedge ck_trk or negedge rst_n) begin"
SEL_A = "assign sel_a = {~thermometer[0], ~thermometer[1], ~thermometer[1], ~thermometer[2], 4'b1111};"
SEL_B = "assign sel_b = {4'b0000, ~thermometer[0], ~thermometer[1], ~thermometer[1], ~thermometer[2]};"
SEL_D = "assign sel_d = {2{thermometer[2], thermometer[1], thermometer[1], thermometer[0]}};"
CODE = "else code <= {2'b00, thermometer[0]} + {2'b00, thermometer[2]} + {1'b0, thermometer[1], 1'b0};"

# samples of the reset test from the first one, 0.15 ns, to the first rising ck_trk, 5.0 ns
BEFORE_FIRST_EDGE = 98


def variant(tmp_path, *changes):
    """A copy of the decoder with some lines changed."""
    text = DECODER.read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    copy = tmp_path / "talbit_decoder.sv"
    copy.write_text(text)
    return copy


def bench_variant(tmp_path, monkeypatch, old, new):
    """Runs the correct decoder through a copy of the check bench with one line changed."""
    text = logic.CHECK.read_text()
    assert text.count(old) == 1, old
    bench = tmp_path / "decoder_check.sv"
    bench.write_text(text.replace(old, new))
    monkeypatch.setattr(logic, "CHECK", bench)
    return logic.logic_figures(DECODER, tmp_path)


def selects_registered(edge):
    return [(line, line.replace("assign", f"always_ff @({edge} ck_trk)").replace(" = ", " <= "))
            for line in (SEL_A, SEL_B, SEL_D)]


def test_the_decoder_passes(tmp_path):
    figures, notes = logic.logic_figures(DECODER, tmp_path)
    assert figures == {"failures": 0, "unknown_outputs": 0}
    assert notes == []


def test_the_planted_fault_leaves_the_code_unknown_until_the_first_rising_ck_trk(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = ROOT / "tests/cases/faults/decoder_reset_synchronous.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    figures, notes = logic.logic_figures(tmp_path / "rtl/talbit_decoder.sv", tmp_path)
    assert figures == {"failures": 1, "unknown_outputs": 3 * BEFORE_FIRST_EDGE}
    # the reset in the middle of a hold waits for a clock edge, and only the code bits are unknown
    assert notes[0].startswith("fail:") and notes[0].endswith("code 4 during reset, 0 expected")
    assert notes[1] == "unknown: output bit 24 at 0.15 ns"
    assert all(note.startswith("unknown: output bit") and note.split()[3] in ("24", "25", "26") for note in notes[1:])


def test_a_code_register_without_a_reset_is_caught(tmp_path):
    decoder = variant(tmp_path, (REGISTER, "always_ff @(posedge ck_trk) begin"),
                      ("if (!rst_n) code <= 3'd0;\n        else code", "code"))
    figures, notes = logic.logic_figures(decoder, tmp_path)
    assert figures == {"failures": 1, "unknown_outputs": 3 * BEFORE_FIRST_EDGE}
    assert notes[0].endswith("code 4 during reset, 0 expected")
    assert notes[1] == "unknown: output bit 24 at 0.15 ns"


def test_a_code_registered_at_the_start_of_the_hold_is_one_conversion_late(tmp_path):
    decoder = variant(tmp_path, (REGISTER, "always_ff @(negedge ck_trk or negedge rst_n) begin"))
    figures, notes = logic.logic_figures(decoder, tmp_path)
    assert figures["failures"] > 5000 and figures["unknown_outputs"] == 0
    # each code comes one conversion late, and arrives at the next hold's start
    assert notes[0].endswith("x = 0.081675 V: code 0 registered, 1 expected")
    assert notes[1].endswith("code 001 changed before the hold ended, 000 expected")


def test_a_combinational_code_changes_before_the_hold_ends(tmp_path):
    figures, notes = logic.logic_figures(variant(tmp_path, (REGISTER, "always @(*) begin")), tmp_path)
    assert figures["failures"] > 5000 and figures["unknown_outputs"] == 0
    assert notes[0] == "fail: 12.70 ns code 001 changed before the hold ended, 000 expected"
    assert all("changed before the hold ended" in note for note in notes)


@pytest.mark.parametrize("edge, unknown", [("posedge", 24 * BEFORE_FIRST_EDGE), ("negedge", 24 * 30)])
def test_selects_registered_at_ck_trk_are_one_conversion_late(tmp_path, edge, unknown):
    figures, notes = logic.logic_figures(variant(tmp_path, *selects_registered(edge)), tmp_path)
    # the selects show the last conversion's thermometer, and the code is not the window they chose
    assert figures["failures"] > 5000
    assert figures["unknown_outputs"] == unknown
    assert notes[0].endswith("x = 0.081675 V: selects in window 0, but the thermometer 001 gives 1")
    assert notes[1].endswith("x = 0.081675 V: code 1 registered, 0 expected")


def test_a_select_path_slower_than_0_4_ns_moves_while_the_plates_are_connected(tmp_path):
    decoder = variant(tmp_path, *[(line, line.replace("assign", "assign #0.5")) for line in (SEL_A, SEL_B, SEL_D)])
    figures, notes = logic.logic_figures(decoder, tmp_path)
    # Decisions on time and up to 0.45 ns pass. One due 0.64 ns into the hold misses the check 1.10 ns into it,
    # and one due 0.70 ns moves the selects 0.05 ns after ck_bot rises.
    assert 1000 < figures["failures"] < 1450
    assert float(notes[0].split()[1]) > 6000 * 5.0
    assert notes[0].endswith("selects in window 1, but the thermometer 000 gives 0")
    assert any("selects moved 0.050 ns after ck_bot rose" in note and note.endswith("with the thermometer steady")
               for note in notes)


@pytest.mark.parametrize("old, new", [
    (CODE, CODE.replace("{1'b0, thermometer[1], 1'b0}", "{2'b00, thermometer[1]}")),
    (SEL_B, SEL_B.replace("~thermometer[0], ~thermometer[1]", "~thermometer[1], ~thermometer[1]")),
    (SEL_D, SEL_D.replace("{2{thermometer[2], thermometer[1], thermometer[1], thermometer[0]}}",
                          "{2{~thermometer[2], ~thermometer[1], ~thermometer[1], ~thermometer[0]}}")),
])
def test_a_wrong_window_fails(tmp_path, old, new):
    figures, notes = logic.logic_figures(variant(tmp_path, (old, new)), tmp_path)
    assert figures["failures"] > 1000
    assert figures["unknown_outputs"] == 0
    if old == CODE:
        assert notes[0].endswith("x = 0.246674 V: code 2 registered, 3 expected")
    else:
        assert all(note.endswith("are not a window") for note in notes)


def test_a_thermometer_window_on_other_units_fails(tmp_path):
    units = "~thermometer[0], ~thermometer[1], ~thermometer[1], ~thermometer[2]"
    reversed_units = "~thermometer[2], ~thermometer[1], ~thermometer[1], ~thermometer[0]"
    decoder = variant(tmp_path, (SEL_A, SEL_A.replace(units, reversed_units)))
    figures, notes = logic.logic_figures(decoder, tmp_path)
    assert figures["failures"] > 1000
    assert notes[0].endswith("a=11101111 b=00000111 d=00010001 for 001 are not filled from bit 0")


def test_an_unbalanced_dummy_split_fails(tmp_path):
    unbalanced = ("assign sel_d = {thermometer[2], thermometer[1], thermometer[1], thermometer[1], "
                  "thermometer[2], thermometer[0], thermometer[0], thermometer[0]};")
    decoder = variant(tmp_path, (SEL_D, unbalanced))
    figures, notes = logic.logic_figures(decoder, tmp_path)
    assert figures["failures"] > 1000
    assert notes[0].endswith("selects a=01111111 b=00000111 d=00000111 are not a window")


def test_an_undriven_select_counts_as_unknown(tmp_path):
    figures, notes = logic.logic_figures(variant(tmp_path, (SEL_B, "assign sel_b = 8'bz;")), tmp_path)
    # eight bits at every sample of the reset test
    assert figures["unknown_outputs"] == 8 * logic.SAMPLES
    assert figures["failures"] > 5000
    assert "b=zzzzzzzz" in notes[0] and notes[0].endswith("are not a window")


def test_a_decoder_that_resolves_an_unknown_bit_by_itself_fails(tmp_path):
    known = "{thermometer[2] === 1'b1, thermometer[1] === 1'b1, thermometer[0] === 1'b1}"
    decoder = variant(tmp_path, (SEL_A, f"wire [2:0] known = {known};\n    " + SEL_A.replace("thermometer", "known")),
                      (SEL_B, SEL_B.replace("thermometer", "known")), (SEL_D, SEL_D.replace("thermometer", "known")))
    figures, notes = logic.logic_figures(decoder, tmp_path)
    # every metastable conversion at the strobe's fall, and those still unknown before ck_bot rises
    assert 144 < figures["failures"] <= 2 * 144
    assert figures["unknown_outputs"] == 0
    assert all(note.endswith("are not unknown exactly where the resolutions differ") for note in notes)


def test_cut_cases_that_never_hold_a_bit_fail(tmp_path, monkeypatch):
    figures, notes = bench_variant(tmp_path, monkeypatch, "if (index >= 0) bits[index] = kept;",
                                   "if (index >= 0 && how != CUT) bits[index] = kept;")
    # about 5/8 of the 576 cut decisions differ from the bit before, then the review's case and the count
    assert 300 < figures["failures"] < 420
    assert notes[0].endswith("t1 cut by the strobe did not keep its bit (bits 001)")
    assert notes[1].endswith("x = -5 mV after +0.1 V with t1 cut: code 1, 3 expected")
    assert all("cut by the strobe did not keep its bit" in note for note in notes[2:])


def test_late_cases_that_never_arrive_fail(tmp_path, monkeypatch):
    figures, notes = bench_variant(tmp_path, monkeypatch, "bits[index] = decision[index];", "bits[index] = kept;")
    # about 5/8 of the 1440 late decisions differ from the bit before
    assert 800 < figures["failures"] < 1300
    assert notes[0].endswith("t0 due 0.20 ns into the hold did not reach the decoder")
    assert all("did not reach the decoder" in note or "outside the window" in note for note in notes)


def test_metastable_cases_without_an_unknown_bit_fail(tmp_path, monkeypatch):
    figures, notes = bench_variant(tmp_path, monkeypatch, "bits[index] = 1'bx;", "bits[index] = kept;")
    assert figures == {"failures": 24 * 6, "unknown_outputs": 0}
    assert all("was not unknown at the strobe's fall" in note for note in notes)


def test_counts_need_each_line_once():
    assert logic.counts("checked = 3\nfailures = 0\n", ["checked", "failures"]) == {"checked": 3, "failures": 0}
    for printed in ("checked = 3\n", "checked = 3\nfailures = x\n", "checked = 3\nfailures = 0\nfailures = 1\n"):
        with pytest.raises(logic.LogicError):
            logic.counts(printed, ["checked", "failures"])


def test_a_bench_cut_short_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "CHECKED", logic.CHECKED + 1)
    with pytest.raises(logic.LogicError, match="checked"):
        logic.logic_figures(DECODER, tmp_path)


def test_a_reset_test_cut_short_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "SAMPLES", logic.SAMPLES - 1)
    with pytest.raises(logic.LogicError, match="samples"):
        logic.logic_figures(DECODER, tmp_path)


def test_a_decoder_that_does_not_compile_fails(tmp_path):
    decoder = variant(tmp_path, ("endmodule", ""))
    assert logic.main(["--decoder", str(decoder), "--folder", str(tmp_path)]) == 1


def test_a_missing_decoder_fails(tmp_path):
    assert logic.main(["--decoder", str(tmp_path / "none.sv"), "--folder", str(tmp_path)]) == 1


def test_a_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    with pytest.raises(logic.LogicError, match="not installed"):
        logic.logic_figures(DECODER, tmp_path)
