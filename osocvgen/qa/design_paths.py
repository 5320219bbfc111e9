# Timed paths through mapped designs

import json
import re
import sys
import time
from pathlib import Path

from .. import config as cfg
from .. import kit, logic, nominal, pool
from ..map_summary import SummaryError, not_mapped_text, read_not_mapped
from . import command, paths
from .refinement import run_name

BUILD = cfg.ROOT / "build"
DESIGNS = cfg.ROOT / "designs"
ROWS = cfg.ROOT / "config" / "design_paths.toml"
SCRIPT = cfg.ROOT / "tcl" / "design_paths.tcl"
CONSTRAINTS = cfg.ROOT / "tcl" / "design_constraints.tcl"
MAP_DIR = BUILD / "map"
BOUND_PCT = paths.BOUND_PCT
EDGES = paths.EDGES
DELAYS = ("max", "min")
SENSES = ("positive", "negative")
KEYS = {"name", "design", "from", "to", "sense", "held"}
# a row's own output load in library units, set on every output in place of the constraints' load
OPTIONAL = {"set_load"}
BIT = re.compile(r"^([A-Za-z_]\w*)(?:\[(\d+)\])?$")
# ngspice folds node names to lower case and takes gnd for ground
RESERVED_NODES = {"0", "gnd"}
# A deck runs three times OpenSTA's later arrival past the edge, plus a nominal deck's settle time, because ngspice's
# delay can lie well above OpenSTA's. An output still moving at the end fails the deck.
SETTLE_ARRIVALS = 3.0
MARKER = "OSOC-DESIGN-PATH"
END = "OSOC-END"
FIXED = ("Path Group: unconstrained", "(Path is unconstrained)",
         "Cap        Slew       Delay        Time   Description")


class DesignPathError(paths.PathError):
    pass


# path rows

def read_rows(path=ROWS, designs_dir=DESIGNS):
    """The [[design_path]] rows, checked for shape. The held levels are checked against the mapped design's
    ports by check_row. A row without set_load takes the constraints' load (load None)."""
    path = Path(path)
    rows = []
    for name, entry in command.named_rows(path, "design_path", KEYS, DesignPathError, OPTIONAL):
        for key in ("design", "from", "to"):
            if not isinstance(entry[key], str):
                raise DesignPathError(f"{path}: row {name}: {key} must be a string, not {entry[key]!r}")
        if not command.PLAIN_NAME.match(entry["design"]) or not (Path(designs_dir) / f"{entry['design']}.v").exists():
            raise DesignPathError(f"{path}: row {name}: {entry['design']} is not a design in {designs_dir}")
        for key in ("from", "to"):
            if not BIT.match(entry[key]):
                raise DesignPathError(f"{path}: row {name}: {key} {entry[key]!r} is not a port bit such as a[0]")
        if entry["sense"] not in SENSES:
            raise DesignPathError(f"{path}: row {name}: sense must be one of {list(SENSES)}, not {entry['sense']!r}")
        held = entry["held"]
        if not isinstance(held, dict):
            raise DesignPathError(f"{path}: row {name}: held must be a table of input bits")
        for bit, level in held.items():
            if not BIT.match(bit):
                raise DesignPathError(f"{path}: row {name}: held {bit!r} is not a port bit such as a[0]")
            if isinstance(level, bool) or level not in (0, 1):
                raise DesignPathError(f"{path}: row {name}: held {bit} must be 0 or 1, not {level!r}")
        load = entry.get("set_load")
        if load is not None and (isinstance(load, bool) or not isinstance(load, (int, float)) or not load > 0.0):
            raise DesignPathError(f"{path}: row {name}: set_load must be a positive number, not {load!r}")
        rows.append({"name": name, "design": entry["design"], "from": entry["from"], "to": entry["to"],
                     "sense": entry["sense"], "held": dict(held), "load": None if load is None else float(load)})
    return rows


def row_load(row, constraints):
    """The load on every output of a row's design, in library units."""
    return constraints["load"] if row["load"] is None else row["load"]


def out_edge(row, edge):
    return edge if row["sense"] == "positive" else paths.OTHER[edge]


