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
