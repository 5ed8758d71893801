import json
import math

import pytest

from model import bench
from model import felstim_model as fm
from model import record

CONVERTER = {"sense_ohm": 206.7, "loop_gain": math.inf, "offset_v": 0.0, "zout_ohm": 1e9, "triode_ohm": 240.0}
SWITCHES = {"sa_ohm": 25.0, "sc_ohm": 20.0, "rh_ohm": 30.0, "rl_ohm": 35.0}
DROOPS = {"sink": -20e-3, "source": 5e-3}
FULL_SCALE_A = 0.31 / 206.7
ELECTRODE_OHM = 1e3 + 10e3 * (1 - math.exp(-0.09))   # volts per ampere after 90 us


def write_fit(folder, corner, ladder_v, hold_error_v=0.0, converter=CONVERTER, switches=SWITCHES, droops=DROOPS):
    fit = {"corner": corner, "vdd": 5.0, "switches": switches, "droop_v_per_s": droops,
           "sides": {name: {"ladder_v": ladder_v, "hold_error_v": hold_error_v, "converter": converter}
                     for name in ("sink", "source")}}
    (folder / corner).mkdir(parents=True)
    (folder / corner / "model_fit.json").write_text(json.dumps(fit))


def ideal_ladder():
    return [code * fm.STEP_V for code in range(fm.CODES)]


# RECORD
def test_ideal_ladder_meets_with_no_error(tmp_path):
    write_fit(tmp_path, "tt", ideal_ladder())
    rows, transfers = record.record(record.load_fits(tmp_path))
    assert [row["met"] for row in rows] == [True, True]
    assert rows[0]["full_scale_ma"] == pytest.approx(1.4998, abs=0.0001)
    assert rows[0]["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert transfers[("tt", "sink")][1] == pytest.approx(0.010 / 206.7)


def test_bump_past_half_an_lsb_is_not_met_and_keeps_its_sign(tmp_path):
    low, high = ideal_ladder(), ideal_ladder()
    low[16] -= 0.6 * fm.STEP_V
    high[16] += 0.6 * fm.STEP_V
    write_fit(tmp_path, "ss_cold", low)
    write_fit(tmp_path, "ff_hot", high)
    rows, _ = record.record(record.load_fits(tmp_path))
    inl = {row["corner"]: row["inl_lsb"] for row in rows}
    assert inl["ss_cold"] == pytest.approx(-0.6)
    assert inl["ff_hot"] == pytest.approx(0.6)
    assert not any(row["met"] for row in rows)


def test_corners_in_their_usual_order(tmp_path):
    for corner in ("ff_hot", "tt", "ss_cold"):
        write_fit(tmp_path, corner, ideal_ladder())
    assert list(record.load_fits(tmp_path)) == ["tt", "ss_cold", "ff_hot"]


def test_document_says_not_met(tmp_path):
    ladder = ideal_ladder()
    ladder[8] += 0.6 * fm.STEP_V
    write_fit(tmp_path / "fits", "tt", ladder)
    fits = record.load_fits(tmp_path / "fits")
    rows, transfers = record.record(fits)
    assert not record.write(fits, rows, transfers, tmp_path / "record.rst", "make record", "abc1234")
    text = (tmp_path / "record.rst").read_text()
    assert "does not meet" in text and "not met" in text and "abc1234" in text


def test_no_fit_fails(tmp_path):
    with pytest.raises(ValueError):
        record.load_fits(tmp_path)


def test_garbled_fit_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "model_fit.json").write_text('{"corner": "tt", "sides": ')
    with pytest.raises(json.JSONDecodeError):
        record.load_fits(tmp_path)


def test_short_ladder_fails(tmp_path):
    write_fit(tmp_path, "tt", ideal_ladder()[:31])
    with pytest.raises(ValueError):
        record.record(record.load_fits(tmp_path))


# COMPLIANCE, GANG AND HOLDS
def test_each_side_takes_its_own_switches(tmp_path):
    write_fit(tmp_path, "tt", ideal_ladder())
    rows = {row["side"]: row for row in record.contact_rows(record.load_fits(tmp_path))}
    assert rows["sink"]["edge_v"] == pytest.approx(0.98 * FULL_SCALE_A * 260.0)
    assert rows["source"]["edge_v"] == pytest.approx(0.98 * FULL_SCALE_A * 265.0)
    assert rows["sink"]["compliance_v"] == pytest.approx(5.0 - 0.98 * FULL_SCALE_A * 290.0)
    assert rows["source"]["compliance_v"] == pytest.approx(5.0 - 0.98 * FULL_SCALE_A * 300.0)
    assert rows["sink"]["met"] and rows["source"]["met"]


def test_contact_edge_past_the_range_is_not_met(tmp_path):
    write_fit(tmp_path / "fits", "tt", ideal_ladder(), converter={**CONVERTER, "triode_ohm": 600.0})
    fits = record.load_fits(tmp_path / "fits")
    assert not any(row["met"] for row in record.contact_rows(fits))
    rows, transfers = record.record(fits)
    assert not record.write(fits, rows, transfers, tmp_path / "record.rst", "make record", "abc1234")
    assert "does not keep" in (tmp_path / "record.rst").read_text()


def test_gang_margin_grows_with_the_contacts(tmp_path):
    write_fit(tmp_path, "tt", ideal_ladder())
    rows = [row for row in record.gang_rows(record.load_fits(tmp_path)) if row["side"] == "sink"]
    assert [row["contacts"] for row in rows] == list(record.GANGS)
    single = 5.0 - 0.98 * FULL_SCALE_A * (240.0 + 30.0 + 20.0 + ELECTRODE_OHM)
    assert rows[0]["margin_v"] == pytest.approx(single, rel=1e-3)
    # 1 Gohm of output impedance about mid-swing
    loop_node = 5.0 - FULL_SCALE_A * (30.0 + 20.0 + ELECTRODE_OHM)
    assert rows[0]["programmed_pct"] == pytest.approx(100 * (loop_node - 2.5) / 1e9 / FULL_SCALE_A, rel=1e-3)
    assert rows[0]["margin_v"] < rows[1]["margin_v"] < rows[2]["margin_v"] < rows[3]["margin_v"]