def check_row(row, bits):
    """A row against its design's port bits ({label: direction}): FROM an input, TO an output, and every other
    input bit held exactly once."""
    where = f"row {row['name']} ({row['design']})"
    if bits.get(row["from"]) != "input":
        raise DesignPathError(f"{where}: from {row['from']} is not an input bit of the design")
    if bits.get(row["to"]) != "output":
        raise DesignPathError(f"{where}: to {row['to']} is not an output bit of the design")
    others = {label for label, direction in bits.items() if direction == "input"} - {row["from"]}
    missing, extra = sorted(others - set(row["held"])), sorted(set(row["held"]) - others)
    if missing or extra:
        raise DesignPathError(f"{where}: held must give every input bit but {row['from']} once; missing {missing}, "
                              f"not other inputs of the design {extra}")


# constraints

CONSTRAINT = re.compile(r"^(set_input_transition|set_load)\s+(\S+)\s+\[(all_inputs|all_outputs)\]$")
TARGETS = {"set_input_transition": "all_inputs", "set_load": "all_outputs"}


def read_constraints(path=CONSTRAINTS):
    """The input transition and the output load of the design constraints, in library units. The file may hold
    these two commands and comments only."""
    path = Path(path)
    if not path.exists():
        raise DesignPathError(f"{path} not found")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        match = CONSTRAINT.match(text)
        if not match or TARGETS[match.group(1)] != match.group(3):
            raise DesignPathError(f"{path}:{number}: unexpected line {text!r}")
        command, value = match.group(1), match.group(2)
        if command in found:
            raise DesignPathError(f"{path}:{number}: {command} is given twice")
        try:
            number_value = float(value)
        except ValueError:
            raise DesignPathError(f"{path}:{number}: {command} value {value!r} is not a number") from None
        if not number_value > 0.0:
            raise DesignPathError(f"{path}:{number}: {command} value {value} is not positive")
        found[command] = number_value
    missing = sorted(set(TARGETS) - set(found))
    if missing:
        raise DesignPathError(f"{path} gives no {', '.join(missing)}")
    return {"input_transition": found["set_input_transition"], "load": found["set_load"]}


# mapped designs

def not_mapped_designs(corner, library, map_dir=MAP_DIR, pending=paths.PENDING):
    """{design: {cell: pending row}} of the designs that the map step's summary reports as not mapped onto the
    corner's library. A summary that is missing, garbled or older than the library fails."""
    summary = Path(map_dir) / f"map_{corner.name}.json"
    if summary.exists() and summary.stat().st_mtime < Path(library).stat().st_mtime:
        raise DesignPathError(f"{summary} is older than {Path(library).name}; run make map again")
    try:
        return read_not_mapped(summary, corner.lib_name, pending, corner.name)
    except SummaryError as err:
        raise DesignPathError(str(err)) from None


def timed_rows(rows, not_mapped):
    """The rows whose designs the map step mapped, and the reason of each other row, which is printed. A row
    whose design is not mapped while cells are left out of the library is no failure, but no row to time is."""
    timed, not_timed = [], []
    for row in rows:
        if row["design"] not in not_mapped:
            timed.append(row)
            continue
        reason = not_mapped_text(row["design"], not_mapped[row["design"]])
        print(f"design_paths: {row['name']} not timed: {reason}", flush=True)
        not_timed.append({"row": row["name"], "reason": reason})
    if not timed:
        raise DesignPathError(f"no row is timed, {len(not_timed)} rows are not: "
                              + "; ".join(f"{item['row']}, {item['reason']}" for item in not_timed))
    return timed, not_timed


def mapped_files(design, map_dir=MAP_DIR, library=None):
    """The design's Yosys netlist and JSON. A file that is missing, or older than the library, fails."""
    netlist, json_path = Path(map_dir) / f"{design}.v", Path(map_dir) / f"{design}.json"
    for found in (netlist, json_path):
        if not found.exists():
            raise DesignPathError(f"{found} not found; run make map first")
        if library is not None and found.stat().st_mtime < Path(library).stat().st_mtime:
            raise DesignPathError(f"{found} is older than {Path(library).name}; run make map again")
    return netlist, json_path


