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


def finger_stack(kind, name, top, gate, bottom, note=""):
    # one 2u/2u finger as 4 in series of 4 in parallel: same current, a quarter of the mismatch
    nodes = [top, f"{name}X1", f"{name}X2", f"{name}X3", bottom]
    make = nmos if kind == "nmos" else pmos
    return [make(f"{name}{k + 1}", nodes[k], gate, nodes[k + 1], "8u", "2u", 4, note if k == 0 else "")
            for k in range(4)]


def string(prefix, units, tap, top, length, note=""):
    """A resistor string of equal rppd units from top to VSS with a named tap."""
    devices = []
    for k in range(1, units + 1):
        upper = top if k == 1 else ("TAP" if k == tap + 1 else f"{prefix}{k - 1}")
        lower = "TAP" if k == tap else ("VSS" if k == units else f"{prefix}{k}")
        devices.append(rppd(f"{prefix}{k}", upper, lower, "1u", length, note if k == 1 else ""))
    return devices


# BIAS CORE
RESISTOR_UNITS = 29      # 3 above the tap, 26 below
RESISTOR_TAP = 3
RESISTOR_UNIT_L = "14.5u"
resistor_string = string("R", RESISTOR_UNITS, RESISTOR_TAP, "VS", RESISTOR_UNIT_L,
                         "unit 3.8 kOhm, 5 uA range uses units 1-3")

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
        cmim("CP", "VP", "VDD", "28u", "28u", "EN settling against step overshoot, VDD on the bottom plate"),
        cmim("CN", "VN", "VSS", "34u", "34u", "EN settling against step overshoot, VSS on the bottom plate"),
        cmim("CC", "VP", "VN", "2.8u", "2.8u", "12 fF, VN on the bottom plate"),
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
# The kick reference RP carries four times the loop's final current from kick_ref, so every
# aim below tracks the loop over process, temperature, supply and RANGE.
START_UP = {
    "ports": [("VDD", "io"), ("VSS", "io"), ("ENA", "i"), ("VP", "io"), ("VCP", "io"), ("VN", "io"), ("VCN", "io"),
              ("VNO", "io"), ("KI", "o"), ("KB", "o"), ("RP", "io")],
    "devices": [
        # control: the kick runs from ENA until VP, VN and VNO all pass their thresholds
        nmos("MINE", "ENB", "ENA", "VSS", "0.5u", "0.5u", 1),
        pmos("MIPE", "ENB", "ENA", "VDD", "1u", "0.5u", 1),
        nmos("MINK", "KNB", "KN", "VSS", "0.5u", "0.5u", 1),
        pmos("MIPK", "KNB", "KN", "VDD", "1u", "0.5u", 1),
        nmos("MINO", "KOB", "KO", "VSS", "0.5u", "0.5u", 1),
        pmos("MIPO", "KOB", "KO", "VDD", "1u", "0.5u", 1),
        pmos("ML1", "LANDN", "KP", "VDD", "0.5u", "0.5u", 1, "NAND of the three senses"),
        pmos("ML2", "LANDN", "KNB", "VDD", "0.5u", "0.5u", 1),
        pmos("ML3", "LANDN", "KOB", "VDD", "0.5u", "0.5u", 1),
        nmos("ML4", "LANDN", "KP", "LA", "0.5u", "0.5u", 1),
        nmos("ML5", "LA", "KNB", "LB", "0.5u", "0.5u", 1),
        nmos("ML6", "LB", "KOB", "VSS", "0.5u", "0.5u", 1),
        pmos("MB1", "KB", "ENA", "VDD", "0.5u", "0.5u", 1, "KB low while kicking"),
        pmos("MB2", "KB", "LANDN", "VDD", "0.5u", "0.5u", 1),
        nmos("MB3", "KB", "ENA", "BA", "0.5u", "0.5u", 1),
        nmos("MB4", "BA", "LANDN", "VSS", "0.5u", "0.5u", 1),
        nmos("MIKN", "KI", "KB", "VSS", "0.5u", "0.5u", 1),
        pmos("MIKP", "KI", "KB", "VDD", "1u", "0.5u", 1),
        cmim("CKB", "KB", "VSS", "3u", "3u", "about 10 ns edges, so kick_ref turns off cleanly"),
        cmim("CKI", "KI", "VSS", "3u", "3u"),
        # sense: cascoded copies at 1/0.6 of a unit against one reference finger, so each trips at 0.6
        pmos("MSP", "SP", "VP", "VDD", "75u", "1u", 4, "VP copy, trips at 0.6 of final so the node swings fast"),
        pmos("MSPC", "KP", "VCP", "SP", "2u", "0.5u", 1, "narrow, so the KP swing at release hardly moves VCP"),
        *finger_stack("nmos", "MSPT", "KP", "RB", "VSS", "one reference finger, 4x4 for matching"),
        nmos("MSPR", "KP", "ENB", "VSS", "0.5u", "0.5u", 1),
        nmos("MSN", "SN", "VN", "VSS", "83.33u", "0.5u", 6, "VN copy"),
        nmos("MSNC", "KN", "VCN", "SN", "2u", "0.5u", 1),
        *finger_stack("pmos", "MSNT", "KN", "RP", "VDD"),
        pmos("MSNR", "KN", "ENA", "VDD", "0.5u", "0.5u", 1),
        nmos("MSO", "SO", "VNO", "VSS", "66.67u", "2.8u", 2, "VNO copy at the sink length"),
        nmos("MSOC", "KO", "VCN", "SO", "2u", "0.5u", 1),
        *finger_stack("pmos", "MSOT", "KO", "RP", "VDD"),
        pmos("MSOR", "KO", "ENA", "VDD", "0.5u", "0.5u", 1),
        # release latch: once LANDN starts to fall it drives the senses the rest of the way
        nmos("MLIN", "LAND", "LANDN", "VSS", "0.5u", "0.5u", 1),
        pmos("MLIP", "LAND", "LANDN", "VDD", "1u", "0.5u", 1),
        pmos("MSPL", "KP", "LANDN", "SPL", "0.5u", "2u", 1, "weak, acts only once every sense has tripped"),
        pmos("MSPL2", "SPL", "ENB", "VDD", "0.5u", "2u", 1),
        nmos("MSNL", "KN", "LAND", "SNL", "0.5u", "2u", 1),
        nmos("MSNL2", "SNL", "ENA", "VSS", "0.5u", "2u", 1),
        nmos("MSOL", "KO", "LAND", "SOL", "0.5u", "2u", 1),
        nmos("MSOL2", "SOL", "ENA", "VSS", "0.5u", "2u", 1),
        # reference rails, eight fingers each carrying half the final current
        pmos("MRPD", "RP", "RP", "VDD", "16u", "2u", 8, "RP diode, reference from kick_ref"),
        pmos("MRPU", "RP", "KI", "VDD", "0.5u", "0.5u", 1),
        pmos("MRBM", "RB", "RP", "VDD", "16u", "2u", 8),
        nmos("MRBD", "RB", "RB", "VSS", "16u", "2u", 8),
        nmos("MRBO", "RB", "KB", "VSS", "0.5u", "0.5u", 1),
        # VP knee: a weak-inversion follower stops where MP2 would carry a tenth of its final current
        nmos("MPM", "GP", "RB", "VSS", "1u", "4u", 1, "knee current, final/16"),
        pmos("MPE", "PRS", "ENB", "VDD", "4u", "0.5u", 1, "stack off while disabled"),
        pmos("MPR", "R1P", "R1P", "PRS", "56.25u", "1u", 4, "MP2 replica at a tenth of its density", b="VDD"),
        pmos("MPS", "GP", "GP", "R1P", "20u", "1u", 2, "level shift, weak inversion"),
        pmos("MPF", "PF", "GP", "VP", "20u", "1u", 2, "follower equal to the level shift"),
        nmos("MPT", "PF", "RB", "VSS", "8u", "0.5u", 2, "slew current, eight times final"),
        # VN knee
        pmos("MNM", "GN", "RP", "VDD", "1u", "4u", 1),
        nmos("MNE", "NRS", "ENA", "VSS", "4u", "0.5u", 1, "stack off while disabled"),
        nmos("MNR", "R1N", "R1N", "NRS", "62.5u", "0.5u", 6, "MN1 replica at a tenth of its density", b="VSS"),
        nmos("MNS", "GN", "GN", "R1N", "20u", "1u", 2),
        nmos("MNF", "NF", "GN", "VN", "20u", "1u", 2),
        pmos("MNT", "NF", "RP", "VDD", "8u", "0.5u", 2),
        # VN floor: MN1 carries at least 0.94 of the final current, fed forward from a copy of MP1
        pmos("MFC", "FCS", "VP", "VDD", "47.87u", "1u", 3, "MP1 copy at 1/0.94 of half a unit"),
        pmos("MFCC", "FF", "VCP", "FCS", "23.94u", "0.5u", 2),
        *finger_stack("nmos", "MFA", "FF1", "RB", "VSS", "aim, one reference finger, 4x4 for matching"),
        nmos("MFAC", "FF", "VCN", "FF1", "4u", "0.5u", 1),
        pmos("MFD", "FF", "FF", "VDD", "2u", "1u", 1, "shortfall of MP1 below the aim"),
        pmos("MFP", "FV", "FF", "VDD", "4u", "1u", 2, "twice the half-size shortfall into VN"),
        nmos("MFSW", "VN", "FEN", "FV", "0.5u", "0.5u", 1, "keeps the PMOS drain off VN"),
        pmos("MFE1", "FEN", "RP", "VDD", "2u", "2u", 1, "one reference finger charges CFEN"),
        nmos("MFE2", "FEN", "KB", "VSS", "0.5u", "20u", 1, "slow off, so VN sees no edge at release"),
        cmim("CFEN", "FEN", "VSS", "6u", "6u", "floor waits out the reference's start-up overshoot"),
        # VNO knee
        pmos("MOM", "GO", "RP", "VDD", "1u", "4u", 1),
        nmos("MOE", "ORS", "ENA", "VSS", "4u", "0.5u", 1),
        nmos("MOR", "R1O", "R1O", "ORS", "50u", "2.8u", 2, "MNR replica at a tenth of its density", b="VSS"),
        nmos("MOS", "GO", "GO", "R1O", "20u", "1u", 2),
        nmos("MOF", "OF", "GO", "VNO", "20u", "1u", 2),
        pmos("MOT", "OF", "RP", "VDD", "2u", "0.5u", 2, "two times final"),
        # cascode knees, replicas of the casc_bias stacks
        pmos("MCNM", "GCN", "RP", "VDD", "0.5u", "4u", 1),
        nmos("MCNR2", "R2C", "R2C", "R1C", "0.5u", "0.5u", 1),
        nmos("MCNE", "CRS", "ENA", "VSS", "1u", "0.5u", 1),
        nmos("MCNR1", "R1C", "R2C", "CRS", "0.5u", "15u", 1, b="VSS"),
        nmos("MCNS", "GCN", "GCN", "R2C", "1u", "1u", 1),
        nmos("MCNF", "CNF", "GCN", "VCN", "2u", "1u", 1, "twice the knee current, so VCN is not overdriven"),
        pmos("MCNT", "CNF", "RP", "VDD", "4u", "0.5u", 2),
        nmos("MCPM", "GCP", "RB", "VSS", "0.5u", "4u", 1),
        pmos("MCPR2", "R2Q", "R2Q", "R1Q", "2u", "0.5u", 1),
        pmos("MCPE", "QRS", "ENB", "VDD", "1u", "0.5u", 1),
        pmos("MCPR1", "R1Q", "R2Q", "QRS", "1u", "2u", 1, b="VDD"),
        pmos("MCPS", "GCP", "GCP", "R2Q", "1u", "1u", 1),
        pmos("MCPF", "CPF", "GCP", "VCP", "2u", "1u", 1),
        nmos("MCPT", "CPF", "RB", "VSS", "4u", "0.5u", 2),
        # knee gates start at the rail that turns their follower on, and drift slowly after release
        nmos("MPGP", "GP", "ENB", "VSS", "0.5u", "0.5u", 1),
        nmos("MPGCP", "GCP", "ENB", "VSS", "0.5u", "0.5u", 1),
        pmos("MPGN", "GN", "ENA", "VDD", "0.5u", "0.5u", 1),
        pmos("MPGO", "GO", "ENA", "VDD", "0.5u", "0.5u", 1),
        pmos("MPGCN", "GCN", "ENA", "VDD", "0.5u", "0.5u", 1),
        cmim("CGCP", "GCP", "VSS", "12u", "12u", "cascode knee gates move slowly at release, and start on"),
        cmim("CGCN", "GCN", "VDD", "12u", "12u"),
    ],
}

