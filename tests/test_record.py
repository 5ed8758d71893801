import json
import math

import pytest

from model import bench
from model import felstim_model as fm
from model import record

CONVERTER = {"sense_ohm": 206.7, "loop_gain": math.inf, "offset_v": 0.0, "zout_ohm": 1e9, "triode_ohm": 240.0}


def write_fit(folder, corner, ladder_v, hold_error_v=0.0):
    fit = {"corner": corner, "sides": {name: {"ladder_v": ladder_v, "hold_error_v": hold_error_v,
                                              "converter": CONVERTER} for name in ("sink", "source")}}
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
    curve = [[0.0] * 5, contact, sink, source]
    ladder = ideal_ladder()
    sink_side = bench.fit_side("sink", ladder, 0.3101, converter_figures(), curve, vdd)
    source_side = bench.fit_side("source", ladder, 0.3098, converter_figures(), curve, vdd)
    assert sink_side.converter.triode_ohm == pytest.approx(0.15 / 0.75e-3)
    assert source_side.converter.triode_ohm == pytest.approx(0.15 / 0.6e-3)
    assert sink_side.converter.offset_v == pytest.approx(0.0001)
    assert source_side.converter.offset_v == pytest.approx(0.0002)
    assert sink_side.hold_error_v == pytest.approx(0.0001)
    assert source_side.hold_error_v == pytest.approx(-0.0002)
    assert sink_side.converter.sense_ohm == pytest.approx(206.7)
