#!/usr/bin/env python3
"""Types out the leaf schematics of Giebel-Bias from the device tables below.

Every .sch file in this folder is written by this script (make schematics).
Edit the tables here, not the .sch files, and run it again.
"""
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent

# SYMBOLS
# pin offsets from the symbol origin, taken from the kit's .sym files
SYMBOLS = {
    "nmos": ("sg13g2_pr/sg13_hv_nmos.sym", {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}),
    "pmos": ("sg13g2_pr/sg13_hv_pmos.sym", {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}),
    "rppd": ("sg13g2_pr/rppd.sym", {"P": (0, -30), "M": (0, 30)}),
    "cmim": ("sg13g2_pr/cap_cmim.sym", {"c0": (0, -30), "c1": (0, 30)}),
    "cpar": ("sg13g2_pr/cap_cpara.sym", {"c0": (0, -30), "c1": (0, 30)}),
}
PIN_SYMBOLS = {"i": "ipin.sym", "o": "opin.sym", "io": "iopin.sym"}


def mos(kind, name, d, g, s, b, w, l, ng, note="", m=1):
    return (kind, name, {"D": d, "G": g, "S": s, "B": b},
            f"l={l} w={w} ng={ng} m={m} model=sg13_hv_{kind} spiceprefix=X", note)


def nmos(name, d, g, s, w, l, ng=1, note="", b="VSS", m=1):
    return mos("nmos", name, d, g, s, b, w, l, ng, note, m)


def pmos(name, d, g, s, w, l, ng=1, note="", b="VDD", m=1):
    return mos("pmos", name, d, g, s, b, w, l, ng, note, m)


def rppd(name, p, m, w, l, note=""):
    return ("rppd", name, {"P": p, "M": m},
            f"w={w} l={l} model=rppd body=VSS spiceprefix=X b=0 m=1", note)


def cmim(name, top, bottom, w, l, note=""):
    # c0 is the top plate, c1 the Metal5 bottom plate
    return ("cmim", name, {"c0": top, "c1": bottom},
            f"model=cap_cmim w={w} l={l} m=1 spiceprefix=X", note)


def wire(name, a, b, c, note=""):
    return ("cpar", name, {"c0": a, "c1": b}, f"model=cparasitic C={c} spiceprefix=X", note)


# BIAS CORE
RESISTOR_UNITS = 29      # 3 above the tap, 26 below
RESISTOR_TAP = 3
RESISTOR_UNIT_L = "14.5u"
resistor_string = []
for k in range(1, RESISTOR_UNITS + 1):
    top = "VS" if k == 1 else ("TAP" if k == RESISTOR_TAP + 1 else f"R{k - 1}")
    bottom = "TAP" if k == RESISTOR_TAP else ("VSS" if k == RESISTOR_UNITS else f"R{k}")
    note = "unit 3.8 kOhm, 5 uA range uses units 1-3" if k == 1 else ""
    resistor_string.append(rppd(f"R{k}", top, bottom, "1u", RESISTOR_UNIT_L, note))

pair_units = [nmos(f"MN2{chr(ord('A') + k)}", "D2N", "VN", "VS", "100u", "0.5u", 10,
                   "pair unit 50 um2, IC 0.15 at 5 uA" if k == 0 else "") for k in range(8)]

