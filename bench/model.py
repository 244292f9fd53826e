#!/usr/bin/env python3
"""Model bench: characterises the blocks at the corner, runs the real-number model in Icarus and compares it with
the whole circuit."""
import math
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import BenchDataError, load  # noqa: E402

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
PAIR_RATIO = 8
ROOM = 27.0
TEMPERATURES = {"COLD": -40.0, "ROOM": 27.0, "HOT": 125.0}
SUPPLIES = (2.2, 3.3, 3.6)
NOMINAL_SUPPLY = 3.3
RANGES = {"LO": 500e-9, "HI": 5e-6}
OUTPUTS = [f"xsrc{k}" for k in range(4)] + [f"xsnk{k}" for k in range(4)]

# Start-up times are not characterised from blocks: the model takes the startup bench's worst
# figure at each corner (CI run of commit 7d8d925, bias_core extracted), in us. A corner without
# its own figure, such as a crossing, gets the slowest.
START_UP = {
    "tt": {"LO": 3.09, "HI": 0.43},
    "ss_cold": {"LO": 5.35, "HI": 0.85},
    "ff_hot": {"LO": 2.46, "HI": 0.44},
}

DECKS = pathlib.Path(__file__).resolve().parent / "model"
MODEL = pathlib.Path(__file__).resolve().parent.parent / "model" / "giebel_bias.sv"
PARAMETERS = "giebel_bias_parameters.svh"


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


# LOOP TABLE
def loop_table(columns, celsius):
    """Pair factor and mirror ratios at each forced current of the split loop."""
    needed = ["i(vi1)", "i(vi2)", "v(xa.vs)", "i(vi1c)"] + [f"i(vs{k})" for k in range(4)] \
        + [f"i(vk{k})" for k in range(4)]
    for name in needed:
        if name not in columns:
            raise BenchDataError(f"split loop: no column {name}")
    rows = []
    for index, forced in enumerate(columns["i(vi1)"]):
        returned = columns["i(vi2)"][index]
        source = columns["v(xa.vs)"][index]
        if forced <= 0 or returned <= 0 or source <= 0:
            raise BenchDataError(f"split loop: row {index} is not a conducting loop")
        ratio = PAIR_RATIO * forced / returned
        if ratio <= 1:
            raise BenchDataError(f"split loop: row {index} has the pair reversed")
        sources = [-columns[f"i(vs{k})"][index] / forced for k in range(4)]
        sinks = [-columns[f"i(vk{k})"][index] / forced for k in range(4)]
        core = columns["i(vi1c)"][index] / forced
        if min(sources + sinks + [core]) <= 0:
            raise BenchDataError(f"split loop: row {index} has a mirror that does not conduct")
        rows.append({
            "current": forced,
            "eta": source / (thermal_voltage(celsius) * math.log(ratio)),
            "core": core,
            "source": sum(sources) / 4,
            "sink": sum(sinks) / 4,
        })
    rows.sort(key=lambda row: row["current"])
    return rows


def interpolate(rows, key, current):
    """Linear in the logarithm of the current, between the two nearest rows."""
    if current < rows[0]["current"] or current > rows[-1]["current"]:
        raise BenchDataError(f"{current:.3e} A lies outside the characterised currents")
    for low, high in zip(rows, rows[1:]):
        if low["current"] <= current <= high["current"]:
            span = math.log(high["current"] / low["current"])
            weight = math.log(current / low["current"]) / span if span > 0 else 0.0
            return low[key] + weight * (high[key] - low[key])
    raise BenchDataError("characterised currents are not in order")


def operating_point(rows, resistance, celsius):
    """Loop current where the pair's voltage across the string equals the string's own drop."""
    def excess(current):
        eta = interpolate(rows, "eta", current)
        core = interpolate(rows, "core", current)
        return eta * thermal_voltage(celsius) * math.log(PAIR_RATIO * core) / resistance - current

    low, high = rows[0]["current"], rows[-1]["current"]
    if excess(low) <= 0 or excess(high) >= 0:
        raise BenchDataError("the loop has no operating point inside the characterised currents")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# FITS
