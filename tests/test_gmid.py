import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import gmid  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_subthreshold_slope_gives_its_gm_id():
    # ID = I0 exp(VGS / (n UT)) has gm/ID = 1 / (n UT) everywhere
    slope = 1.4 * 0.02585
    vgs = np.linspace(0.0, 0.3, 301)
    current = 1e-9 * np.exp(vgs / slope)
    rows = gmid.gm_id_rows(vgs, current, current * 1.01, 10.0, 0.05)
    middle = rows[150]
    assert middle["gm_id"] == pytest.approx(1 / slope, rel=1e-3)
    assert middle["id_w_a_per_um"] == pytest.approx(current[150] / 10.0)


def test_square_law_gives_two_over_overdrive():
    vth = 0.8
    vgs = np.linspace(1.0, 2.0, 201)
    current = 1e-4 * (vgs - vth) ** 2
    rows = gmid.gm_id_rows(vgs, current, current, 10.0, 0.05)
    # at VGS 1.5 V the overdrive is 0.7 V, so gm/ID is 2/0.7
    assert rows[100]["vgs"] == 1.5
    assert rows[100]["gm_id"] == pytest.approx(2 / 0.7, rel=1e-3)
    assert math.isnan(rows[100]["gm_gds"])


def test_intrinsic_gain_from_the_second_sweep():
    vgs = np.linspace(1.0, 2.0, 101)
    current = 1e-4 * (vgs - 0.8) ** 2
    # gds is 1% of the current a volt, so gm/gds = (2/Vov) / 0.01
    rows = gmid.gm_id_rows(vgs, current, current * (1 + 0.01 * 0.05), 10.0, 0.05)
    assert rows[50]["gm_gds"] == pytest.approx(200 / 0.7, rel=1e-2)


def test_falling_vgs_fails():
    vgs = np.linspace(2.0, 1.0, 11)
    current = np.linspace(1e-3, 1e-4, 11)
    with pytest.raises(gmid.SweepError):
        gmid.gm_id_rows(vgs, current, current, 10.0, 0.05)


def test_garbled_sweep_file_fails():
    with pytest.raises(gmid.SweepError):
        gmid.read_sweep(CASES / "gmid_garbled.txt")


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(OSError):
        gmid.read_sweep(tmp_path / "absent.txt")


def test_every_sweep_has_its_own_deck(tmp_path):
    paths = [gmid.run_paths(tmp_path, device, length)
             for device, spec in gmid.DEVICES.items() for length in spec["lengths"]]
    decks = [deck for _, deck in paths]
    assert len(set(decks)) == len(decks)
    stem, deck = gmid.run_paths(tmp_path, "nfet_01v8", 0.15)
    assert deck.name == "nfet_01v8_l0.15.sp"
    assert stem.name == "nfet_01v8_l0.15"
