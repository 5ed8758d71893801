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


# COMPLIANCE WITH THE SWITCHES
def test_series_switch_moves_the_knee_and_the_compliance():
    converter = ideal_converter(sense_ohm=310.0, zout_ohm=1e12, triode_ohm=1000.0)
    assert converter.knee_v(0.31, 100.0) == pytest.approx(1.1)
    assert converter.current_at(0.31, 0.7, 2.5, 100.0) == pytest.approx(0.7 / 1100.0)
    assert converter.compliance_pct(0.31, 0.7, 4.3, 2.5, 100.0) == pytest.approx(100.0 * 0.4 / 1.1, rel=1e-6)


def test_edge_on_the_triode_branch_counts_the_switch():
    converter = ideal_converter(sense_ohm=310.0, zout_ohm=1e12, triode_ohm=200.0)
    assert converter.edge_v(0.31, 2.5) == pytest.approx(0.98e-3 * 200.0, rel=1e-6)
    assert converter.edge_v(0.31, 2.5, 40.0) == pytest.approx(0.98e-3 * 240.0, rel=1e-6)
    assert converter.current_at(0.31, converter.edge_v(0.31, 2.5, 40.0), 2.5, 40.0) == pytest.approx(
        0.98 * converter.current_at(0.31, 2.5, 2.5, 40.0), rel=1e-9)


def test_edge_on_the_impedance_branch():
    converter = ideal_converter(sense_ohm=310.0, zout_ohm=1e4, triode_ohm=1.0)
    # 2% of 1 mA across 10 kohm is 0.2 V below mid-swing
    assert converter.edge_v(0.31, 2.5) == pytest.approx(2.3, rel=1e-6)


def test_compliance_voltage_takes_both_switches_off_the_supply():
    converter = ideal_converter(sense_ohm=310.0, zout_ohm=1e12, triode_ohm=200.0)
    assert fm.compliance_v(converter, 0.31, 5.0, 2.5, 40.0, 30.0) == pytest.approx(5.0 - 0.98e-3 * 270.0)
    assert fm.compliance_v(converter, 0.31, 5.0, 2.5, 30.0, 40.0) == pytest.approx(5.0 - 0.98e-3 * 270.0)


def test_negative_series_resistance_fails():
    with pytest.raises(ValueError):
        ideal_converter().current_at(0.31, 0.5, 2.5, -10.0)


# GANG
def electrode(access_ohm=1e3, faradaic_ohm=10e3, double_layer_f=100e-9):
    return fm.Electrode(access_ohm=access_ohm, faradaic_ohm=faradaic_ohm, double_layer_f=double_layer_f)


def test_electrode_voltage_at_the_end_of_a_phase():
    # 1.5 mA for 90 us into 1 kohm and 10 kohm parallel to 100 nF
    assert fm.SPECIFICATION_LOAD.voltage(1.5e-3, 90e-6) == pytest.approx(
        1.5e-3 * (1e3 + 10e3 * (1 - math.exp(-0.09))), rel=1e-12)
    assert fm.SPECIFICATION_LOAD.voltage(1.5e-3, 90e-6) == pytest.approx(2.791, abs=0.001)


def test_one_contact_carries_the_total_through_its_switch_and_electrode():
    currents, gang_v = fm.gang_share(1.5e-3, [(35.0, fm.SPECIFICATION_LOAD)], 90e-6)
    assert currents == [pytest.approx(1.5e-3)]
    assert gang_v == pytest.approx(1.5e-3 * 35.0 + fm.SPECIFICATION_LOAD.voltage(1.5e-3, 90e-6), rel=1e-3)


def test_equal_contacts_share_equally():
    currents, gang_v = fm.gang_share(1.5e-3, [(35.0, fm.SPECIFICATION_LOAD)] * 3, 90e-6)
    assert currents == [pytest.approx(0.5e-3, rel=1e-9)] * 3
    assert gang_v == pytest.approx(0.5e-3 * 35.0 + fm.SPECIFICATION_LOAD.voltage(0.5e-3, 90e-6), rel=1e-3)