def read_module(json_path, design):
    try:
        module = json.loads(Path(json_path).read_text())["modules"][design]
        if not isinstance(module["ports"], dict) or not isinstance(module["cells"], dict):
            raise TypeError("ports and cells must be tables")
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as err:
        raise DesignPathError(f"{json_path}: no readable module {design} ({err})") from None
    return module


def port_bits(module, design):
    """Each port bit of a mapped module as (label, direction, bit), in the netlist's port order. A bus bit is
    labelled a[0], a one-bit port by its name."""
    found = []
    for name, port in module["ports"].items():
        direction, bits = port.get("direction"), port.get("bits")
        if direction not in ("input", "output") or not command.PLAIN_NAME.match(name):
            raise DesignPathError(f"{design}: port {name} is not a plain input or output")
        if not isinstance(bits, list) or not bits:
            raise DesignPathError(f"{design}: port {name} has no bits")
        offset, upto = port.get("offset", 0), port.get("upto", 0)
        for position, bit in enumerate(bits):
            index = offset + (len(bits) - 1 - position if upto else position)
            label = name if len(bits) == 1 else f"{name}[{index}]"
            found.append((label, direction, bit))
    return found


def node_name(label):
    match = BIT.match(label)
    return match.group(1) if match.group(2) is None else f"{match.group(1)}_{match.group(2)}"


def design_netlist(module, design, cells, rails):
    """The node of every port bit and one X line for each cell instance of a mapped module. cells gives each cell's
    subcircuit ports in order, its supply pins and its outputs; rails gives the supply node of the constants "0"
    and "1"."""
    nets, named = {}, {}

    def claim(node, owner):
        key = node.lower()
        if key in RESERVED_NODES or key in named:
            raise DesignPathError(f"{design}: node {node} of {owner} clashes with "
                                  f"{named.get(key, 'a reserved node')}")
        named[key] = owner

    for supply in sorted({pin for data in cells.values() for pin in data["supplies"]}):
        claim(supply, f"supply {supply}")

    # port bits, inputs first, so that an output wired to an input takes the input's node
    inputs, outputs = {}, {}
    bits = port_bits(module, design)
    for label, direction, bit in sorted(bits, key=lambda item: item[1] != "input"):
        if bit in ("0", "1") and direction == "output":
            outputs[label] = rails[bit]
            continue
        if not isinstance(bit, int) or isinstance(bit, bool):
            raise DesignPathError(f"{design}: port bit {label} is {bit!r}, not a net")
        if bit not in nets:
            nets[bit] = node_name(label)
            claim(nets[bit], f"port bit {label}")
        (inputs if direction == "input" else outputs)[label] = nets[bit]
    if len(set(inputs.values())) != len(inputs):
        raise DesignPathError(f"{design}: two input bits share one net")

    def node(bit, where):
        if bit in ("0", "1"):
            return rails[bit]
        if not isinstance(bit, int) or isinstance(bit, bool):
            raise DesignPathError(f"{where} is {bit!r}, not a net or a constant")
        if bit not in nets:
            nets[bit] = f"n{bit}"
            claim(nets[bit], f"net {bit}")
        return nets[bit]

    # one X line for each instance, in the netlist's port order of its cell
    lines = []
    for number, (instance, data) in enumerate(module["cells"].items(), 1):
        cell = data.get("type")
        if cell not in cells:
            raise DesignPathError(f"{design}: instance {instance} is a {cell}, which the library does not hold")
        ports = cells[cell]["ports"]
        connections = data.get("connections", {})
        foreign = sorted(set(connections) - set(ports))
        if foreign:
            raise DesignPathError(f"{design}: instance {instance} connects {foreign}, not ports of {cell}")
        name = f"x{number}"
        wired = []
        for port in ports:
            if port in cells[cell]["supplies"]:
                wired.append(port)
            elif port in connections:
                bits_of = connections[port]
                if not isinstance(bits_of, list) or len(bits_of) != 1:
                    raise DesignPathError(f"{design}: instance {instance} pin {port} is not one bit")
                wired.append(node(bits_of[0], f"{design}: instance {instance} pin {port}"))
            elif port in cells[cell]["outputs"]:
                wired.append(f"{name}_open_{port}")
                claim(wired[-1], f"instance {instance} pin {port}")
            else:
                raise DesignPathError(f"{design}: instance {instance} leaves input {port} of {cell} open")
        lines.append(f"{name} {' '.join(wired)} {cell}")
    return {"inputs": inputs, "outputs": outputs, "instances": lines}