def test_held_error_before_each_refresh_of_the_train(tmp_path):
    write_fit(tmp_path, "tt", ideal_ladder())
    droops, refreshes, train = record.hold_rows(record.load_fits(tmp_path))
    assert refreshes == [pytest.approx(t * 1e-3) for t in (0.5, 1.3, 2.2, 3.0)]
    assert train[("tt", "sink")] == [pytest.approx(e) for e in (-10.0, -16.0, -18.0, -16.0)]
    assert train[("tt", "source")][0] == pytest.approx(2.5)
    assert train[("tt", "source")][1] == pytest.approx(4.0 + 2.5 * 0.2 ** 4)
    sink = next(row for row in droops if row["side"] == "sink")
    assert sink["droop_uv_ms"] == pytest.approx(-20.0)
    assert sink["refreshed_uv"] == pytest.approx(-16.0)
    assert sink["unrefreshed_uv"] == pytest.approx(-20.0)


def test_fit_without_switches_fails(tmp_path):
    write_fit(tmp_path, "tt", ideal_ladder(), switches={"sa_ohm": 25.0})
    with pytest.raises(KeyError):
        record.contact_rows(record.load_fits(tmp_path))


def test_garbled_droop_fails(tmp_path):
    write_fit(tmp_path, "tt", ideal_ladder(), droops={"sink": "fast", "source": 5e-3})
    with pytest.raises((TypeError, ValueError)):
        record.hold_rows(record.load_fits(tmp_path))


# BENCH FIT
def converter_figures():
    figures = {}
    for side, offset in (("sink", 0.1), ("source", 0.2)):
        figures[f"held_{side}_high_mv"] = 310.0
        figures[f"sense_{side}_high_mv"] = 310.0 - offset
        figures[f"held_{side}_low_mv"] = 160.0
        figures[f"sense_{side}_low_mv"] = 160.0 - offset
        figures[f"forced_{side}_mv"] = 310.05
        figures[f"zout_{side}_mohm"] = 1000.0
    return figures


def test_each_side_takes_its_own_rail_and_sign():
    vdd = 5.0
    contact = [0.05, 0.1, 2.5, 4.9, 4.95]
    sink = [0.25e-3, 0.5e-3, 1.5e-3, 1.5e-3, 1.5e-3]
    source = [-1.5e-3, -1.5e-3, -1.5e-3, -0.4e-3, -0.2e-3]
    # loop nodes 20 ohm of switch inside the contact
    sink_node = [v - 20.0 * i for v, i in zip(contact, sink)]
    source_node = [v - 20.0 * i for v, i in zip(contact, source)]
    curve = [[0.0] * 5, contact, sink, source, sink_node, source_node]
    ladder = ideal_ladder()
    sink_side = bench.fit_side("sink", ladder, 0.3101, converter_figures(), curve, vdd)
    source_side = bench.fit_side("source", ladder, 0.3098, converter_figures(), curve, vdd)
    assert sink_side.converter.triode_ohm == pytest.approx(0.135 / 0.75e-3)
    assert source_side.converter.triode_ohm == pytest.approx(0.138 / 0.6e-3)
    assert sink_side.converter.offset_v == pytest.approx(0.0001)
    assert source_side.converter.offset_v == pytest.approx(0.0002)
    assert sink_side.hold_error_v == pytest.approx(0.0001)
    assert source_side.hold_error_v == pytest.approx(-0.0002)
    assert sink_side.converter.sense_ohm == pytest.approx(206.7)


def test_gang_takes_each_side_its_own_switches():
    side = fm.Side(ladder_v=tuple(ideal_ladder()), hold_error_v=0.0, converter=fm.Converter(**CONVERTER))
    gang_ohm = (20.0 + ELECTRODE_OHM) / 3
    sink = bench.describe_gang("sink", side, 5.0, SWITCHES)
    source = bench.describe_gang("source", side, 5.0, SWITCHES)
    assert sink["gang_margin_sink_v"] == pytest.approx(5.0 - 0.98 * FULL_SCALE_A * (270.0 + gang_ohm), rel=1e-4)
    gang_ohm = (25.0 + ELECTRODE_OHM) / 3
    assert source["gang_margin_source_v"] == pytest.approx(5.0 - 0.98 * FULL_SCALE_A * (275.0 + gang_ohm),
                                                           rel=1e-4)
    loop_node = 5.0 - FULL_SCALE_A * (30.0 + (20.0 + ELECTRODE_OHM) / 3)
    assert sink["gang_total_sink_pct"] == pytest.approx(100 * (loop_node - 2.5) / 1e9 / FULL_SCALE_A, rel=1e-3)


def test_refreshed_droop_of_each_hold():
    holds = bench.holds_of(DROOPS)
    assert holds["sink"].left == 0.0
    assert holds["source"].left == pytest.approx(0.2 ** 4)
    assert bench.describe_hold("sink", holds["sink"])["droop_refreshed_sink_uv"] == pytest.approx(-16.0)
    # 4 uV a refresh interval, and 0.16% of the error carried into the next
    assert bench.describe_hold("source", holds["source"])["droop_refreshed_source_uv"] == pytest.approx(
        4.0 / (1 - 0.2 ** 4), rel=1e-6)
