import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import plot_datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_window_keeps_the_pulse_in_microseconds():
    time = [0.0, 50e-6, 60e-6, 100e-6, 300e-6]
    current = [0.0, 0.0, -1.5, 1.5, 0.0]
    microseconds, values = plot_datasheet.window(time, current, 55e-6, 290e-6)
    assert microseconds == pytest.approx([60.0, 100.0])
    assert values == [-1.5, 1.5]


def test_window_without_points_fails():
    with pytest.raises(ValueError):
        plot_datasheet.window([0.0, 1e-3], [0.0, 1.0], 55e-6, 290e-6)


def timing_rows(supply=1.8):
    """A wrdata text of the pulse bench's timing columns: each signal high from its own row on."""
    count = len(plot_datasheet.TIMING_SIGNALS)
    lines = []
    for row in range(count + 2):
        time = row * 20e-6
        values = [supply, 1.5e-3 if row % 2 else -1.5e-3] + [supply if row > index else 0.0 for index in range(count)]
        lines.append(" ".join(f"{time:g} {value:g}" for value in values))
    return "\n".join(lines) + "\n"


def test_logic_levels_at_half_the_supply():
    assert plot_datasheet.logic_levels([0.0, 0.85, 0.95, 1.8], 1.8) == [0, 0, 1, 1]
    assert plot_datasheet.logic_levels([1.8, 0.95, 0.85, 0.0], 1.8) == [1, 1, 0, 0]


def test_logic_level_beyond_the_supply_fails():
    with pytest.raises(ValueError):
        plot_datasheet.logic_levels([0.0, 3.6], 1.8)


def test_logic_levels_without_supply_fail():
    with pytest.raises(ValueError):
        plot_datasheet.logic_levels([0.0, 0.9], 0.0)


def test_timing_with_a_missing_column_fails(tmp_path):
    folder = tmp_path / "spec" / "pulse" / "tt"
    folder.mkdir(parents=True)
    text = "\n".join(" ".join(line.split()[:-2]) for line in timing_rows().splitlines())
    (folder / "pulse_timing.txt").write_text(text)
    with pytest.raises(ValueError):
        plot_datasheet.plot_timing(tmp_path / "spec", tmp_path / "timing.png")


def test_compliance_curve_in_milliamps():
    fit = {"curve": {"contact_v": [0.1, 2.5], "sink_a": [0.5e-3, 1.5e-3], "source_a": [1.5e-3, 1.49e-3]}}
    contact, sink, source = plot_datasheet.compliance_curve(fit)
    assert contact == [0.1, 2.5]
    assert sink == pytest.approx([0.5, 1.5])
    assert source == pytest.approx([1.5, 1.49])


def test_compliance_curve_of_unequal_columns_fails():
    fit = {"curve": {"contact_v": [0.1, 2.5], "sink_a": [0.5e-3], "source_a": [1.5e-3, 1.49e-3]}}
    with pytest.raises(ValueError):
        plot_datasheet.compliance_curve(fit)


def test_missing_corner_fails(tmp_path):
    (tmp_path / "model" / "tt").mkdir(parents=True)
    with pytest.raises(FileNotFoundError, match="ss_cold"):
        plot_datasheet.run_folders(tmp_path / "model", ["tt", "ss_cold"])


def test_curves_from_a_small_run(tmp_path):
    spec = tmp_path / "spec"
    fit = {"curve": {"contact_v": [0.05, 0.5, 2.5, 4.5, 4.95], "sink_a": [0.2e-3, 1.5e-3, 1.5e-3, 1.5e-3, 1.5e-3],
                     "source_a": [1.5e-3, 1.5e-3, 1.5e-3, 1.5e-3, 0.2e-3]}}
    for corner in plot_datasheet.CORNERS:
        (spec / "model" / corner).mkdir(parents=True)
        (spec / "model" / corner / "model_fit.json").write_text(json.dumps(fit))
        (spec / "loop" / corner).mkdir(parents=True)
        (spec / "loop" / corner / "loop_gain.txt").write_text((CASES / "loop_gain.txt").read_text())
    (spec / "pulse" / "tt").mkdir(parents=True)
    (spec / "pulse" / "tt" / "pulse_contact.txt").write_text((CASES / "pulse_contact.txt").read_text())
    (spec / "pulse" / "tt" / "pulse_timing.txt").write_text(timing_rows())
    (spec / "linearity" / "tt_sample_1").mkdir(parents=True)
    (spec / "linearity" / "tt_sample_1" / "linearity.txt").write_text((CASES / "linearity_bump.txt").read_text())
    plot_datasheet.main([str(spec), str(tmp_path / "images")])
    for name in ("current_vs_contact", "biphasic_pulse", "pulse_timing", "inl_dnl", "loop_gain"):
        assert (tmp_path / "images" / f"{name}.png").stat().st_size > 1000


def test_run_without_pulse_waveform_fails(tmp_path):
    spec = tmp_path / "spec"
    (spec / "pulse" / "tt").mkdir(parents=True)
    with pytest.raises(FileNotFoundError):
        plot_datasheet.plot_pulse(spec, tmp_path / "pulse.png")


def test_run_without_timing_waveform_fails(tmp_path):
    spec = tmp_path / "spec"
    (spec / "pulse" / "tt").mkdir(parents=True)
    with pytest.raises(FileNotFoundError):
        plot_datasheet.plot_timing(spec, tmp_path / "timing.png")