def design_cells(module):
    return sorted({data.get("type") for data in module["cells"].values()})


def netlist_counts(netlist, cells):
    """How often the Verilog netlist instantiates each cell, to hold it to the JSON of the same Yosys run."""
    text = Path(netlist).read_text()
    return {cell: len(re.findall(rf"^\s*{re.escape(cell)}\s", text, re.M)) for cell in cells}


# OpenSTA

def tcl_word(text):
    return "{" + text + "}"


def write_sta_inputs(rows, netlists, out_dir, library, constraints=CONSTRAINTS):
    """The list that tcl/design_paths.tcl reads: the library, the constraints and each design's rows, each with
    its own output load or an empty word for the constraints' load."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    entries = []
    for design, netlist in netlists.items():
        lines = []
        for row in rows:
            if row["design"] != design:
                continue
            held = " ".join(f"{tcl_word(bit)} {level}" for bit, level in sorted(row["held"].items()))
            load = "" if row["load"] is None else repr(row["load"])
            lines.append(f"    {{{row['name']} {tcl_word(row['from'])} {tcl_word(row['to'])} {{{held}}} "
                         f"{tcl_word(load)}}}")
        entries.append(f"  {{{design} {tcl_word(str(Path(netlist).resolve()))} {{\n" + "\n".join(lines) + "\n  }}")
    listing = out_dir / "design_paths.tcl"
    listing.write_text(f"set library {tcl_word(str(Path(library).resolve()))}\n"
                       f"set constraints {tcl_word(str(Path(constraints).resolve()))}\n"
                       "set designs {\n" + "\n".join(entries) + "\n}\n")
    return listing


def parse_report(lines, row, edge, delay):
    """Arrival, input slew and the instances of one report_checks section. The path must start at FROM with the
    input edge and end at TO with the edge that the row's sense gives."""
    where = f"OpenSTA {delay} report of {row['name']} ({edge} input)"
    rows, arrival, path_type = [], None, None
    starts = {f"Startpoint: {row['from']} (input port)", f"Endpoint: {row['to']} (output port)"}
    for line in lines:
        text = line.strip()
        if not text or set(text) == {"-"} or text in FIXED or text in starts:
            continue
        if text.startswith("Path Type: "):
            path_type = text[len("Path Type: "):]
            if path_type != delay:
                raise DesignPathError(f"{where}: the report is of path type {path_type}")
            continue
        if text.startswith("Startpoint:") or text.startswith("Endpoint:"):
            raise DesignPathError(f"{where}: unexpected {text!r}")
        match = paths.EXTERNAL.match(line)
        if match:
            if float(match.group(2)) != 0.0 or paths.MARK[match.group(3)] != edge or rows:
                raise DesignPathError(f"{where}: unexpected input external delay {text!r}")
            continue
        match = paths.ARRIVAL.match(line)
        if match:
            if arrival is not None:
                raise DesignPathError(f"{where}: two arrival times")
            arrival = float(match.group(1))
            continue
        match = paths.ROW.match(line)
        if not match:
            raise DesignPathError(f"{where}: unparsed line {text!r}")
        cap, slew, step, at, mark, pin, kind = match.groups()
        if slew is None and cap is not None:
            cap, slew = None, cap
        rows.append({"cap": float(cap) if cap else None, "slew": float(slew), "delay": float(step),
                     "time": float(at), "edge": paths.MARK[mark], "pin": pin, "kind": kind})
    if path_type is None:
        raise DesignPathError(f"{where}: no path type")
    if arrival is None:
        raise DesignPathError(f"{where}: no data arrival time")
    if len(rows) < 2:
        raise DesignPathError(f"{where}: the path has {len(rows)} pins")
    first, last = rows[0], rows[-1]
    if (first["pin"], first["kind"]) != (row["from"], "in") or first["edge"] != edge:
        raise DesignPathError(f"{where}: the path starts at {first['pin']} ({first['kind']}) {first['edge']}, "
                              f"not at input {row['from']} {edge}")
    if (last["pin"], last["kind"]) != (row["to"], "out") or last["edge"] != out_edge(row, edge):
        raise DesignPathError(f"{where}: the path ends at {last['pin']} ({last['kind']}) {last['edge']}, "
                              f"not at output {row['to']} {out_edge(row, edge)}")
    if last["time"] != arrival:
        raise DesignPathError(f"{where}: the last pin's time {last['time']} is not the arrival {arrival}")
    middle = rows[1:-1]
    if len(middle) % 2 or any("/" not in entry["pin"] or entry["kind"] in ("in", "out") for entry in middle):
        raise DesignPathError(f"{where}: the path's inner pins {[entry['pin'] for entry in middle]} are not pairs "
                              "of cell pins")
    stages = [{"instance": pin_row["pin"].rsplit("/", 1)[0], "cell": pin_row["kind"],
               "from": pin_row["pin"], "to": out_row["pin"], "delay": out_row["delay"]}
              for pin_row, out_row in zip(middle[::2], middle[1::2])]
    return {"arrival": arrival, "input_slew": first["slew"], "stages": stages}


