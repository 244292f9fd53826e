import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "node_caps.py"
SMALL = ROOT / "tests" / "cases" / "extracted_small.spice"
GARBLED = ROOT / "tests" / "cases" / "extracted_garbled.spice"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def figures(*arguments):
    result = run(*arguments)
    assert result.returncode == 0, result.stderr
    return dict(line.split(" = ") for line in result.stdout.splitlines())


# KNOWN ANSWERS

def test_coupling_sums_both_orders_of_a_pair():
    assert figures(SMALL, "OUT:VDD") == {"OUT-VDD": "4.000 fF"}
    assert figures(SMALL, "VDD:OUT") == {"VDD-OUT": "4.000 fF"}


def test_unequal_pairs_keep_their_own_values():
    result = figures(SMALL, "OUT:VSS", "BIAS:VSS")
    assert result == {"OUT-VSS": "0.700 fF", "BIAS-VSS": "3.000 fF"}
    result = figures(SMALL, "BIAS:VSS", "OUT:VSS")
    assert result == {"OUT-VSS": "0.700 fF", "BIAS-VSS": "3.000 fF"}


def test_nets_with_no_capacitor_between_them_read_zero():
    assert figures(SMALL, "BIAS:VDD") == {"BIAS-VDD": "0.000 fF"}


def test_junction_counts_drain_and_source_sides_and_continuation_lines():
    # OUT is the drain of X0 and the source of X1
    assert figures(SMALL, "--junction", "OUT") == {"OUT junction": "3.900 um2, 23.680 um"}
    assert figures(SMALL, "--junction", "mid") == {"mid junction": "2.900 um2, 14.380 um"}


# BAD INPUT

def test_missing_netlist_fails():
    assert run(ROOT / "tests" / "cases" / "no_such.spice", "OUT:VDD").returncode == 2


def test_garbled_value_fails():
    result = run(GARBLED, "OUT:VDD")
    assert result.returncode == 2
    assert "not a number" in result.stderr


def test_unknown_net_fails():
    result = run(SMALL, "ISRC0:VDD")
    assert result.returncode == 2
    assert "no net ISRC0" in result.stderr


def test_net_without_junction_fails():
    assert run(SMALL, "--junction", "VSSX").returncode == 2


@pytest.mark.parametrize("pair", ["OUT", "OUT:VDD:VSS"])
def test_malformed_pair_fails(pair):
    assert run(SMALL, pair).returncode == 2
