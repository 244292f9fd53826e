import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "doc"))
import area_estimate  # noqa: E402


def test_device_areas_add_up():
    text = "\n".join([
        ".subckt cell A B",
        "XM1 A B VSS VSS sg13_hv_nmos w=10u l=2u ng=2 m=1",
        "XR1 A B VSS rppd w=1u l=14.5u m=1 b=0",
        "XC1 A B cap_cmim w=20u l=10u m=1",
        "XCW A VSS cparasitic C=20f",
        ".ends",
    ])
    assert area_estimate.device_area(text) == pytest.approx(20 + 14.5 + 200)


def test_nanometre_lengths():
    assert area_estimate.length_um("500n") == pytest.approx(0.5)
    assert area_estimate.length_um("2u") == pytest.approx(2.0)


def test_garbled_size_fails():
    with pytest.raises((ValueError, KeyError)):
        area_estimate.device_area("XM1 A B VSS VSS sg13_hv_nmos w=tenu l=2u")


def test_drawn_blocks_measured_and_undrawn_scaled():
    devices = {"core": 100.0, "out": 50.0, "start": 40.0}
    areas, scale = area_estimate.block_areas(devices, {"core": 300.0, "out": 150.0})
    assert scale == pytest.approx(3.0)
    assert areas["core"] == (300.0, "drawn")
    assert areas["out"] == (150.0, "drawn")
    assert areas["start"][0] == pytest.approx(120.0)
    assert areas["start"][1] == "estimated"


def test_scale_from_all_drawn_blocks_not_the_first():
    devices = {"a": 100.0, "b": 100.0, "c": 10.0}
    first, scale_first = area_estimate.block_areas(devices, {"a": 400.0, "b": 200.0})
    second, scale_second = area_estimate.block_areas(devices, {"b": 200.0, "a": 400.0})
    assert scale_first == scale_second == pytest.approx(3.0)
    assert first["c"][0] == second["c"][0] == pytest.approx(30.0)


def test_area_figures_picked_from_a_report():
    figures = {"out_src.area_um2": 1878.0, "out_src.wiring_fF": 152.9, "bias_core.area_um2": 3790.0}
    assert area_estimate.drawn_areas(figures) == {"out_src": 1878.0, "bias_core": 3790.0}


def test_no_drawn_block_fails():
    with pytest.raises(ValueError):
        area_estimate.block_areas({"a": 1.0}, {})


def test_drawn_block_without_netlist_fails():
    with pytest.raises(ValueError):
        area_estimate.block_areas({"a": 1.0}, {"b": 2.0})
