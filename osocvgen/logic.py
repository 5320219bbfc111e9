# Logic step

import itertools
import json
from functools import lru_cache
from pathlib import Path

from jinja2 import Environment, FileSystemLoader, StrictUndefined

from . import pool
from .netlist import netlist_ports

DECKS = Path(__file__).resolve().parent / "decks"
PULL_OHMS = 1e6
RAIL_FRACTION = 0.10
SIM_OPTIONS = "method=gear reltol=1e-4 trtol=0.15"


class LogicError(Exception):
    pass


@lru_cache(maxsize=1)
def deck_env():
    return Environment(loader=FileSystemLoader(str(DECKS)), undefined=StrictUndefined,
                       trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def supplies(cell_data, header):
    """Supply pins at their voltage_map value."""
    volts = {}
    for pin, info in cell_data["pg_pins"].items():
        name = info["voltage_name"]
        if name not in header["voltage_map"]:
            raise LogicError(f"{cell_data['name']}: pg_pin {pin} has no voltage_map entry {name}")
        volts[pin] = header["voltage_map"][name]
    return volts


def signal_pins(cell_data, netlist):
    """Inputs and outputs in the netlist's port order."""
    _, ports = netlist_ports(netlist)
    inputs = [p for p in ports if cell_data["pins"].get(p, {}).get("direction") == "input"]
    outputs = [p for p in ports if cell_data["pins"].get(p, {}).get("direction") in ("output", "inout")]
    unknown = [p for p in ports if p not in cell_data["pins"] and p not in cell_data["pg_pins"]]
    if unknown:
        raise LogicError(f"{cell_data['name']}: netlist ports {unknown} are not Liberty pins")
    return ports, inputs, outputs


def classify(low, high, vdd):
    """0, 1 or Z from the output under a weak pull down and a weak pull up."""
    band = RAIL_FRACTION * vdd
    if low < band and high < band:
        return "0"
    if low > vdd - band and high > vdd - band:
        return "1"
    if low < band and high > vdd - band:
        return "Z"
    raise LogicError(f"output is neither driven nor floating (pulled low {low:.3f} V, pulled high {high:.3f} V)")


def truth_table(cell, cell_data, header, netlist, models, corner):
    ports, inputs, outputs = signal_pins(cell_data, netlist)
    vdd = corner.vdd
    vectors = []
    for index, bits in enumerate(itertools.product((0, 1), repeat=len(inputs))):
        vectors.append({"index": index, "bits": bits,
                        "drive": {pin: bit * vdd for pin, bit in zip(inputs, bits)}})
    deck = deck_env().get_template("logic.sp.j2").render(
        cell=cell, models=pool.run_path(models), netlist=pool.run_path(netlist), temp=corner.temp, ports=ports,
        supplies=supplies(cell_data, header), sides={}, options=SIM_OPTIONS, inputs=inputs, outputs=outputs,
        vectors=vectors, vdd=vdd, pull_ohms=PULL_OHMS)
    job = pool.Job(f"{cell} logic", deck, [models, netlist], [f"v{v['index']}" for v in vectors], len(vectors))
    print(f"  logic {cell}: {len(vectors)} input vectors", flush=True)
    result = pool.run_jobs([job], progress=f"logic {cell}")[0]
    rows = []
    for vector in vectors:
        values = result[f"v{vector['index']}"]
        row = {"inputs": dict(zip(inputs, vector["bits"]))}
        for pin in outputs:
            try:
                row[pin] = classify(values[f"{pin}_low"], values[f"{pin}_high"], vdd)
            except LogicError as err:
                raise LogicError(f"{cell} {pin} at {row['inputs']}: {err}") from None
        rows.append(row)
    return inputs, outputs, rows


def minimise(inputs, ones, free=()):
    """Prime implicants by Quine-McCluskey, then a greedy cover, as a list of cubes.

    free holds the minterms whose value does not matter (a floating output).
    """
    width = len(inputs)
    if not ones:
        return []
    if len(set(ones) | set(free)) == 2 ** width:
        return ["-" * width]
    terms = {format(m, f"0{width}b") for m in set(ones) | set(free)}
    primes = set()
    while terms:
        merged, used = set(), set()
        for a, b in itertools.combinations(sorted(terms), 2):
            diff = [i for i in range(width) if a[i] != b[i]]
            if len(diff) == 1 and "-" not in (a[diff[0]], b[diff[0]]):
                merged.add(a[:diff[0]] + "-" + a[diff[0] + 1:])
                used.update((a, b))
        primes.update(terms - used)
        terms = merged

    def covers(cube, minterm):
        bits = format(minterm, f"0{width}b")
        return all(c in ("-", b) for c, b in zip(cube, bits))

    left, chosen = set(ones), []
    while left:
        best = max(sorted(primes), key=lambda c: (sum(covers(c, m) for m in left), c.count("-")))
        chosen.append(best)
        left = {m for m in left if not covers(best, m)}
    return sorted(chosen)


def cube_text(inputs, cube):
    literals = [(pin if bit == "1" else f"!{pin}") for pin, bit in zip(inputs, cube) if bit != "-"]
    return "&".join(literals) if literals else "1"


def function_text(inputs, cubes):
    if not cubes:
        return "0"
    if len(cubes) == 1:
        return f"({cube_text(inputs, cubes[0])})"
    return " | ".join(f"({cube_text(inputs, c)})" for c in cubes)


def state_text(state):
    """Liberty boolean of a side state, e.g. !S&A1."""
    return "&".join(pin if bit else f"!{pin}" for pin, bit in state.items())


def toggles(inputs, outputs, rows):
    """(output, pin, side state, output with the pin low, output with the pin high) for every toggle."""
    table = {tuple(r["inputs"][p] for p in inputs): r for r in rows}
    for out in outputs:
        for pin in inputs:
            others = [p for p in inputs if p != pin]
            for bits in itertools.product((0, 1), repeat=len(others)):
                state = dict(zip(others, bits))
                low = table[tuple(0 if p == pin else state[p] for p in inputs)][out]
                high = table[tuple(1 if p == pin else state[p] for p in inputs)][out]
                yield out, pin, state, low, high


def derive_arcs(inputs, outputs, rows):
    """Arcs by the NAND rule: a side state where toggling the pin toggles the driven output."""
    arcs = []
    for out, pin, state, low, high in toggles(inputs, outputs, rows):
        if "Z" in (low, high) or low == high:
            continue
        sense = "positive_unate" if high == "1" else "negative_unate"
        arcs.append({"pin": pin, "output": out, "state": state,
                     "when": state_text(state), "sense": sense, "type": "combinational"})
    return arcs


def derive_three_state_arcs(inputs, outputs, rows):
    """Enable and disable arcs: a side state where toggling the pin moves the output between driven and Z.

    edge names the way the output moves, which is also Liberty's table: an enable cell_rise is Z to 1,
    and a disable cell_rise is 0 to Z, where a pull to the other rail moves the released output up.
    """
    arcs = []
    for out, pin, state, low, high in toggles(inputs, outputs, rows):
        if sorted((low, high)) not in (["0", "Z"], ["1", "Z"]):
            continue
        driven = low if high == "Z" else high
        enables_low = high == "Z"
        edge = "rise" if driven == "1" else "fall"
        common = {"pin": pin, "output": out, "state": state, "when": state_text(state)}
        arcs.append(dict(common, type="three_state_enable", edge=edge,
                         sense="negative_unate" if enables_low else "positive_unate"))
        arcs.append(dict(common, type="three_state_disable", edge="fall" if driven == "1" else "rise",
                         sense="positive_unate" if enables_low else "negative_unate"))
    return arcs


def analyse(cell, cell_data, header, netlist, models, corner, out_dir):
    inputs, outputs, rows = truth_table(cell, cell_data, header, netlist, models, corner)
    functions, three_state = {}, {}
    for out in outputs:
        ones = [i for i, r in enumerate(rows) if r[out] == "1"]
        floats = [i for i, r in enumerate(rows) if r[out] == "Z"]
        functions[out] = function_text(inputs, minimise(inputs, ones, floats))
        if floats:
            three_state[out] = function_text(inputs, minimise(inputs, floats))
    result = {"cell": cell, "inputs": inputs, "outputs": outputs, "rows": rows,
              "functions": functions, "three_state": three_state,
              "arcs": derive_arcs(inputs, outputs, rows) + derive_three_state_arcs(inputs, outputs, rows)}
    out = Path(out_dir) / f"{cell}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1))
    print(f"  logic {cell}: " + ", ".join(f"{o} = {f}" for o, f in functions.items())
          + f", {len(result['arcs'])} arcs with side states", flush=True)
    return result