# KICK REFERENCE
# A half-size copy of the loop, cascoded like the core and started by its own seeds, that runs
# only while KI is high and sinks four times the loop's final current from the start-up's RP.
KICK_UNITS = 59          # 6 above the tap, 53 below
KICK_TAP = 6

KICK_REF = {
    "ports": [("VDD", "io"), ("VSS", "io"), ("KI", "i"), ("KB", "i"), ("RSEL", "i"), ("RP", "io")],
    "devices": [
        # supply switch
        pmos("MHD", "VDDK", "KB", "VDD", "4u", "1u", 1, "cuts every leakage path while KI is low"),
        # pair
        nmos("MN1", "D1N", "VN", "VSS", "50u", "0.5u", 5, "half core unit, core inversion level"),
        nmos("MN2A", "D2N", "VN", "VS", "50u", "0.5u", 5),
        nmos("MN2B", "D2N", "VN", "VS", "50u", "0.5u", 5),
        nmos("MN2C", "D2N", "VN", "VS", "50u", "0.5u", 5),
        nmos("MN2D", "D2N", "VN", "VS", "50u", "0.5u", 5),
        nmos("MN2E", "D2N", "VN", "VS", "50u", "0.5u", 5),
        nmos("MN2F", "D2N", "VN", "VS", "50u", "0.5u", 5),
        nmos("MN2G", "D2N", "VN", "VS", "50u", "0.5u", 5),
        nmos("MN2H", "D2N", "VN", "VS", "50u", "0.5u", 5),
        nmos("MNC1", "VN", "VCN", "D1N", "8u", "0.5u", 1),
        nmos("MNC2", "VP", "VCN", "D2N", "8u", "1u", 1),
        # mirror
        pmos("MP1", "D1P", "VP", "VDDK", "6u", "3u", 1, "small gate so VP slews fast", b="VDDK"),
        pmos("MP2", "D2P", "VP", "VDDK", "6u", "3u", 1, b="VDDK"),
        pmos("MPC1", "VN", "VCP", "D1P", "6u", "0.5u", 1, b="VDDK"),
        pmos("MPC2", "VP", "VCP", "D2P", "6u", "0.5u", 1, b="VDDK"),
        # string
        nmos("MSW", "TAP", "RSEL", "VSS", "20u", "0.5u", 2, "half core switch"),
        # cascode bias
        pmos("MPB", "VCN1", "VP", "VDDK", "6u", "3u", 1, b="VDDK"),
        pmos("MPBC", "VCN", "VCP", "VCN1", "4u", "0.5u", 1, b="VDDK"),
        nmos("MNT", "VCN", "VCN", "XN", "2u", "0.5u", 1, "same stack and current as the core"),
        nmos("MNB", "XN", "VCN", "VSS", "2u", "15u", 1),
        cmim("CCN", "VCN", "VSS", "10u", "10u", "holds VCN through the seed overshoot"),
        nmos("MNQ", "VCP1", "VN", "QF", "25u", "0.5u", 2),
        nmos("MNQF", "QF", "KI", "VSS", "4u", "0.5u", 1),
        nmos("MNQC", "VCP", "VCN", "VCP1", "4u", "0.5u", 1),
        pmos("MPT", "VCP", "VCP", "XP", "2u", "1u", 1, b="VDDK"),
        pmos("MPB2", "XP", "VCP", "VDDK", "1u", "8u", 1, b="VDDK"),
        # output
        pmos("MPOA", "DOP", "VP", "VDDK", "6u", "3u", 1, "two legs give twice the copy", b="VDDK"),
        pmos("MPOB", "DOP", "VP", "VDDK", "6u", "3u", 1, b="VDDK"),
        pmos("MPCO", "ND", "VCP", "DOP", "12u", "0.5u", 2, b="VDDK"),
        nmos("MND", "ND", "ND", "VSS", "3u", "6u", 1, "strong inversion for matching"),
        nmos("MNO", "OD", "ND", "VSS", "13.2u", "6u", 4),
        nmos("MSOK", "RP", "KI", "OK", "4u", "0.5u", 1),
        nmos("MSO", "OK", "UP", "OD", "4u", "0.5u", 1),
        # level sense
        nmos("MNU", "UD", "VN", "UF", "25u", "0.5u", 3, "MN1 replica"),
        nmos("MNUF", "UF", "KI", "VSS", "4u", "0.5u", 1),
        pmos("MPUD", "UD", "UD", "VDD", "2u", "2u", 1),
        pmos("MPU", "UP", "UD", "VDD", "2u", "2u", 1),
        nmos("MNS", "SD", "VN", "VS", "40u", "0.5u", 4, "trips as MN2 reaches a quarter"),
        nmos("MNSC", "UP", "VCN", "SD", "4u", "0.5u", 1),
        # seed
        nmos("MIN1", "UPB", "UP", "VSS", "0.5u", "1u", 1),
        pmos("MIP1", "UPB", "UP", "P1", "1u", "0.5u", 1),
        pmos("MIP1E", "P1", "KB", "VDD", "0.5u", "0.5u", 1),
        nmos("MFU", "UPB", "KB", "VSS", "0.5u", "0.5u", 1, "seeds stay off while KI is low"),
        nmos("MIN2", "SGD", "UPB", "VSS", "0.5u", "0.5u", 1),
        pmos("MIP2", "SGD", "UPB", "VDD", "0.5u", "0.5u", 1),
        nmos("MSP", "VP", "UPB", "SP", "0.5u", "80u", 1, "long for about 1 uA"),
        nmos("MSPE", "SP", "KI", "VSS", "1u", "0.5u", 1),
        pmos("MSQ", "SQ", "SGD", "VCP", "0.5u", "10u", 1, "cascode bias first"),
        nmos("MSQE", "SQ", "KI", "VSS", "1u", "0.5u", 1),
        nmos("MSN", "D2N", "UPB", "VS", "1u", "0.5u", 1, "VN edge couples into D2N, drained here"),
        pmos("MSD", "SN", "SGD", "VDD", "0.5u", "10u", 1, "long for about 1 uA"),
        pmos("MSE", "VN", "KB", "SN", "1u", "0.5u", 1),
        pmos("MSC", "SC", "SGD", "VDD", "0.5u", "20u", 1, "cascodes need bias to start"),
        pmos("MSCE", "VCN", "KB", "SC", "1u", "0.5u", 1),
        # off clamps
        pmos("MCP", "VP", "KI", "VDDK", "1u", "0.5u", 1, b="VDDK"),
        pmos("MCCP", "VCP", "KI", "VDDK", "1u", "0.5u", 1, b="VDDK"),
        pmos("MCUD", "UD", "KI", "VDD", "1u", "0.5u", 1),
        nmos("MCN", "VN", "KB", "VSS", "1u", "0.5u", 1),
        nmos("MCCN", "VCN", "KB", "VSS", "1u", "0.5u", 1),
        nmos("MCD", "ND", "KB", "VSS", "1u", "0.5u", 1),
        nmos("MCU", "UP", "KB", "VSS", "1u", "0.5u", 1),
        *string("R", KICK_UNITS, KICK_TAP, "VS", RESISTOR_UNIT_L),
    ],
}

BLOCKS = {
    "bias_core": BIAS_CORE,
    "casc_bias": CASC_BIAS,
    "startup": START_UP,
    "control": CONTROL,
    "out_src": OUT_SRC,
    "out_snk": OUT_SNK,
    "kick_ref": KICK_REF,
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
