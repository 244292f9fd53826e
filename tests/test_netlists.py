import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BLOCKS = sorted(path.stem for path in (ROOT / "xschem").glob("*.sch"))
KIT_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim", "cparasitic"}


def statements(text):
    """SPICE statements with continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def foreign_elements(text, subcircuits):
    """Element lines that are not kit devices or instances of the listed subcircuits."""
    bad = []
    for line in statements(text):
        fields = line.split()
        if fields[0].startswith("."):
            continue
        if not fields[0].upper().startswith("X"):
            bad.append(line)
            continue
        names = [f for f in fields[1:] if "=" not in f]
        if not names or names[-1] not in KIT_MODELS | subcircuits:
            bad.append(line)
    return bad


def test_a_planted_ideal_source_and_foreign_model_are_found():
    bad = foreign_elements((ROOT / "tests/cases/ideal_source.spice").read_text(), set())
    assert [line.split()[0] for line in bad] == ["VBIAS", "XM2"]


@pytest.mark.parametrize("block", BLOCKS)
def test_leaf_blocks_hold_kit_devices_only(block):
    path = ROOT / "build/xschem" / f"{block}.spice"
    assert path.is_file(), f"{path} missing: run make netlist"
    assert foreign_elements(path.read_text(), set()) == []


def test_every_block_has_a_schematic():
    assert len(BLOCKS) == 7


def test_top_level_instantiates_leaf_blocks_only():
    text = (ROOT / "spice/giebel_bias.spice").read_text()
    assert foreign_elements(text, set(BLOCKS)) == []
    assert sorted(line.split()[-1] for line in statements(text) if line.startswith("x")) == sorted(BLOCKS)