def parse_sta(text, rows):
    """Every row's max and min report for both input edges. A line outside a report or a missing report fails."""
    sections, current = {}, None
    for line in text.splitlines():
        if line.startswith(MARKER + " "):
            parts = line.split()
            if len(parts) != 4 or parts[2] not in EDGES or parts[3] not in DELAYS:
                raise DesignPathError(f"OpenSTA: garbled marker {line!r}")
            current = tuple(parts[1:])
            if current in sections:
                raise DesignPathError(f"OpenSTA: {' '.join(current)} reported twice")
            sections[current] = []
            continue
        if line.strip() == END:
            current = "end"
            continue
        if current is None or current == "end":
            if line.strip():
                raise DesignPathError(f"OpenSTA: unexpected line {line.strip()!r}")
            continue
        sections[current].append(line)
    if current != "end":
        raise DesignPathError("OpenSTA stopped before the end of the row list")
    wanted = {(row["name"], edge, delay) for row in rows for edge in EDGES for delay in DELAYS}
    extra = set(sections) - wanted
    if extra:
        raise DesignPathError(f"OpenSTA reported sections that are not in the list: {sorted(extra)}")
    found = {}
    for key in sorted(wanted):
        if key not in sections:
            raise DesignPathError(f"OpenSTA: no {key[2]} report for {key[0]} ({key[1]} input)")
    for row in rows:
        for edge in EDGES:
            for delay in DELAYS:
                found[row["name"], edge, delay] = parse_report(sections[row["name"], edge, delay], row, edge, delay)
    return found


# ngspice

def cell_table(prepared, cells, header):
    """Each cell's subcircuit ports in order, its supply pins and outputs, and the supplies at their voltages."""
    table, supplies = {}, {}
    for cell in cells:
        data = prepared["liberty"]["cells"][cell]
        ports = logic.signal_pins(data, prepared["netlists"][cell])[0]
        cell_supplies = logic.supplies(data, header)
        supplies.update(cell_supplies)
        outputs = [port for port in ports if data["pins"].get(port, {}).get("direction") in ("output", "inout")]
        table[cell] = {"ports": ports, "supplies": sorted(cell_supplies), "outputs": outputs,
                       "pg_pins": data["pg_pins"]}
    return table, supplies


