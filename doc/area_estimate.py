#!/usr/bin/env python3
"""Area of the whole IP: each drawn block as measured, each undrawn block from its device area.

An undrawn block's area is its device area (W times L of every MOS, rppd and
cap_cmim in its netlist) times the ratio of layout to device area of all drawn
blocks together.
"""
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


def drawn_areas(figures):
    """CELL.area_um2 figures of a sign-off report, by cell."""
    return {name[:-len(".area_um2")]: float(value) for name, value in figures.items() if name.endswith(".area_um2")}


def block_areas(devices, drawn):
    """(area, source) per block, and the layout-to-device scale of the drawn blocks."""
    unknown = sorted(set(drawn) - set(devices))
    if unknown:
        raise ValueError(f"drawn blocks with no netlist: {', '.join(unknown)}")
    if not drawn:
        raise ValueError("no drawn block to scale from")
    drawn_devices = sum(devices[name] for name in drawn)
    if drawn_devices <= 0:
        raise ValueError("the drawn blocks have no device area")
    scale = sum(drawn.values()) / drawn_devices
    areas = {}
    for name, area in devices.items():
        areas[name] = (drawn[name], "drawn") if name in drawn else (area * scale, "estimated")
    return areas, scale


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: area_estimate.py NETLIST_DIR ANALOG_REPORT_JSON")
    folder = pathlib.Path(sys.argv[1])
    drawn = drawn_areas(json.loads(pathlib.Path(sys.argv[2]).read_text())["figures"])
    devices = {path.stem: device_area(path.read_text()) for path in sorted(folder.glob("*.spice"))}
    try:
        areas, scale = block_areas(devices, drawn)
    except ValueError as error:
        raise SystemExit(str(error))
    print("| Block | Device area (um2) | Area (um2) | Source |")
    print("|---|---|---|---|")
    for name, (area, source) in areas.items():
        print(f"| {name} | {devices[name]:.0f} | {area:.0f} | {source} |")
    print(f"| whole IP | {sum(devices.values()):.0f} | {sum(a for a, _ in areas.values()):.0f} | |")
    print(f"\nScale from the drawn blocks: {scale:.2f} um2 of layout per um2 of device.")


if __name__ == "__main__":
    main()