def test_phase_start_divides_by_switch_and_access_in_either_order():
    low, high = (20.0, electrode(access_ohm=80.0)), (50.0, electrode(access_ohm=250.0))
    currents, gang_v = fm.gang_share(1e-3, [low, high], 0.0)
    assert currents == [pytest.approx(0.75e-3), pytest.approx(0.25e-3)]
    assert gang_v == pytest.approx(0.075)
    assert fm.gang_share(1e-3, [high, low], 0.0)[0] == [pytest.approx(0.25e-3), pytest.approx(0.75e-3)]


def test_long_phase_divides_by_the_whole_path_in_either_order():
    near, far = (0.0, electrode(faradaic_ohm=10e3)), (0.0, electrode(faradaic_ohm=20e3))
    currents, _ = fm.gang_share(1e-3, [near, far], 0.1)
    assert currents == [pytest.approx(21 / 32 * 1e-3, rel=1e-4), pytest.approx(11 / 32 * 1e-3, rel=1e-4)]
    swapped, _ = fm.gang_share(1e-3, [far, near], 0.1)
    assert swapped == [pytest.approx(11 / 32 * 1e-3, rel=1e-4), pytest.approx(21 / 32 * 1e-3, rel=1e-4)]


def test_small_double_layer_charges_first_and_sheds_current():
    large, small = (0.0, electrode(double_layer_f=100e-9)), (0.0, electrode(double_layer_f=10e-9))
    currents, _ = fm.gang_share(1.5e-3, [large, small], 90e-6)
    assert currents[0] > 0.75e-3 > currents[1]
    assert sum(currents) == pytest.approx(1.5e-3)
    assert fm.gang_share(1.5e-3, [small, large], 90e-6)[0] == [pytest.approx(currents[1]),
                                                               pytest.approx(currents[0])]


def test_gang_total_and_margin():
    converter = ideal_converter(sense_ohm=310.0, zout_ohm=1e12, triode_ohm=200.0)
    paths = [(0.0, electrode(access_ohm=2e3))] * 2
    # 1 kohm of gang and 30 ohm of return switch
    assert fm.gang_total(converter, 0.31, 5.0, 2.5, 30.0, paths, 0.0) == pytest.approx(1e-3, rel=1e-6)
    assert fm.gang_margin_v(converter, 0.31, 5.0, 2.5, 30.0, paths, 0.0) == pytest.approx(5.0 - 0.98e-3 * 1230.0)
    # 3 V of load, more than half the supply, still within 2% at 5 V
    heavy = [(0.0, electrode(access_ohm=2770.0))]
    assert fm.gang_total(converter, 0.31, 5.0, 2.5, 30.0, heavy, 0.0) == pytest.approx(1e-3, rel=1e-6)
    assert fm.gang_margin_v(converter, 0.31, 5.0, 2.5, 30.0, heavy, 0.0) == pytest.approx(5.0 - 0.98e-3 * 3000.0)
    # out of compliance, the output device fully on
    assert fm.gang_total(converter, 0.31, 1.0, 0.5, 30.0, paths, 0.0) == pytest.approx(1.0 / 1230.0)


def test_gang_total_against_the_programmed_current_has_its_sign():
    converter = ideal_converter(sense_ohm=310.0, zout_ohm=1e12, triode_ohm=200.0)
    total = fm.gang_total(converter, 0.31, 1.0, 0.5, 30.0, [(0.0, electrode(access_ohm=1e3))], 0.0)
    assert fm.error_pct(total, 1e-3) == pytest.approx(100.0 * (1.0 / 1.23 - 1.0))


@pytest.mark.parametrize("paths", [[], [("abc", fm.SPECIFICATION_LOAD)], [(-1.0, fm.SPECIFICATION_LOAD)],
                                   [(35.0, None)], [(math.nan, fm.SPECIFICATION_LOAD)]])
def test_missing_or_garbled_gang_fails(paths):
    with pytest.raises(ValueError):
        fm.gang_share(1.5e-3, paths, 90e-6)


@pytest.mark.parametrize("values", [(1e3, -10e3, 100e-9), (0.0, 10e3, 100e-9), (1e3, 10e3, math.inf),
                                    (1e3, 10e3, "100n")])
