#!/usr/bin/env python3
"""Area of the whole IP estimated from the device areas of its netlisted blocks, scaled by the drawn core."""
import json
import pathlib
import sys

UNITS = {"u": 1.0, "n": 1e-3, "m": 1e3}
DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"}


def length_um(text):
    if text[-1] in UNITS:
        return float(text[:-1]) * UNITS[text[-1]]
    return float(text) * 1e6


def device_area(netlist_text):
    """Sum of W times L of the kit's MOS, resistors and MIM capacitors, in um2."""
    total = 0.0
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        model = [field for field in fields[1:] if "=" not in field][-1]
        if model not in DEVICES:
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        total += length_um(values["w"]) * length_um(values["l"])
    return total


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: area_estimate.py NETLIST_DIR BIAS_CORE_REPORT_JSON")
    folder = pathlib.Path(sys.argv[1])
    drawn = json.loads(pathlib.Path(sys.argv[2]).read_text())["figures"]["bias_core.area_um2"]
    areas = {path.stem: device_area(path.read_text()) for path in sorted(folder.glob("*.spice"))}
    if "bias_core" not in areas or areas["bias_core"] <= 0:
        raise SystemExit("no device area for bias_core")
    scale = drawn / areas["bias_core"]
    print("| Block | Device area (um2) | Estimated area (um2) |")
    print("|---|---|---|")
    for name, area in areas.items():
        estimate = drawn if name == "bias_core" else area * scale
        print(f"| {name} | {area:.0f} | {estimate:.0f}{' (drawn)' if name == 'bias_core' else ''} |")
    print(f"| whole IP | {sum(areas.values()):.0f} | {drawn + (sum(areas.values()) - areas['bias_core']) * scale:.0f} |")
    print(f"\nScale from the drawn core: {scale:.2f} um2 of layout per um2 of device.")


if __name__ == "__main__":
    main()