BIAS_CORE = {
    "ports": [("VDD", "io"), ("VSS", "io"), ("RSEL", "i"), ("VP", "io"), ("VCP", "i"), ("VN", "io"), ("VCN", "i")],
    "devices": [
        pmos("MP1", "D1P", "VP", "VDD", "90u", "1u", 6, "1:1 mirror, same unit as outputs"),
        pmos("MP2", "D2P", "VP", "VDD", "90u", "1u", 6, "diode side through MPC2"),
        pmos("MPC1", "VN", "VCP", "D1P", "45u", "0.5u", 3, "cascode IC < 1 at 5 uA"),
        pmos("MPC2", "VP", "VCP", "D2P", "45u", "0.5u", 3),
        nmos("MNC1", "VN", "VCN", "D1N", "16u", "0.5u", 2, "may leave saturation hot, diode side"),
        nmos("MNC2", "VP", "VCN", "D2N", "16u", "1u", 2, "long for line rejection, small drain on VP"),
        nmos("MN1", "D1N", "VN", "VSS", "100u", "0.5u", 10, "pair unit, diode through MNC1"),
        *pair_units,
        *resistor_string,
        nmos("MSW", "TAP", "RSEL", "VSS", "40u", "0.5u", 4, "Ron 43 Ohm at ss cold, 0.4% of the 5 uA resistor"),
        cmim("CP", "VP", "VDD", "34u", "34u", "EN settling against step overshoot, VDD on the bottom plate"),
        cmim("CN", "VN", "VSS", "44u", "44u", "EN settling against step overshoot, VSS on the bottom plate"),
        cmim("CC", "VP", "VN", "2.8u", "2.8u", "12 fF, VN on the bottom plate"),
        wire("CWP", "VP", "VDD", "30f", "VP routing shielded to VDD"),
        wire("CWPX", "VP", "VSS", "2f", "VP cross-rail wiring"),
        wire("CWN", "VN", "VSS", "30f", "VN routing shielded to VSS"),
        wire("CWS", "VS", "VSS", "20f"),
        wire("CWCP", "VCP", "VDD", "20f"),
        wire("CWCN", "VCN", "VSS", "20f"),
        wire("CPLP", "VDD", "VSS", "120f", "CP bottom plate, 74 aF/um2"),
        wire("CPLC", "VN", "VSS", "1f", "CC bottom plate, 74 aF/um2"),
    ],
}

# CASCODE BIAS
CASC_BIAS = {
    "ports": [("VDD", "io"), ("VSS", "io"), ("VP", "i"), ("VCP", "io"), ("VN", "i"), ("VCN", "io")],
    "devices": [
        pmos("MPB", "VCN1", "VP", "VDD", "45u", "1u", 4, "half copy, VCN settles with the loop"),
        pmos("MPBC", "VCN", "VCP", "VCN1", "22u", "0.5u", 2),
        nmos("MNT", "VCN", "VCN", "XN", "2u", "0.5u", 1, "self-cascode top"),
        nmos("MNB", "XN", "VCN", "VSS", "2u", "15u", 1, "ratio 30 keeps MN2 saturated on the 500 nA range"),
        nmos("MNQ", "VCP1", "VN", "VSS", "50u", "0.5u", 4, "half copy of MN1"),
        nmos("MNQC", "VCP", "VCN", "VCP1", "8u", "0.5u", 2),
        pmos("MPT", "VCP", "VCP", "XP", "8u", "0.5u", 1, "self-cascode top"),
        pmos("MPB2", "XP", "VCP", "VDD", "4u", "2u", 1, "ratio 8 sets 0.12 to 0.32 V on D1P"),
        cmim("CVCN", "VCN", "VSS", "24u", "24u", "small, so VCN recovers from the kick"),
        cmim("CVCP", "VCP", "VDD", "28u", "28u", "small, so VCP recovers from the kick"),
    ],
}

# OUTPUTS
OUT_SRC = {
    "ports": [("VDD", "io"), ("VSS", "io"), ("VP", "i"), ("VCP", "i")] + [(f"ISRC{k}", "o") for k in range(4)],
    "devices": [d for k in range(4) for d in (
        pmos(f"M{k}", f"S{k}", "VP", "VDD", "90u", "1u", 6, "90 um2 for 2% sigma" if k == 0 else ""),
        pmos(f"MC{k}", f"ISRC{k}", "VCP", f"S{k}", "20u", "0.5u", 2, "small drain, pin to VDD coupling" if k == 0 else ""),
        wire(f"CW{k}", f"ISRC{k}", "VSS", "20f"),
    )],
}

OUT_SNK = {
    "ports": [("VDD", "io"), ("VSS", "io"), ("ENB", "i"), ("VP", "i"), ("VCP", "i"), ("VCN", "i"), ("VNO", "io")]
    + [(f"ISNK{k}", "o") for k in range(4)],
    "devices": [
        pmos("MR", "SR", "VP", "VDD", "90u", "1u", 6, "copy of the loop from VP"),
        pmos("MRC", "VNO", "VCP", "SR", "10u", "0.5u", 2, "small drain, VNO must stay with VSS"),
        nmos("MNRC", "VNO", "VCN", "DR", "16u", "0.5u", 2),
        nmos("MNR", "DR", "VNO", "VSS", "80u", "2.8u", 4, "own reference, same unit as sinks"),
        nmos("MCL", "VNO", "ENB", "VSS", "1u", "0.5u", 1, "clamp, VNO must not hold charge"),
        wire("CWNO", "VNO", "VSS", "30f"),
        *[d for k in range(4) for d in (
            nmos(f"M{k}", f"D{k}", "VNO", "VSS", "80u", "2.8u", 4, "224 um2 for 2% sigma" if k == 0 else ""),
            nmos(f"MC{k}", f"ISNK{k}", "VCN", f"D{k}", "16u", "0.5u", 2),
            wire(f"CW{k}", f"ISNK{k}", "VSS", "20f"),
        )],
    ],
}