def quadratic_in_temperature(values):
    """Room value and first and second temperature coefficients through the cold, room and hot points."""
    cold, room, hot = (values[name] for name in ("COLD", "ROOM", "HOT"))
    if room == 0:
        raise BenchDataError("zero room value")
    below = TEMPERATURES["COLD"] - ROOM
    above = TEMPERATURES["HOT"] - ROOM
    # cold/room - 1 = tc1*below + tc2*below^2, hot/room - 1 = tc1*above + tc2*above^2
    a, b = cold / room - 1, hot / room - 1
    tc2 = (b / above - a / below) / (above - below)
    tc1 = a / below - tc2 * below
    return room, tc1, tc2


def supply_coefficient(by_supply):
    """Relative change per volt between the lowest and the highest supply, about the nominal value."""
    low, high = by_supply[SUPPLIES[0]], by_supply[SUPPLIES[-1]]
    nominal = by_supply[NOMINAL_SUPPLY]
    if nominal == 0:
        raise BenchDataError("zero value at the nominal supply")
    return (high - low) / ((SUPPLIES[-1] - SUPPLIES[0]) * nominal)


# CHARACTERISATION
def characterise(run_dir):
    parameters = {}
    for range_name, forced in RANGES.items():
        resistance = {}
        loop = {}
        for point, celsius in TEMPERATURES.items():
            for supply in SUPPLIES:
                path = pathlib.Path(run_dir) / f"{range_name.lower()}_{celsius:g}_{supply:g}.txt"
                _, columns = load(path)
                if "v(xr.vs)" not in columns:
                    raise BenchDataError(f"{path}: no column v(xr.vs)")
                drop = columns["v(xr.vs)"][0]
                if drop <= 0:
                    raise BenchDataError(f"{path}: the string does not conduct")
                resistance[point, supply] = drop / forced
                loop[point, supply] = loop_table(columns, celsius)

        room, tc1, tc2 = quadratic_in_temperature({p: resistance[p, NOMINAL_SUPPLY] for p in TEMPERATURES})
        parameters[f"R_{range_name}"] = room
        parameters[f"R_{range_name}_TC1"] = tc1
        parameters[f"R_{range_name}_TC2"] = tc2
        for point, celsius in TEMPERATURES.items():
            parameters[f"R_{range_name}_LINE_{point}"] = supply_coefficient(
                {s: resistance[point, s] for s in SUPPLIES})
            values = {}
            for supply in SUPPLIES:
                rows = loop[point, supply]
                current = operating_point(rows, resistance[point, supply], celsius)
                values[supply] = {key: interpolate(rows, key, current) for key in ("eta", "core", "source", "sink")}
            parameters[f"ETA_{range_name}_{point}"] = values[NOMINAL_SUPPLY]["eta"]
            for key, name in (("core", "KCORE"), ("source", "KSRC"), ("sink", "KSNK")):
                parameters[f"{name}_{range_name}_{point}"] = values[NOMINAL_SUPPLY][key]
                parameters[f"{name}_{range_name}_LINE_{point}"] = supply_coefficient(
                    {s: values[s][key] for s in SUPPLIES})
    return parameters


def power_down(log_text):
    parameters = {}
    for point, celsius in TEMPERATURES.items():
        match = re.search(rf"^ipd_{celsius:g}\s*=\s*(\S+)", log_text, re.MULTILINE)
        if not match:
            raise BenchDataError(f"power-down deck: no figure at {celsius:g} C")
        parameters[f"IPD_{point}"] = -float(match.group(1))
    return parameters


def circuit_currents(log_text):
    """Every output of the whole circuit on both ranges, in A, as the load's meter reads it."""
    currents = {"LO": [], "HI": []}
    for range_name in currents:
        for load_name in OUTPUTS:
            match = re.search(rf"^{range_name.lower()}_{load_name}\s*=\s*(\S+)", log_text, re.MULTILINE)
            if not match:
                raise BenchDataError(f"circuit deck: no {range_name.lower()}_{load_name}")
            currents[range_name].append(float(match.group(1)))
    for range_name, values in currents.items():
        if min(values) <= 0:
            raise BenchDataError(f"circuit deck: an output on range {range_name} does not conduct")
    return currents


