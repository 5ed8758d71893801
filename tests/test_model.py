import math
import subprocess

import pytest

from model import felstim_model as fm
from model import spice

CASES = "tests/cases"


def ideal_converter(sense_ohm=206.7, zout_ohm=1e9, triode_ohm=100.0):
    return fm.Converter(sense_ohm=sense_ohm, loop_gain=math.inf, offset_v=0.0,
                        zout_ohm=zout_ohm, triode_ohm=triode_ohm)


# CONVERTER
def test_full_scale_current_is_held_voltage_over_sense_resistor():
    assert ideal_converter().current(0.310) == pytest.approx(1.4998e-3, abs=0.0001e-3)


def test_offset_past_the_held_voltage_gives_no_current():
    converter = fm.Converter(sense_ohm=200.0, loop_gain=math.inf, offset_v=0.001,
                             zout_ohm=1e9, triode_ohm=100.0)
    assert converter.current(0.0005) == 0.0
    assert converter.current(0.0015) == pytest.approx(0.0005 / 200.0)


def test_finite_gain_and_offset_lower_the_current():
    converter = fm.Converter(sense_ohm=200.0, loop_gain=999.0, offset_v=0.002,
                             zout_ohm=1e9, triode_ohm=100.0)
    assert converter.current(0.302) == pytest.approx(0.300 * 0.999 / 200.0, rel=1e-9)


def test_loop_fit_returns_gain_and_offset_in_either_order():
    gain, offset = 1000.0, 0.001
    def sense(held):
        return (held - offset) * gain / (1 + gain)
    for arguments in ((0.31, sense(0.31), 0.16, sense(0.16)), (0.16, sense(0.16), 0.31, sense(0.31))):
        fitted_gain, fitted_offset = fm.fit_loop(*arguments)
        assert fitted_gain == pytest.approx(gain, rel=1e-6)
    high_first = fm.fit_loop(0.31, sense(0.31), 0.16, sense(0.16))
    assert high_first[1] == pytest.approx(offset, abs=1e-9)


def test_loop_fit_past_unity_slope_takes_infinite_gain():
    gain, offset = fm.fit_loop(0.31, 0.30995, 0.16, 0.159949)
    assert math.isinf(gain)
    assert offset == pytest.approx(0.00005, abs=1e-9)


@pytest.mark.parametrize("arguments", [(0.31, 0.31, 0.31, 0.31), (0.31, 0.0, 0.16, 0.1), (0.31, 0.62, 0.16, 0.16)])
def test_loop_fit_refuses_what_no_regulating_loop_gives(arguments):
    with pytest.raises(ValueError):
        fm.fit_loop(*arguments)


def test_triode_resistance_from_points_below_the_knee():
    headroom = [0.05, 0.10, 0.50, 1.00]
    current = [0.25e-3, 0.50e-3, 1.5e-3, 1.5e-3]
    assert fm.fit_triode(headroom, current, 1.5e-3) == pytest.approx(200.0)


def test_triode_fit_without_a_point_below_the_knee_fails():
    with pytest.raises(ValueError):
        fm.fit_triode([0.5, 1.0], [1.5e-3, 1.5e-3], 1.5e-3)


def test_compliance_from_output_impedance():
    converter = ideal_converter(sense_ohm=310.0, zout_ohm=1e6, triode_ohm=100.0)
    # 1 mA at mid-swing; 1.8 V less headroom at 0.7 V moves 1.8 uA
    assert converter.compliance_pct(0.31, 0.7, 4.3, 2.5) == pytest.approx(0.18, rel=1e-6)


def test_compliance_below_the_triode_knee():
    converter = ideal_converter(sense_ohm=310.0, zout_ohm=1e12, triode_ohm=1000.0)
    assert converter.knee_v(0.31) == pytest.approx(1.0)
    assert converter.current_at(0.31, 0.7, 2.5) == pytest.approx(0.7e-3)
    assert converter.compliance_pct(0.31, 0.7, 4.3, 2.5) == pytest.approx(30.0, rel=1e-6)


# WHOLE SIDE
def test_side_with_ideal_blocks_has_no_gain_error():
    ladder = tuple(code * fm.STEP_V for code in range(fm.CODES))
    side = fm.Side(ladder_v=ladder, hold_error_v=0.0, converter=ideal_converter())
    assert side.gain_error_pct() == pytest.approx(0.0, abs=1e-9)
    assert side.current(31) == pytest.approx(1.4998e-3, abs=0.0001e-3)


