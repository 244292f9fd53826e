#!/usr/bin/env python3
import argparse
import math
import os
import sys

import klayout.db as db

# LAYERS (sg13g2.lyp)
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# RULES (sg13g2_tech_default.json)
LU_B_MAX = 20.0
WIDE_SPACING = [  # check, layer, min space, width above, run above
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    ("M2.e", "Metal2", 0.24, 0.39, 1.0),
    ("M2.f", "Metal2", 0.6, 10.0, 10.0),
    ("M3.e", "Metal3", 0.24, 0.39, 1.0),
    ("M3.f", "Metal3", 0.6, 10.0, 10.0),
    ("M4.e", "Metal4", 0.24, 0.39, 1.0),
    ("M4.f", "Metal4", 0.6, 10.0, 10.0),
    ("M5.e", "Metal5", 0.24, 0.39, 1.0),
    ("M5.f", "Metal5", 0.6, 10.0, 10.0),
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

# Spacings are searched out to this multiple of the rule, so a pass still
# shows how much room is left.
SEARCH_FACTOR = 4.0

DISK_POINTS = 360
BISECTION_STEPS = 40


class CheckError(Exception):
    pass


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def load(path, top_name):
    if not os.path.isfile(path):
        raise CheckError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}")
    top = layout.cell(top_name)
    if top is None:
        raise CheckError(f"no cell {top_name} in {path}")
    return layout, top


# LU.B SUBSTRATE TIE DISTANCE

def substrate_layers(layout, top):
    activ = flat_region(layout, top, ACTIV)
    psd = flat_region(layout, top, PSD)
    no_pwell = flat_region(layout, top, NWELL) + flat_region(layout, top, PWELL_BLOCK)

    n_plus = (activ - (psd + flat_region(layout, top, NSD_BLOCK))) - no_pwell
    ties = (activ & psd) - no_pwell
    return n_plus, ties


def uncovered(n_plus, ties, radius):
    if radius <= 0:
        return n_plus - ties
    disk = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), DISK_POINTS)
    return n_plus - ties.minkowski_sum(disk)


def worst_tie_distance(n_plus, ties):
    # Bisect on the radius by which the ties must grow (Minkowski sum with a
    # disk) until no N+ is left. The disk polygon sits inside the true circle,
    # so the result reads high by less than 4e-5 of the distance.
    extent = (n_plus + ties).bbox()
    low, high = 0, int(math.ceil(math.hypot(extent.width(), extent.height()))) + 1
    residue = uncovered(n_plus, ties, low)
    for _ in range(BISECTION_STEPS):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        left = uncovered(n_plus, ties, middle)
        if left.is_empty():
            high = middle
        else:
            low, residue = middle, left

    worst_spot = next(iter(residue.each())).bbox().center()
    return high, worst_spot


# WIDE-METAL SPACING

def wide_spacing(metal, wide_source, space, width, run, dbu):
    half_width = int(round(width / 2 / dbu))
    wide = wide_source.sized(-half_width).sized(half_width)
    if wide.is_empty():
        return "no wide line", None, None

    # Shielding must stay off. The wide shapes share their edges with the metal,
    # and a shielded check then hides every neighbour (the kit deck misses these
    # spacings for that reason, IHP-Open-PDK issue 1222).
    search = int(round(SEARCH_FACTOR * space / dbu))
    pairs = metal.separation_check(
        wide, search,
        min_projection=int(round(run / dbu)) + 1,
        shielded=False,
        zero_distance_mode=db.Region.NeverIncludeZeroDistance,
    )
    if pairs.is_empty():
        return f"no neighbour within {search * dbu:.2f}", None, None

    closest = min(pairs.each(), key=lambda pair: pair.distance())
    return "", closest.distance(), closest.bbox().center()


# REPORT

def row(check, layer, measured, limit, margin, note):
    def number(value):
        return "-" if value is None else f"{value:.3f}"
    return f"{check:<8}{layer:<11}{number(measured):>9}{number(limit):>9}{number(margin):>9}  {note}"


def place(point, dbu):
    return f"at ({point.x * dbu:.3f}, {point.y * dbu:.3f})"


def main():
    parser = argparse.ArgumentParser(description="Layout rule margins for SG13G2 (LU.b and wide-metal spacing).")
    parser.add_argument("gds")
    parser.add_argument("top")
    arguments = parser.parse_args()

    try:
        layout, top = load(arguments.gds, arguments.top)
        dbu = layout.dbu

        n_plus, ties = substrate_layers(layout, top)
        if n_plus.is_empty() and ties.is_empty():
            raise CheckError("LU.b cannot run: no Activ outside NWell")
        if ties.is_empty():
            raise CheckError("LU.b cannot run: no substrate tie (P+ Activ outside NWell)")
    except CheckError as error:
        print(f"rule_margins: {error}", file=sys.stderr)
        return 2

    print(f"{arguments.gds} ({arguments.top}), distances in um")
    print(f"{'check':<8}{'layer':<11}{'measured':>9}{'limit':>9}{'margin':>9}  where")

    # A block whose N+ all sits in wells (PMOS only) has nothing for LU.b to hold
    if n_plus.is_empty():
        print(row("LU.b", "N+Activ", None, LU_B_MAX, None, "no N+ Activ outside NWell"))
    else:
        worst, spot = worst_tie_distance(n_plus, ties)
        worst_um = worst * dbu
        print(row("LU.b", "N+Activ", worst_um, LU_B_MAX, LU_B_MAX - worst_um, place(spot, dbu)))

    metals = {name: flat_region(layout, top, layer) for name, layer in METALS.items()}
    for check, layer, space, width, run in WIDE_SPACING:
        metal = metals[layer]

        # Wide TopMetal2 inside an inductor (IND) is exempt from TM2.bR, as in the kit deck.
        wide_source = metal - flat_region(layout, top, IND) if layer == "TopMetal2" else metal
        note, distance, spot = wide_spacing(metal, wide_source, space, width, run, dbu)
        if distance is None:
            print(row(check, layer, None, space, None, note))
        else:
            print(row(check, layer, distance * dbu, space, distance * dbu - space, place(spot, dbu)))

    return 0


if __name__ == "__main__":
    sys.exit(main())
