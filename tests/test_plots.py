import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import talbit_measure as measure  # noqa: E402
import talbit_plots as plots  # noqa: E402
from test_measure import ideal_conversion, write_stage  # noqa: E402

SKIP = measure.WARM_UP


def stage_file(path, level_inputs, sine_inputs):
    """A stage run that converts the given inputs perfectly, after SKIP warm-up conversions."""
    x = np.concatenate([np.zeros(SKIP), level_inputs, sine_inputs])
    code, ra, rb = ideal_conversion(x)
    write_stage(path, code, ra, rb)
    return path


def sine(second_harmonic=1e-4):
    """The 64 sine samples; a perfect tone would fail the stage's own SFDR check."""
    phase = 2 * np.pi * 31 * np.arange(64) / 64
    return 0.29 * np.sin(phase) + second_harmonic * np.sin(2 * phase)


def test_a_perfect_stage_has_no_level_error(tmp_path):
    path = stage_file(tmp_path / "stage.txt", measure.levels(), sine())
    x, error = plots.level_errors(path)
    assert np.allclose(x, measure.levels())
    assert np.max(np.abs(error)) < 1e-6


def test_one_level_off_shows_at_that_level_only(tmp_path):
    x = measure.levels()
    shifted = x.copy()
    shifted[20] += 1e-3
    path = stage_file(tmp_path / "stage.txt", shifted, sine())
    _, error = plots.level_errors(path)
    # a lone outlier e keeps e (1 - h) of itself, h its leverage in the straight-line fit
    leverage = 1 / x.size + (x[20] - x.mean()) ** 2 / np.sum((x - x.mean()) ** 2)
    assert error[20] == pytest.approx(1e-3 * (1 - leverage) * 1e3, rel=0.02)
    assert np.argmax(np.abs(error)) == 20 and error[20] > 0


def test_spectrum_puts_the_tone_and_a_harmonic_where_they_belong(tmp_path):
    path = stage_file(tmp_path / "stage.txt", measure.levels(), sine(second_harmonic=0.0029))
    frequency, level = plots.sine_spectrum(path)
    tone = np.argmax(level)
    assert frequency[tone] == pytest.approx(96.875) and level[tone] == pytest.approx(0.0)
    # the second harmonic at 193.75 MHz folds to 6.25 MHz, 40 dB down
    spur = np.argmin(np.abs(frequency - 6.25))
    assert level[spur] == pytest.approx(-40.0, abs=0.05)


def test_row_values_by_corner(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\nth_sfdr,tt,96.07,dB,schematic\nth_sfdr,ss_hot,87.9,dB,schematic\n"
                     "power,tt,6.1,mW,extracted\n")
    assert plots.row_values(table, "th_sfdr") == {"tt": 96.07, "ss_hot": 87.9}
    with pytest.raises(measure.MeasureError):
        plots.row_values(table, "noise")
    with pytest.raises(measure.MeasureError):
        plots.row_values(tmp_path / "absent.csv", "th_sfdr")


def test_a_missing_corner_fails(tmp_path):
    for corner in plots.CORNERS[:-1]:
        folder = tmp_path / "stage" / corner
        folder.mkdir(parents=True)
        (folder / "stage.txt").write_text("time\n")
    with pytest.raises(measure.MeasureError, match=plots.CORNERS[-1]):
        plots.corner_files(tmp_path, "stage", "stage.txt")