# CONTROL
def inverter(name, out, inp, note=""):
    return [nmos(f"{name}N", out, inp, "VSS", "1u", "0.5u", 1, note), pmos(f"{name}P", out, inp, "VDD", "2u", "0.5u", 1)]


CONTROL = {
    "ports": [("VDD", "io"), ("VSS", "io"), ("EN", "i"), ("RANGE", "i"), ("ENB", "o"), ("ENA", "o"), ("RSEL", "o"),
              ("VP", "io"), ("VCP", "io"), ("VN", "io"), ("VCN", "io")],
    "devices": [
        *inverter("I1", "ENB", "EN"), *inverter("I2", "ENA", "ENB"),
        *inverter("I3", "RB", "RANGE"), *inverter("I4", "RSEL", "RB"),
        pmos("MCLP", "VP", "ENA", "VDD", "2u", "0.5u", 1, "power-down clamps"),
        pmos("MCLCP", "VCP", "ENA", "VDD", "2u", "0.5u", 1),
        nmos("MCLN", "VN", "ENB", "VSS", "1u", "0.5u", 1),
        nmos("MCLCN", "VCN", "ENB", "VSS", "1u", "0.5u", 1),
    ],
}

# START-UP
START_UP = {
    "ports": [("VDD", "io"), ("VSS", "io"), ("ENA", "i"), ("VP", "io"), ("VCP", "io"), ("VN", "io"), ("VCN", "io"),
              ("VNO", "io")],
    "devices": [
        pmos("MSP", "SP", "VP", "VDD", "11.25u", "1u", 1, "sense, PMOS side 1/8"),
        pmos("MSPC", "K", "VCP", "SP", "2.8u", "0.5u", 1, "small drain, less load on K"),
        nmos("MSNC", "K", "VCN", "SN", "4u", "0.5u", 1, "needs VCN alive to pull K"),
        nmos("MSN", "SN", "VN", "VSS", "50u", "0.5u", 4, "half of MN1, K falls once VN follows"),
        pmos("MKR", "K", "ENA", "VDD", "0.5u", "0.5u", 1, "K high while disabled"),
        cmim("CK", "K", "VDD", "3u", "3u", "K follows a supply ramp"),
        pmos("MNA1", "KB", "K", "VDD", "0.5u", "0.5u", 1, "NAND of K and ENA"),
        pmos("MNA2", "KB", "ENA", "VDD", "0.5u", "0.5u", 1),
        nmos("MNA3", "KB", "K", "NA", "0.5u", "0.5u", 1),
        nmos("MNA4", "NA", "ENA", "VSS", "0.5u", "0.5u", 1),
        nmos("MIKN", "KI", "KB", "VSS", "0.5u", "0.5u", 1),
        pmos("MIKP", "KI", "KB", "VDD", "0.5u", "0.5u", 1),
        # kick reference, draws current only while KI is high
        nmos("MRL", "RP", "KI", "VSS", "0.5u", "60u", 1, "kick reference, 1.0 to 2.6 uA"),
        pmos("MRPD", "RP", "RP", "VDD", "0.5u", "2u", 1, "shares set by m, same unit everywhere", m=16),
        pmos("MRPU", "RP", "KI", "VDD", "0.5u", "0.5u", 1, "reference off when idle"),
        pmos("MRM2", "RB", "RP", "VDD", "0.5u", "2u", 1, m=16),
        nmos("MRD", "RB", "RB", "VSS", "0.5u", "2u", 1, m=16),
        nmos("MRBO", "RB", "KB", "VSS", "0.5u", "0.5u", 1),
        # VP kick, stops at a replica of MP2 below the final current
        nmos("MRM1", "GP", "RB", "VSS", "0.5u", "3u", 1, "sets the VP floor"),
        pmos("MRP1", "R1P", "R1P", "VDD", "29u", "1u", 1, "replica of MP2, same L"),
        pmos("MRP2", "GP", "GP", "R1P", "1u", "1u", 1),
        pmos("MKP", "PKA", "GP", "VP", "3u", "1u", 1, "follower, small gate keeps GP fast"),
        nmos("MKPL", "PKA", "RB", "VSS", "20u", "2u", 1, "about 2.5x the reference"),
        # VN kick, its floor fed from a copy of VP so VN cannot run ahead of VP
        pmos("MVC", "VCS", "VP", "VDD", "22.5u", "1u", 1, "quarter copy of MP1"),
        pmos("MVCS", "GN", "KB", "VCS", "1u", "0.5u", 1),
        pmos("MRPM", "GN", "RP", "VDD", "0.5u", "30u", 1, "small head start for VN"),
        nmos("MRN2", "GN", "GN", "R1N", "1u", "0.5u", 1),
        nmos("MRN1", "R1N", "R1N", "VSS", "18u", "0.5u", 1, "sets the VN level against the PMOS copy"),
        nmos("MKN", "NKA", "GN", "VN", "4u", "0.5u", 1, "follower onto VN"),
        pmos("MKNL", "NKA", "RP", "VDD", "40u", "2u", 1, "drives VN and VNO together"),
        # cascode gate kicks: switch at the node, limiter behind it, so no large gate couples the edges
        nmos("MKCP", "VCP", "KI", "CPL", "0.5u", "0.5u", 1),
        nmos("MKCPL", "CPL", "RB", "VSS", "8u", "2u", 1, "1x reference, PMOS cascodes on at 2.2 V"),
        pmos("MKCN", "VCN", "KB", "CNL", "0.5u", "0.5u", 1),
        pmos("MKCNL", "CNL", "RP", "VDD", "8u", "2u", 1, "1x reference, more overdrives VCN at 3.3 V"),
        nmos("MKNO", "VNO", "KI", "VN", "1u", "0.5u", 1, "sink gate tied to VN while kicking"),
    ],
}