def rail_nodes(table, supplies, vdd):
    """The supply nodes that tie a constant 0 and 1: the one primary ground and the one primary power pin."""
    found = {}
    for bit, kind, volts in (("0", "primary_ground", 0.0), ("1", "primary_power", vdd)):
        names = sorted({pin for data in table.values() for pin, info in data["pg_pins"].items()
                        if info["pg_type"] == kind})
        if len(names) != 1 or abs(supplies[names[0]] - volts) > 1e-9:
            raise DesignPathError(f"the design's cells have the {kind} pins {names}, where one at {volts} V is needed")
        found[bit] = names[0]
    return found


def stop_time(ramp, arrivals, load, floor):
    """Stop time and settle time of a deck, from the later of OpenSTA's arrivals in seconds."""
    settle = SETTLE_ARRIVALS * max(arrivals) + 4.0 * (floor + load * nominal.SETTLE_OHMS) + 2.0 * ramp
    return nominal.LEAD_S + ramp + settle, settle


def design_job(row, edge, module, prepared, corner, config, constraints, header, arrivals):
    """One deck of a row and input edge: every instance of the mapped design, the held inputs at DC, the
    toggling input a straight ramp, and the row's load on every output port bit."""
    vdd = corner.vdd
    cells = design_cells(module)
    table, supplies = cell_table(prepared, cells, header)
    netlist = design_netlist(module, row["design"], table, rail_nodes(table, supplies, vdd))
    models = kit.models_for(prepared, cells)
    netlists = sorted({prepared["netlists"][cell] for cell in cells})

    def level(name, direction):
        return header[f"{name}_{direction}"] / 100.0 * vdd

    ramp = nominal._ramp(constraints["input_transition"], header, edge)
    load = row_load(row, constraints) * header["cap_scale"]
    floor = max(nominal.settle_floor(cell, config) for cell in cells)
    tstop, settle = stop_time(ramp, [arrival * header["time_scale"] for arrival in arrivals], load, floor)
    tmax = max(1e-13, min(paths.PATH_STEP_S, (ramp + load * nominal.STEP_OHMS) / 20.0))
    start, stop = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    pwl = [0.0, start, nominal.LEAD_S, start, nominal.LEAD_S + ramp, stop, tstop, stop]
    direction = out_edge(row, edge)
    held = {netlist["inputs"][bit]: level_bit * vdd for bit, level_bit in sorted(row["held"].items())}
    target = netlist["outputs"][row["to"]]
    if target in netlist["inputs"].values() or target in supplies:
        raise DesignPathError(f"row {row['name']}: {row['to']} is not driven by a cell")
    deck = logic.deck_env().get_template("design_path.sp.j2").render(
        name=row["name"], design=row["design"], in_dir=edge, models=pool.run_path(models),
        netlists=[pool.run_path(path) for path in netlists], temp=corner.temp, options=logic.SIM_OPTIONS,
        supplies=supplies, held=held, source=netlist["inputs"][row["from"]], pwl=[nominal._fmt(v) for v in pwl],
        instances=netlist["instances"], loads=sorted(netlist["outputs"].items()), load=nominal._fmt(load),
        target=target, tstep=nominal._fmt(tmax), tstop=nominal._fmt(tstop), tmax=nominal._fmt(tmax),
        in_volts=nominal._fmt(level("input_threshold_pct", edge)),
        out_volts=nominal._fmt(level("output_threshold_pct", direction)), out_dir=direction,
        start_at=nominal._fmt(nominal.LEAD_S / 2.0), final=nominal._fmt(tstop - 0.01 * settle))
    job = pool.Job(f"design path {row['name']} {edge}", deck, [models, *netlists], ["design"])
    rails = {"rise": vdd, "fall": 0.0}
    return job, {"start_volts": rails[paths.OTHER[direction]], "final_volts": rails[direction]}


def spice_delay(name, result, plan, header, vdd):
    """The deck's delay in library time units, once the output has started and ended at its rails."""
    try:
        values = result["design"]
        delay, start, settle = values["delay"], values["start"], values["settle"]
    except (KeyError, TypeError) as err:
        raise DesignPathError(f"{name}: the deck gave no measure {err}") from None
    band = nominal.SETTLE_BAND * vdd
    if abs(start - plan["start_volts"]) > band:
        raise DesignPathError(f"{name}: the output starts at {start:.3f} V, not at {plan['start_volts']:.3f} V")
    if abs(settle - plan["final_volts"]) > band:
        raise DesignPathError(f"{name}: the output did not settle ({settle:.3f} V, not {plan['final_volts']:.3f} V)")
    if not delay > 0.0:
        raise DesignPathError(f"{name}: the delay {delay} is not positive")
    return delay / header["time_scale"]


