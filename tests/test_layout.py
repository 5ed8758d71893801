import importlib.util
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


core = load("driver_core_layout", "layout/driver_core.py")
plot = load("plot_layout", "scripts/plot_layout.py")


# SHEET RESISTANCE
def test_highest_sheet_resistance_of_each_layer():
    sheet = core.highest_sheet_resistance(CASES / "rc_corners")
    assert sheet == pytest.approx({"met1": 0.145, "met2": 0.140, "met3": 0.056, "met4": 0.056})


def test_corner_without_a_metal_fails():
    with pytest.raises(SystemExit):
        core.highest_sheet_resistance(CASES / "rc_corners_short")


def test_garbled_sheet_resistance_fails():
    with pytest.raises(SystemExit):
        core.highest_sheet_resistance(CASES / "rc_corners_garbled")


def test_missing_corner_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        core.highest_sheet_resistance(tmp_path / "none")


# STRAP RESISTANCE
def test_strap_of_two_squares():
    assert core.strap_resistance({"met1": 0.125}, ["met1"], 10.0, 5.0) == pytest.approx(0.25)


def test_parallel_layers_halve_the_strap():
    sheet = {"met1": 0.125, "met2": 0.125}
    assert core.strap_resistance(sheet, ["met1", "met2"], 10.0, 5.0) == pytest.approx(0.125)


def test_unequal_layers_in_both_orders():
    sheet = {"met1": 0.1, "met2": 0.2}
    forward = core.strap_resistance(sheet, ["met1", "met2"], 10.0, 5.0)
    backward = core.strap_resistance(sheet, ["met2", "met1"], 10.0, 5.0)
    assert forward == pytest.approx(2.0 / 15.0)
    assert backward == pytest.approx(forward)


def test_length_and_width_are_not_swapped():
    assert core.strap_resistance({"met1": 0.125}, ["met1"], 5.0, 10.0) == pytest.approx(0.0625)


# LAYOUT PLOT
def rectangle_gds(path, x1, y1):
    library = gdstk.Library("case", unit=1e-6, precision=1e-9)
    cell = library.new_cell("case")
    cell.add(gdstk.rectangle((0, 0), (x1, y1), layer=68, datatype=20))
    library.write_gds(path)


def test_plot_shows_the_cell_extent(tmp_path):
    rectangle_gds(tmp_path / "case.gds", 10.0, 20.0)
    extent = plot.main(tmp_path / "case.gds", tmp_path / "case.png")
    assert extent == pytest.approx((0.0, 0.0, 10.0, 20.0))
    assert (tmp_path / "case.png").stat().st_size > 0


def test_plot_of_missing_file_fails(tmp_path):
    with pytest.raises(Exception):
        plot.main(tmp_path / "none.gds", tmp_path / "none.png")


def test_plot_of_garbled_file_fails(tmp_path):
    (tmp_path / "garbled.gds").write_bytes(b"not a gds stream")
    with pytest.raises(Exception):
        plot.main(tmp_path / "garbled.gds", tmp_path / "garbled.png")