BLOCKS = {
    "bias_core": BIAS_CORE,
    "casc_bias": CASC_BIAS,
    "startup": START_UP,
    "control": CONTROL,
    "out_src": OUT_SRC,
    "out_snk": OUT_SNK,
}

# DRAWING
COLUMNS = 6
PITCH_X = 460
PITCH_Y = 320


def stub_direction(dx, dy):
    """Stub from a pin to its label, away from the symbol, so labels clear its texts."""
    if dy < 0:
        return 0, -40
    if dy > 0:
        return 0, 40
    return (-40, 0) if dx < 0 else (120, 0)


def lab_pin(x, y, net, right, index):
    flip = 1 if right else 0
    return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{index} lab={net}}}"


def stub(x, y, dx, dy, net):
    return f"N {x} {y} {x + dx} {y + dy} {{lab={net}}}"


def draw(name, block):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{{name}: written by draw_blocks.py from its device tables}} -200 -260 0 0 0.4 0.4 {{}}")
    label = 0
    for k, (port, direction) in enumerate(block["ports"]):
        lines.append(f"C {{{PIN_SYMBOLS[direction]}}} -200 {k * 40 - 200} 0 0 {{name=p{k} lab={port}}}")
    for k, (kind, inst, pins, props, note) in enumerate(block["devices"]):
        x = (k % COLUMNS) * PITCH_X
        y = (k // COLUMNS) * PITCH_Y
        symbol, offsets = SYMBOLS[kind]
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={inst} {props}}}")
        for pin, net in pins.items():
            px, py = x + offsets[pin][0], y + offsets[pin][1]
            sx, sy = stub_direction(*offsets[pin])
            label += 1
            lines.append(stub(px, py, sx, sy, net))
            lines.append(lab_pin(px + sx, py + sy, net, sx >= 0, label))
        if note:
            lines.append(f"T {{{note}}} {x - 40} {y + 90} 0 0 0.2 0.2 {{layer=8}}")
    return "\n".join(lines) + "\n"


def main(out_dir):
    out_dir.mkdir(parents=True, exist_ok=True)
    for name, block in BLOCKS.items():
        (out_dir / f"{name}.sch").write_text(draw(name, block))


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else HERE)