# gate

def compare(sta, spice):
    """OpenSTA's max and min against the one ngspice delay, each judged on its own."""
    found = {}
    for delay in DELAYS:
        error, passed = paths.judge(sta[delay], spice)
        found[delay] = {"sta": sta[delay], "error_pct": error, "passed": passed}
    return found


def worst(comparisons):
    """The comparison of the largest error, either sign."""
    if not comparisons:
        raise DesignPathError("no comparison to judge")
    return max(comparisons, key=lambda item: abs(item["error_pct"]))


def header_of(library):
    """The merged library's header, whose units and thresholds OpenSTA reads."""
    try:
        return kit.parse_header(paths.parse_merged(library))
    except kit.KitError as err:
        raise DesignPathError(f"{library}: {err}") from None


def run(corner_name, config_path=None, pending=None, rows_path=ROWS, map_dir=MAP_DIR):
    pending = pending or paths.PENDING
    started = time.time()
    config = cfg.load(config_path)
    corner = cfg.corner_by_name(config, corner_name)
    library_cells, _ = paths.library_cells(config, corner.name, pending)
    listed_rows = read_rows(rows_path)
    constraints = read_constraints(CONSTRAINTS)
    library = paths.merged_library(corner)
    header = header_of(library)
    to_ps = header["time_scale"] / 1e-12
    print(f"design_paths: {len(listed_rows)} rows, input transition {constraints['input_transition'] * to_ps:g} ps "
          f"and load {constraints['load'] * header['cap_scale'] * 1e15:g} fF on every output "
          f"({CONSTRAINTS.name}) where a row sets no load of its own", flush=True)

    # leave out the rows of designs that are not mapped
    rows, not_timed = timed_rows(listed_rows, not_mapped_designs(corner, library, map_dir, pending))

    # mapped designs
    modules, netlists = {}, {}
    for design in sorted({row["design"] for row in rows}):
        netlist, json_path = mapped_files(design, map_dir, library)
        module = read_module(json_path, design)
        cells = design_cells(module)
        foreign = [cell for cell in cells if cell not in library_cells]
        if foreign:
            raise DesignPathError(f"{json_path}: {design} holds {foreign}, which the library does not")
        json_counts = {cell: sum(1 for data in module["cells"].values() if data["type"] == cell) for cell in cells}
        if netlist_counts(netlist, cells) != json_counts:
            raise DesignPathError(f"{design}: {netlist.name} and {json_path.name} hold different cells; run make map")
        bits = {label: direction for label, direction, _ in port_bits(module, design)}
        for row in rows:
            if row["design"] == design:
                check_row(row, bits)
        modules[design], netlists[design] = module, netlist
        print(f"design_paths: {design}, " + ", ".join(f"{cell.split('__')[-1]} x{count}"
                                                      for cell, count in json_counts.items()), flush=True)

    # OpenSTA, one run for every row
    print(f"design_paths: OpenSTA on {len(rows)} rows, both input edges, max and min", flush=True)
    out_dir = BUILD / "paths" / f"design_{corner.name}"
    listing = write_sta_inputs(rows, netlists, out_dir, library)
    sta = parse_sta(paths.run_sta(listing, SCRIPT), rows)
    for row in rows:
        for edge in EDGES:
            for delay in DELAYS:
                report = sta[row["name"], edge, delay]
                if report["input_slew"] != constraints["input_transition"]:
                    raise DesignPathError(f"OpenSTA {delay} report of {row['name']} ({edge} input): input slew "
                                          f"{report['input_slew']}, not the constraint's "
                                          f"{constraints['input_transition']}")
            print(f"design_paths: {row['name']} {edge} input, "
                  f"{row_load(row, constraints) * header['cap_scale'] * 1e15:g} fF on every output: OpenSTA max "
                  f"{sta[row['name'], edge, 'max']['arrival'] * to_ps:.2f} ps, min "
                  f"{sta[row['name'], edge, 'min']['arrival'] * to_ps:.2f} ps, "
                  f"{len(sta[row['name'], edge, 'max']['stages'])} stages", flush=True)

    # ngspice, one deck per row and edge
    prepared = kit.prepare(corner, sorted({cell for module in modules.values() for cell in design_cells(module)}),
                           extracted=config["library"].get("extracted", []))
    jobs, plans = [], []
    for row in rows:
        for edge in EDGES:
            arrivals = [sta[row["name"], edge, delay]["arrival"] for delay in DELAYS]
            job, plan = design_job(row, edge, modules[row["design"]], prepared, corner, config, constraints, header,
                                   arrivals)
            jobs.append(job)
            plans.append((row, edge, plan))
    results = pool.run_jobs(jobs, progress="design_paths")

    # judge every comparison
    comparisons, failed = [], []
    for job, (row, edge, plan), result in zip(jobs, plans, results):
        spice = spice_delay(job.name, result, plan, header, corner.vdd)
        found = compare({delay: sta[row["name"], edge, delay]["arrival"] for delay in DELAYS}, spice)
        for delay in DELAYS:
            comparisons.append({"row": row["name"], "edge": edge, "delay": delay, "sta": found[delay]["sta"],
                                "spice": spice, "error_pct": found[delay]["error_pct"],
                                "passed": found[delay]["passed"],
                                "stages": len(sta[row["name"], edge, delay]["stages"])})
            if not found[delay]["passed"]:
                failed.append(f"{row['name']} {edge} {delay} ({found[delay]['error_pct']:+.2f} %)")
        verdict = "pass" if all(item["passed"] for item in found.values()) else "FAIL"
        print(f"design_paths: {row['name']} {edge} input: OpenSTA max {found['max']['sta'] * to_ps:.2f} ps, "
              f"min {found['min']['sta'] * to_ps:.2f} ps, ngspice {spice * to_ps:.2f} ps, error max "
              f"{found['max']['error_pct']:+.2f} %, min {found['min']['error_pct']:+.2f} %, {verdict}", flush=True)

    # table and record
    print("\n| row | input | delay | OpenSTA, ps | ngspice, ps | error | verdict |\n|---|---|---|---|---|---|---|")
    for item in comparisons:
        print(f"| {item['row']} | {item['edge']} | {item['delay']} | {item['sta'] * to_ps:.2f} | "
              f"{item['spice'] * to_ps:.2f} | {item['error_pct']:+.2f} % | "
              f"{'pass' if item['passed'] else 'FAIL'} |")
    print(flush=True)
    out = BUILD / "paths" / f"design_{corner.name}.json"
    out.write_text(json.dumps({"run": run_name(), "bound_pct": BOUND_PCT, "time_scale": header["time_scale"],
                               "constraints": constraints, "deck_cpu_seconds": paths.deck_seconds(),
                               "rows": rows, "not_timed": not_timed, "comparisons": comparisons, "failed": failed},
                              indent=1))
    highest = worst(comparisons)
    print(f"design_paths: worst {highest['row']} {highest['edge']} {highest['delay']} "
          f"{highest['error_pct']:+.2f} % against {BOUND_PCT:g} %, {time.time() - started:.1f} s, record {out}",
          flush=True)
    print(f"design_paths: {len(rows)} of {len(listed_rows)} rows timed, {len(not_timed)} not timed"
          + "".join(f"; {item['row']}: {item['reason']}" for item in not_timed), flush=True)
    if failed:
        print(f"design_paths: {len(failed)} of {len(comparisons)} comparisons miss: {', '.join(failed)}", flush=True)
        return False
    print(f"design_paths: all {len(comparisons)} comparisons within {BOUND_PCT:g} %", flush=True)
    return True


def main(argv=None):
    return command.main("osocvgen.qa.design_paths", "design_paths", run, paths.PathError, argv)


if __name__ == "__main__":
    sys.exit(main())