def test_garbled_electrode_fails(values):
    with pytest.raises(ValueError):
        fm.Electrode(*values)


def test_negative_phase_width_fails():
    with pytest.raises(ValueError):
        fm.gang_share(1.5e-3, [(35.0, fm.SPECIFICATION_LOAD)], -1e-6)


# HOLD REFRESH
def test_flying_refresh_leaves_a_fifth_a_cycle():
    assert fm.flying_left(6e-12, 24e-12) == pytest.approx(0.2 ** 4)
    assert fm.flying_left(24e-12, 6e-12) == pytest.approx(0.8 ** 4)
    assert fm.flying_left(6e-12, 24e-12, cycles=16) == pytest.approx(0.2 ** 16)


@pytest.mark.parametrize("capacitances", [(0.0, 24e-12), (6e-12, -24e-12)])
def test_flying_refresh_without_capacitance_fails(capacitances):
    with pytest.raises(ValueError):
        fm.flying_left(*capacitances)


def test_idle_driver_is_refreshed_on_age():
    assert fm.refresh_times([], 3.3e-3) == [pytest.approx(t * 1e-3) for t in (0.8, 1.6, 2.4, 3.2)]


def test_pulse_refreshes_at_its_end_and_delays_the_age_refresh():
    pulses = [(0.3e-3, 0.5e-3), (2.0e-3, 2.2e-3)]
    expected = [pytest.approx(t * 1e-3) for t in (0.5, 1.3, 2.2, 3.0)]
    assert fm.refresh_times(pulses, 3.0e-3) == expected
    assert fm.refresh_times(pulses[::-1], 3.0e-3) == expected


def test_pulse_after_the_age_refresh_comes_second():
    assert fm.refresh_times([(0.9e-3, 1.1e-3)], 2.0e-3) == [pytest.approx(t * 1e-3) for t in (0.8, 1.1, 1.9)]


@pytest.mark.parametrize("pulses", [[(0.5e-3, 0.3e-3)], [(-0.1e-3, 0.1e-3)],
                                    [(0.3e-3, 0.5e-3), (0.4e-3, 0.6e-3)]])
def test_garbled_pulses_fail(pulses):
    with pytest.raises(ValueError):
        fm.refresh_times(pulses, 3e-3)


def test_held_error_grows_with_age_and_restarts_at_each_refresh():
    sink = fm.Hold(droop_v_per_s=-20e-3, left=0.0)   # -20 uV/ms
    flying = fm.Hold(droop_v_per_s=-20e-3, left=0.2 ** 4)
    assert fm.held_error_v(sink, [0.8e-3], 0.5e-3) == pytest.approx(-10e-6)
    assert fm.held_error_v(sink, [0.8e-3], 1.0e-3) == pytest.approx(-4e-6)
    assert fm.held_error_v(flying, [0.8e-3], 1.0e-3) == pytest.approx(-16e-6 * 0.0016 - 4e-6)


def test_worst_held_error_takes_the_longest_age_in_either_order():
    falling, rising = fm.Hold(droop_v_per_s=-20e-3, left=0.0), fm.Hold(droop_v_per_s=20e-3, left=0.0)
    assert fm.worst_held_error_v(falling, [0.5e-3, 1.3e-3], 1.5e-3) == pytest.approx(-16e-6)
    assert fm.worst_held_error_v(falling, [0.8e-3, 1.3e-3], 1.5e-3) == pytest.approx(-16e-6)
    assert fm.worst_held_error_v(rising, [0.8e-3, 1.3e-3], 1.5e-3) == pytest.approx(16e-6)
    # with no refresh the error runs on to the refusal age
    assert fm.worst_held_error_v(falling, [], fm.REFUSAL_AGE_S) == pytest.approx(-20e-6)


@pytest.mark.parametrize("values", [(math.nan, 0.0), (-20e-3, 1.0), (-20e-3, -0.1)])
def test_garbled_hold_fails(values):
    with pytest.raises(ValueError):
        fm.Hold(*values)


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