def test_hold_error_adds_to_the_ladder():
    ladder = tuple(code * fm.STEP_V for code in range(fm.CODES))
    side = fm.Side(ladder_v=ladder, hold_error_v=0.00310, converter=ideal_converter())
    assert side.gain_error_pct() == pytest.approx(1.0, rel=1e-6)


def test_error_against_reference_has_the_model_sign():
    assert fm.error_pct(1.01, 1.0) == pytest.approx(1.0)
    assert fm.error_pct(0.99, 1.0) == pytest.approx(-1.0)


# CHARGE BALANCE AND NOISE
def test_imbalance_of_unequal_sides_in_either_order():
    assert fm.imbalance_pct(1.5e-3, 1.47e-3, 90e-6, 90e-6) == pytest.approx(2.0)
    assert fm.imbalance_pct(1.47e-3, 1.5e-3, 90e-6, 90e-6) == pytest.approx(2.0408, rel=1e-4)


def test_worst_imbalance_takes_the_timing_against_the_gain_difference():
    worst = fm.worst_imbalance_pct(1.5e-3, 1.47e-3, 90e-6, 0.1e-6)
    expected = 100 * (1.5e-3 * 90.1e-6 - 1.47e-3 * 89.9e-6) / (1.5e-3 * 90.1e-6)
    assert worst == pytest.approx(expected)
    swapped = fm.worst_imbalance_pct(1.47e-3, 1.5e-3, 90e-6, 0.1e-6)
    assert swapped == pytest.approx(100 * (1.5e-3 * 90.1e-6 - 1.47e-3 * 89.9e-6) / (1.47e-3 * 89.9e-6))


def test_sampled_noise_of_ten_picofarads():
    assert fm.sampled_noise_v(10e-12, 27.0) == pytest.approx(20.35e-6, rel=1e-3)


def test_noise_terms_add_in_power():
    assert fm.combined_rms(3.0, 4.0) == pytest.approx(5.0)


# NGSPICE OUTPUT
def test_figures_read_print_and_meas_lines():
    text = ("held_sink_mv = 3.0999997622e+02\n"
            "cathodic            =  1.494581e-03 from=  6.1e-05 to=  6.3e-05\n"
            "anodic = -1.49e-03\n")
    values = spice.figures(text, ["held_sink_mv", "cathodic", "anodic"])
    assert values == {"held_sink_mv": pytest.approx(309.99997622), "cathodic": pytest.approx(1.494581e-3),
                      "anodic": pytest.approx(-1.49e-3)}


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="dac_31"):
        spice.figures("dac_30 = 299.7\n", ["dac_30", "dac_31"])


@pytest.mark.parametrize("value", ["abc", "nan", "inf"])
def test_garbled_figure_fails(value):
    with pytest.raises(ValueError):
        spice.figures(f"dac_31 = {value}\n", ["dac_31"])


def test_curve_columns():
    time, contact, sink, source = spice.read_columns(f"{CASES}/model_curve.txt", 3)
    assert time == [0.0, 1e-3, 2e-3]
    assert contact == [2.5, 2.3, 2.05]
    assert sink[2] == pytest.approx(1.4989898593e-3)
    assert source[0] == pytest.approx(-1.4991232257e-3)


@pytest.mark.parametrize("case", ["model_curve_garbled.txt", "model_curve_short.txt", "model_curve_empty.txt"])
def test_broken_curve_fails(case):
    with pytest.raises(ValueError):
        spice.read_columns(f"{CASES}/{case}", 3)


def test_missing_curve_fails():
    with pytest.raises(FileNotFoundError):
        spice.read_columns(f"{CASES}/no_such_curve.txt", 3)


def test_ngspice_error_in_the_log_fails(tmp_path):
    log = open(tmp_path / "run.log", "w")
    log.write("Error: unknown subckt: x1 a b dac_r2r\n")
    with pytest.raises(RuntimeError, match="unknown subckt"):
        spice.finish(subprocess.Popen(["true"]), log, tmp_path, 10)


def test_ngspice_exit_status_fails(tmp_path):
    log = open(tmp_path / "run.log", "w")
    with pytest.raises(RuntimeError, match="exited"):
        spice.finish(subprocess.Popen(["false"]), log, tmp_path, 10)