def worst_error(model, circuit):
    """Largest difference of the model from the circuit over the outputs, in % of the circuit's current."""
    if len(model) != len(circuit) or not model:
        raise BenchDataError("model and circuit give different outputs")
    worst = 0.0
    for predicted, simulated in zip(model, circuit):
        if simulated <= 0 or predicted != predicted:
            raise BenchDataError("an output is missing or unknown")
        worst = max(worst, abs(predicted - simulated) / simulated * 100)
    return worst


# MODEL RUN
def write_parameters(parameters, path, corner):
    lines = [f"// Generated by bench/model.py from the block simulations at corner {corner}. Do not edit."]
    for name in sorted(parameters):
        lines.append(f"localparam real {name} = {parameters[name]:.9e};")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def model_currents(run_dir, supply, celsius):
    top = pathlib.Path(run_dir) / "model_run.sv"
    top.write_text(f"""`timescale 1ns / 1ps
module model_run;
  logic en, range_high;
  real vdd, temperature;
  real isrc0, isrc1, isrc2, isrc3, isnk0, isnk1, isnk2, isnk3, ipd;

  giebel_bias model (.*);

  initial begin
    vdd = {supply}; temperature = {celsius}; en = 1'b1;
    read_range(1'b0, "lo");
    read_range(1'b1, "hi");
    $finish;
  end

  task read_range(input logic high, input string name);
    en = 1'b0; range_high = high; #100;
    en = 1'b1; #20000;
    $display("%s = %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e", name,
             isrc0, isrc1, isrc2, isrc3, isnk0, isnk1, isnk2, isnk3);
  endtask
endmodule
""")
    binary = pathlib.Path(run_dir) / "model_run.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(run_dir), "-o", str(binary), str(MODEL), str(top)],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    currents = {}
    for range_name in RANGES:
        match = re.search(rf"^{range_name.lower()} = (.*)$", result.stdout, re.MULTILINE)
        if not match:
            raise BenchDataError(f"model run: no currents on range {range_name}")
        currents[range_name] = [float(value) for value in match.group(1).split()]
    return currents


# SIMULATION
def run_deck(name, run_dir, root, supply=None):
    text = (DECKS / f"{name}.sp").read_text().replace("$ROOT", str(root))
    label = name if supply is None else f"{name}_{supply:g}"
    if supply is not None:
        text = text.replace("$SUPPLY", f"{supply:g}")
    deck = pathlib.Path(run_dir) / f"model_{label}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True)
    log = pathlib.Path(run_dir) / f"model_{label}.log"
    log.write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("Error")]
    if result.returncode != 0 or errors:
        raise BenchDataError(f"{name} deck failed: {errors[:3] or result.returncode}")
    return result.stdout


def main():
    run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    supply = float(os.environ["SIGNOFF_VDD"])
    celsius = float(os.environ["SIGNOFF_TEMP"])
    root = pathlib.Path.cwd()
    start_up = START_UP.get(corner, {name: max(times[name] for times in START_UP.values()) for name in RANGES})

    for block_supply in SUPPLIES:
        run_deck("blocks", run_dir, root, block_supply)
    parameters = characterise(run_dir)
    parameters.update(power_down(run_deck("powerdown", run_dir, root)))
    for range_name in RANGES:
        parameters[f"T_START_{range_name}"] = start_up[range_name]
    write_parameters(parameters, run_dir / PARAMETERS, corner)

    model = model_currents(run_dir, supply, celsius)
    circuit = circuit_currents(run_deck("circuit", run_dir, root))
    for range_name, scale, unit in (("LO", 1e9, "nA"), ("HI", 1e6, "uA")):
        low = range_name.lower()
        print(f"model_{low} = {min(model[range_name]) * scale:.4f}")
        print(f"circuit_{low} = {min(circuit[range_name]) * scale:.4f}")
        print(f"err_{low} = {worst_error(model[range_name], circuit[range_name]):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchDataError, subprocess.CalledProcessError, KeyError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
