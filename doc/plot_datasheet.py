#!/usr/bin/env python3
"""Datasheet curves: output current against temperature (model), against the supply and after EN (transistors)."""
import pathlib
import re
import subprocess
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
from measure import load  # noqa: E402

CORNERS = {
    "tt": {"label": "tt, 3.3 V", "supply": 3.3, "temperature": 27.0, "color": "tab:green"},
    "ss_cold": {"label": "ss, wcs, 2.2 V", "supply": 2.2, "temperature": -40.0, "color": "tab:blue"},
    "ff_hot": {"label": "ff, bcs, 3.6 V", "supply": 3.6, "temperature": 125.0, "color": "tab:red"},
}
RANGES = (("lo", "low", 1e9, "500 nA range, output current (nA)"),
          ("hi", "high", 1e6, "5 uA range, output current (uA)"))
TEMPERATURES = list(range(-40, 126, 5))
LINE_RAMP = (30e-6, 130e-6, 2.2, 3.6)   # the line bench's slow supply ramp
EN_EDGE = 20.01e-6                      # EN rises in the stability bench


# MODEL
def model_sweep(corner, supply):
    """Source output of the model on both ranges over temperature, at one supply."""
    lines = []
    for high in (0, 1):
        for celsius in TEMPERATURES:
            lines.append(f"    range_high = {high}; temperature = {celsius}; #10 "
                         f"$display(\"{high} {celsius} %.9e %.9e\", isrc0, isnk0);")
    body = "\n".join(lines)
    top = f"""`timescale 1ns / 1ps
module sweep;
  logic en, range_high;
  real vdd, temperature;
  real isrc0, isrc1, isrc2, isrc3, isnk0, isnk1, isnk2, isnk3, ipd;
  giebel_bias model (.*);
  initial begin
    vdd = {supply}; temperature = 27.0; range_high = 1'b0; en = 1'b1;
    #20000;
{body}
    $finish;
  end
endmodule
"""
    with tempfile.TemporaryDirectory() as work:
        source = pathlib.Path(work) / "sweep.sv"
        binary = pathlib.Path(work) / "sweep.vvp"
        source.write_text(top)
        subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model" / corner), "-o", str(binary),
                        str(ROOT / "model" / "giebel_bias.sv"), str(source)], check=True)
        output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    sweep = {0: [], 1: []}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] in "01":
            sweep[int(fields[0])].append((float(fields[1]), float(fields[2])))
    if any(len(points) != len(TEMPERATURES) for points in sweep.values()):
        raise SystemExit(f"model sweep at {corner}: incomplete output")
    return sweep


def circuit_point(run_dir, corner, range_name):
    log = (run_dir / "model" / corner / "command.log").read_text()
    match = re.search(rf"^circuit_{range_name} = (\S+)", log, re.MULTILINE)
    if not match:
        raise SystemExit(f"{corner}: no circuit_{range_name} in the model bench's log")
    return float(match.group(1))


# FIGURES
def temperature_figure(run_dir, out):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner, style in CORNERS.items():
        sweep = model_sweep(corner, style["supply"])
        for axis, (short, _, scale, title) in zip(axes, RANGES):
            high = 1 if short == "hi" else 0
            axis.plot([t for t, _ in sweep[high]], [i * scale for _, i in sweep[high]],
                      color=style["color"], label=f"model, {style['label']}")
            axis.plot([style["temperature"]], [circuit_point(run_dir, corner, short)], "o",
                      color=style["color"], label=f"transistors, {corner}")
            axis.set_title(title, fontsize=9)
            axis.set_xlabel("temperature (C)")
            axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out / "iout_temperature.png", dpi=90)


def transistor_figure(run_dir, out, bench, prefix, points, xlabel, legend, name):
    """Source output on both ranges at the three corners, from the currents that a bench wrote."""
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner, style in CORNERS.items():
        time, columns = load(run_dir / bench / corner / "currents.dat")
        for axis, (_, long_name, scale, title) in zip(axes, RANGES):
            curve = points(time, [i * scale for i in columns[f"{prefix}_{long_name}_src0"]])
            axis.plot([x for x, _ in curve], [y for _, y in curve], color=style["color"], label=legend(corner, style))
            axis.set_title(title, fontsize=9)
            axis.set_xlabel(xlabel)
            axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / name, dpi=90)


def supply_points(time, currents):
    start, stop, low, high = LINE_RAMP
    return [(low + (t - start) / (stop - start) * (high - low), i) for t, i in zip(time, currents) if start <= t <= stop]


def enable_points(time, currents):
    return [((t - EN_EDGE) * 1e6, i) for t, i in zip(time, currents) if EN_EDGE - 2e-6 <= t <= EN_EDGE + 20e-6]


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_datasheet.py SIGNOFF_SPEC_DIR OUT_DIR")
    run_dir, out = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    temperature_figure(run_dir, out)
    transistor_figure(run_dir, out, "line", "dut", supply_points, "supply (V)",
                      lambda corner, style: f"{corner}, {style['temperature']:g} C", "iout_supply.png")
    transistor_figure(run_dir, out, "stability", "main", enable_points, "time after EN (us)",
                      lambda corner, style: corner, "en_response.png")


if __name__ == "__main__":
    main()
