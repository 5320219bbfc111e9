# Design mapping and SDF

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path
from string import Template

from jinja2 import Environment, FileSystemLoader, StrictUndefined

from . import config as cfg
from . import dcalc
from .map_summary import not_mapped_text
from .pending import PendingError, read_left_out

BUILD = cfg.ROOT / "build"
DESIGNS = cfg.ROOT / "designs"
PENDING = cfg.ROOT / "signoff" / "pending"
TCL = cfg.ROOT / "tcl"
TEMPLATES = Path(__file__).resolve().parent / "templates"
MAX_INPUT_BITS = 16
VERILOG_WORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "always", "initial", "genvar",
                 "generate", "for", "if", "else", "begin", "end"}
BOUND_PS = Decimal("0.1")
UNIT_PS = {"fs": Decimal("0.001"), "ps": Decimal(1), "ns": Decimal(1000), "us": Decimal(10) ** 6,
           "ms": Decimal(10) ** 9, "s": Decimal(10) ** 12}
DELAYS = ("max", "min")
SECTIONS = ("units", "outputs", "unannotated max", "unannotated min", "read_sdf", "annotated max", "annotated min",
            "annotation")

MARKER = re.compile(r"^osocvgen: (begin|end) (.+)$")
UNIT_LINE = re.compile(r"^ (\w+) (\d+(?:\.\d+)?)?([A-Za-z]+)$")
POINT_LINE = re.compile(r"^Startpoint: (\S+) \((.+)\)$")
END_LINE = re.compile(r"^Endpoint: (\S+) \((.+)\)$")
GROUP_LINE = re.compile(r"^Path Group: (\S+)$")
TYPE_LINE = re.compile(r"^Path Type: (max|min)$")
HEADER_LINE = re.compile(r"^\s+Delay\s+Time\s+Description$")
RULE_LINE = re.compile(r"^-+$")
STEP_LINE = re.compile(r"^\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) ([v^]) (\S.*)$")
ARRIVAL_LINE = re.compile(r"^\s+(-?\d+\.\d+)\s+data arrival time$")
UNCONSTRAINED_LINE = "(Path is unconstrained)"
COUNT_HEADER = (re.compile(r"^\s+Not\s*$"), re.compile(r"^Delay type\s+Total\s+Annotated\s+Annotated\s*$"))
COUNT_LINE = re.compile(r"^([a-z][a-z ]*[a-z])\s+(\d+)\s+(\d+)\s+(\d+)\s*$")
TOTAL_LINE = re.compile(r"^\s+(\d+)\s+(\d+)\s+(\d+)\s*$")
UNANNOTATED_TITLE = "Unannotated Arcs"
UNANNOTATED_LINE = re.compile(r"^ (\w+)\s+(\S+) -> (\S+)\s*$")
SIMULATION_LINE = re.compile(r"^osocvgen: (\d+) vectors, (\d+) mismatches$")
SDF_DECIMAL = Decimal("0.000001")
DCALC_DECIMAL = Decimal("0.000000001")
SDF_NUMBER = r"-?\d+\.\d+"
TWO_VALUE_PATH = re.compile(rf"^(\s*)\(IOPATH (\S+) (\S+) \(({SDF_NUMBER})::({SDF_NUMBER})\) "
                            rf"\(({SDF_NUMBER})::({SDF_NUMBER})\)\)$")
IOPATH_LINE = re.compile(r"^\s*\(IOPATH (\S+) (\S+) ")
CELLTYPE_LINE = re.compile(r'^\s*\(CELLTYPE "([^"]+)"\)$')
INSTANCE_LINE = re.compile(r"^\s*\(INSTANCE(?:\s+(\S+))?\)$")
COND_LINE = re.compile(r"^\s*\(COND ")
# the one comment line of a completed SDF, followed by the completed IOPATHs as CELL FROM TO
SIX_VALUE_NOTE = ("// osocvgen completed these IOPATHs to six values (01 10 0Z Z1 1Z Z0), 0Z and 1Z from "
                  "OpenSTA's delay calculation of the three_state_disable arc, rounded half up, and 01 and 10 "
                  "repeating Z1 and Z0: ")


class MapError(Exception):
    pass


class LeftOut(Exception):
    """A design that needs cells the library does not hold, each listed as left out of the library."""

    def __init__(self, rows):
        super().__init__(f"{', '.join(rows)} left out of the library ({', '.join(rows.values())})")
        self.rows = rows


def tool(name):
    path = shutil.which(name)
    if not path:
        raise MapError(f"{name} is not on PATH")
    return path


def run_tool(words, log, env=None):
    """Run a tool, write its whole output to log and return its exit code and output."""
    log.parent.mkdir(parents=True, exist_ok=True)
    found = subprocess.run([str(word) for word in words], env=env, capture_output=True, text=True)
    text = found.stdout + found.stderr
    log.write_text(text)
    return found.returncode, text


def library_cells(path):
    text = Path(path).read_text()
    cells = set(re.findall(r"^\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)", text, re.M))
    if not cells:
        raise MapError(f"{path} holds no cell")
    return cells


def instantiated_cells(source):
    """Names of the modules that a design instantiates and does not define itself."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", Path(source).read_text(), flags=re.S)
    defined = set(re.findall(r"^\s*module\s+([A-Za-z_][\w$]*)", text, re.M))
    used = set(re.findall(r"^\s*([A-Za-z_][\w$]*)\s+(?:#\s*\(.*?\)\s*)?[A-Za-z_\\][\w$]*\s*\(", text, re.M))
    return sorted(used - defined - VERILOG_WORDS)


def check_left_out(cells, library, listed):
    """Raise LeftOut when the library lacks some of the cells and the pending list holds every one of those as
    left out of it ({cell: pending row}). An internal cell is never listed, so it never leaves a design out."""
    missing = sorted(set(cells) - library)
    if missing and all(cell in listed for cell in missing):
        raise LeftOut({cell: listed[cell] for cell in missing})


def corner_libraries(corner, lib_dir=BUILD / "lib"):
    """Every library written for the corner, the corner's own first, with the folder name of its outputs."""
    own = Path(lib_dir) / f"{corner.lib_name}.lib"
    if not own.exists():
        raise MapError(f"the library of corner {corner.name} ({own}) is missing; run make lib first")
    others = sorted(path for path in Path(lib_dir).glob(f"osocvgen__{corner.name}_*.lib") if path != own)
    return [(own, "")] + [(path, path.stem) for path in others]


# Yosys

def yosys_failures(code, text):
    failures = [f"Yosys exited with {code}"] if code else []
    for line in text.splitlines():
        if "ERROR" in line or "ABC: Error" in line or "ABC failed" in line:
            failures.append(line.strip())
    return failures


def yosys_warnings(text):
    return [line.strip() for line in text.splitlines() if "Warning" in line]


def mapped_cells(json_path, design):
    """Cell types and their counts in the design's module of a Yosys JSON netlist."""
    try:
        modules = json.loads(Path(json_path).read_text())["modules"]
        cells = modules[design]["cells"]
        return Counter(cell["type"] for cell in cells.values())
    except (OSError, json.JSONDecodeError, KeyError, TypeError, AttributeError) as err:
        raise MapError(f"{design}: no readable netlist of module {design} in {json_path} ({err})") from None


def netlist_failures(design, cells, library):
    """Internal cells left, cells that are not in the library, and an empty mapping."""
    failures = []
    internal = sorted(name for name in cells if name.startswith("$"))
    foreign = sorted(name for name in cells if not name.startswith("$") and name not in library)
    if internal:
        failures.append(f"{design}: Yosys internal cells left: {', '.join(internal)}")
    if foreign:
        failures.append(f"{design}: cells not in the library: {', '.join(foreign)}")
    if not cells:
        failures.append(f"{design}: maps to no cell at all (finding R1 of the design review)")
    return failures


def map_design(design, source, liberty, out_dir, listed=None):
    """Map one design with Yosys and ABC and return the count of each library cell. listed gives the pending row
    of each cell left out of the library."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    netlist, json_path = out_dir / f"{design}.v", out_dir / f"{design}.json"
    script, log = out_dir / f"{design}.ys", out_dir / f"{design}.yosys.log"

    # clear the last run's outputs
    for stale in (netlist, json_path):
        stale.unlink(missing_ok=True)

    # render the script
    template = Template((TCL / "map.ys").read_text())
    script.write_text(template.substitute(design=design, source=Path(source).resolve(),
                                          liberty=Path(liberty).resolve(), tbuf_map=TCL / "tbuf_map.v",
                                          netlist=netlist.resolve(), json=json_path.resolve()))

    # Give ABC a short TMPDIR, because Yosys's abc hangs when the temporary path is long.
    env = dict(os.environ, TMPDIR="/tmp")
    code, text = run_tool([tool("yosys"), "-s", script], log, env)
    failures = yosys_failures(code, text)
    if failures:
        raise MapError(f"{design}: Yosys failed on {Path(liberty).name} (log {log}): " + "; ".join(failures))
    if not netlist.exists():
        raise MapError(f"{design}: Yosys wrote no netlist {netlist}")
    for warning in yosys_warnings(text):
        print(f"  yosys: {warning}", flush=True)

    cells = mapped_cells(json_path, design)
    library = library_cells(liberty)
    check_left_out(cells, library, listed or {})
    failures = netlist_failures(design, cells, library)
    if failures:
        raise MapError("; ".join(failures))
    return cells


# every input vector

def design_ports(json_path, design):
    """Inputs and outputs of the mapped module with their widths, in the netlist's order."""
    try:
        ports = json.loads(Path(json_path).read_text())["modules"][design]["ports"]
        found = [(name, port["direction"], len(port["bits"])) for name, port in ports.items()]
    except (OSError, json.JSONDecodeError, KeyError, TypeError, AttributeError) as err:
        raise MapError(f"{design}: no readable ports in {json_path} ({err})") from None
    odd = [name for name, direction, _ in found
           if direction not in ("input", "output") or not re.fullmatch(r"[A-Za-z_]\w*", name)]
    if odd:
        raise MapError(f"{design}: ports {odd} are not plain inputs or outputs, so the vectors cannot be applied")
    return found


def testbench(design, ports):
    connections, widths = [], {"vector": 0, "expected": 0}
    for name, direction, width in ports:
        net = "vector" if direction == "input" else "expected"
        low = widths[net]
        widths[net] += width
        bits = f"[{low}]" if width == 1 else f"[{low + width - 1}:{low}]"
        connections.append({"name": name, "net": net, "bits": bits})
    if not widths["expected"]:
        raise MapError(f"{design} has no output")
    if widths["vector"] > MAX_INPUT_BITS:
        raise MapError(f"{design} has {widths['vector']} input bits, more than the {MAX_INPUT_BITS} "
                       "whose every vector is simulated")
    if not widths["vector"]:
        raise MapError(f"{design} has no input")
    env = Environment(loader=FileSystemLoader(str(TEMPLATES)), undefined=StrictUndefined, keep_trailing_newline=True)
    text = env.get_template("map_testbench.v.j2").render(design=design, ports=connections, width=widths["vector"],
                                                         output_width=widths["expected"])
    return text, 2 ** widths["vector"]


def simulate(design, source, out_dir, models_dir, cells):
    """Apply every input vector to the design and to its mapped netlist in Icarus Verilog."""
    out_dir = Path(out_dir)
    folder = out_dir / "sim"
    folder.mkdir(parents=True, exist_ok=True)
    models = [Path(models_dir) / f"{cell}.v" for cell in sorted(cells)]
    missing = [path.name for path in models if not path.exists()]
    if missing:
        raise MapError(f"{design}: no Verilog model {', '.join(missing)} in {models_dir}")

    # rename the mapped module beside the source's own
    netlist, count = re.subn(rf"^module {re.escape(design)}\(", f"module {design}__mapped(",
                             (out_dir / f"{design}.v").read_text(), count=1, flags=re.M)
    if count != 1:
        raise MapError(f"{design}: the mapped netlist has no module {design}")
    bench = folder / f"{design}.testbench.v"
    text, expected = testbench(design, design_ports(out_dir / f"{design}.json", design))
    bench.write_text(text + "\n" + netlist)

    # compile and run
    program, log = folder / f"{design}.vvp", folder / f"{design}.sim.log"
    code, text = run_tool([tool("iverilog"), "-g2005", "-s", "testbench", "-o", program, bench,
                           Path(source).resolve(), *models], folder / f"{design}.iverilog.log")
    if code:
        raise MapError(f"{design}: iverilog exited with {code}: {text.strip()[-300:]}")
    code, text = run_tool([tool("vvp"), "-n", program], log)
    found = [SIMULATION_LINE.match(line) for line in text.splitlines()]
    summary = [match for match in found if match]
    mismatches = [line for line in text.splitlines() if line.startswith("osocvgen: mismatch")]
    if code or len(summary) != 1:
        raise MapError(f"{design}: the simulation exited with {code} and gave no summary (log {log})")
    vectors, failed = int(summary[0].group(1)), int(summary[0].group(2))
    if vectors != expected:
        raise MapError(f"{design}: the simulation applied {vectors} of {expected} input vectors (log {log})")
    if failed or mismatches:
        raise MapError(f"{design}: the mapped netlist differs from the design in {failed} of {vectors} vectors: "
                       + "; ".join(mismatches[:3]))
    return vectors


# OpenSTA

def sta_env(design, liberty, netlist, sdf):
    return dict(os.environ, OSOCVGEN_DESIGN=design, OSOCVGEN_LIBERTY=str(Path(liberty).resolve()),
                OSOCVGEN_NETLIST=str(Path(netlist).resolve()), OSOCVGEN_SDF=str(Path(sdf).resolve()))


def write_sdf(design, liberty, netlist, sdf):
    """Write the design's SDF with OpenSTA, which must print nothing."""
    sdf = Path(sdf)
    sdf.parent.mkdir(parents=True, exist_ok=True)
    sdf.unlink(missing_ok=True)
    log = sdf.with_suffix(".sta.log")
    code, text = run_tool([tool("sta"), "-no_init", "-no_splash", "-exit", TCL / "sdf.tcl"], log,
                          sta_env(design, liberty, netlist, sdf))
    printed = [line for line in text.splitlines() if line.strip()]
    if code or printed:
        raise MapError(f"{design}: OpenSTA write_sdf exited with {code} and printed {printed[:5]} (log {log})")
    if not sdf.exists() or f'(DESIGN "{design}")' not in sdf.read_text():
        raise MapError(f"{design}: OpenSTA wrote no SDF of {design} at {sdf}")

    # Complete the three-state IOPATHs, and remove the file when that fails, so that no SDF is left
    # whose disable delays an SDF reader would take from the enable ones.
    try:
        pairs = three_state_pairs(liberty)
        text = sdf.read_text()
        delays = {}
        if set(re.findall(r'\(CELLTYPE "([^"]+)"\)', text)) & set(pairs):
            delays = calculated_delays(disable_dcalc(design, liberty, netlist, sdf.with_suffix(".dcalc")), pairs)
        sdf.write_text(complete_three_state(text, pairs, delays, design))
    except MapError:
        sdf.unlink(missing_ok=True)
        raise


# three-state IOPATHs

_PAIRS = {}


def three_state_pairs(liberty):
    """The pin pairs of each cell's three_state_disable groups, each with exactly one enable group beside it."""
    path = Path(liberty).resolve()
    stat = path.stat()
    key = (str(path), stat.st_mtime_ns, stat.st_size)
    if key in _PAIRS:
        return _PAIRS[key]
    try:
        _, cells = dcalc.read_library(path)
    except dcalc.ReadError as err:
        raise MapError(f"cannot read the timing groups of {path}: {err}") from None
    pairs = {}
    for cell, data in sorted(cells.items()):
        for group in data["groups"]:
            if group["type"] != "three_state_disable":
                continue
            pair = (group["pin"], group["output"])
            behind = [other for other in data["groups"] if (other["pin"], other["output"]) == pair
                      and other["type"] in ("three_state_enable", "three_state_disable")]
            kinds = sorted(other["type"] for other in behind)
            conditional = any(other["when"] for other in behind)
            if kinds != ["three_state_disable", "three_state_enable"] or conditional:
                raise MapError(f"{cell} {pair[0]}->{pair[1]} has the three-state groups {kinds}"
                               f"{' with a when' if conditional else ''}, where a six-value IOPATH needs "
                               "exactly one enable and one disable group without when")
            pairs.setdefault(cell, set()).add(pair)
    _PAIRS[key] = pairs
    return pairs


def disable_dcalc(design, liberty, netlist, out_path):
    """OpenSTA's delay calculation of every arc of the design, read from tcl/dcalc.tcl's report."""
    try:
        return dcalc.read_dcalc(dcalc.run_dcalc(design, Path(netlist).resolve(), Path(liberty).resolve(),
                                                out_path))
    except dcalc.ReadError as err:
        raise MapError(f"{design}: OpenSTA delay calculation for the three-state IOPATHs: {err}") from None


def calculated_delays(blocks, pairs):
    """The delay texts of each three-state pin pair of each instance, by min or max and transition."""
    edges = {"tristate disable": ("0Z", "1Z"), "tristate enable": ("Z1", "Z0")}
    found = {}
    for block in blocks:
        if block["role"] not in edges or (block["from"], block["to"]) not in pairs.get(block["cell"], ()):
            continue
        entry = found.setdefault((block["instance"], block["from"], block["to"]), {})
        for arc in block["arcs"]:
            slot = (block["min_max"], arc["to_edge"])
            if arc["to_edge"] not in edges[block["role"]] or slot in entry or block["when"]:
                raise MapError(f"{arc['where']}: unexpected {block['role']} arc {arc['from_edge']} -> "
                               f"{arc['to_edge']} of {block['instance']} {block['from']}->{block['to']} "
                               f"{block['min_max']}{' when ' + block['when'] if block['when'] else ''}")
            text = arc["delay_table"]["delay"][1]
            if not re.fullmatch(r"-?\d+\.\d{9}", text):
                raise MapError(f"{arc['where']}: the delay {text} does not have the nine decimals of -digits 9")
            entry[slot] = Decimal(text)
    return found


def complete_three_state(text, pairs, delays, design):
    """The SDF text with each unconditional IOPATH of a three-state pin pair in the six-value form."""
    lines, done, completed = [], [], set()
    celltype, instance, conditional = None, None, False
    for number, line in enumerate(text.splitlines(), 1):
        if line.lstrip().startswith("//"):
            raise MapError(f"{design}: SDF line {number} is a comment, which OpenSTA does not write: "
                           f"{line.strip()!r}")
        if CELLTYPE_LINE.match(line):
            celltype, instance = CELLTYPE_LINE.match(line).group(1), None
        elif INSTANCE_LINE.match(line):
            instance = dcalc.unescape(INSTANCE_LINE.match(line).group(1) or "")
        elif COND_LINE.match(line):
            conditional = True
        elif IOPATH_LINE.match(line):
            pair = IOPATH_LINE.match(line).groups()
            if not conditional and pair in pairs.get(celltype, ()):
                line = six_values(line, number, celltype, instance, delays, design)
                done.append((instance, *pair))
                completed.add(f"{celltype} {pair[0]} {pair[1]}")
            conditional = False
        lines.append(line)

    # every three-state arc of the delay calculation needs exactly one IOPATH
    twice = sorted({key for key in done if done.count(key) > 1})
    missing = sorted(set(delays) - set(done))
    if twice or missing:
        raise MapError(f"{design}: three-state IOPATHs written twice {twice} or not at all {missing}")
    if not done:
        return text

    # add the note behind the header
    first_cell = next(index for index, line in enumerate(lines) if line.strip() == "(CELL")
    lines.insert(first_cell, " " + SIX_VALUE_NOTE + ", ".join(sorted(completed)))
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def six_values(line, number, celltype, instance, delays, design):
    """One IOPATH line of OpenSTA's two-value form in the six-value form (01 10 0Z Z1 1Z Z0)."""
    match = TWO_VALUE_PATH.match(line)
    where = f"{design}: SDF line {number}, IOPATH of {instance} ({celltype})"
    if not match:
        raise MapError(f"{where} is not in OpenSTA's two-value form: {line.strip()!r}")
    indent, source, sink, *written = match.groups()
    enable = {("min", "Z1"): written[0], ("max", "Z1"): written[1], ("min", "Z0"): written[2],
              ("max", "Z0"): written[3]}
    calculated = delays.get((instance, source, sink), {})
    lacking = [f"{edge} {min_max}" for min_max in ("min", "max") for edge in ("0Z", "1Z", "Z1", "Z0")
               if (min_max, edge) not in calculated]
    if lacking:
        raise MapError(f"{where}: OpenSTA's delay calculation gives no {', '.join(lacking)} delay of "
                       f"{source}->{sink}")

    # hold OpenSTA's own enable values to the calculation, so that both runs and their units agree
    for slot, value in enable.items():
        if abs(Decimal(value) - calculated[slot]) > (SDF_DECIMAL + DCALC_DECIMAL) / 2:
            raise MapError(f"{where}: write_sdf gives {slot[1]} {slot[0]} {value}, the delay calculation "
                           f"{calculated[slot]}")

    def pair(edge):
        if edge in ("Z1", "Z0"):
            return f"({enable[('min', edge)]}::{enable[('max', edge)]})"
        low, high = (calculated[(min_max, edge)].quantize(SDF_DECIMAL, ROUND_HALF_UP) for min_max in ("min", "max"))
        return f"({low:f}::{high:f})"

    return f"{indent}(IOPATH {source} {sink} {' '.join(pair(edge) for edge in ('Z1', 'Z0', '0Z', 'Z1', '1Z', 'Z0'))})"


def read_back(design, liberty, netlist, sdf):
    """Run the read-back script and return its whole output."""
    sdf = Path(sdf)
    if not sdf.exists():
        raise MapError(f"{design}: SDF file {sdf} is missing")
    log = sdf.with_suffix(".readback.log")
    code, text = run_tool([tool("sta"), "-no_init", "-no_splash", "-exit", TCL / "sdf_readback.tcl"], log,
                          sta_env(design, liberty, netlist, sdf))
    if code:
        raise MapError(f"{design}: OpenSTA read-back exited with {code} (log {log}): {text.strip()[-300:]}")
    return text


# read-back log

def split_sections(text):
    """The lines of each marked section. A line outside a section or a misplaced marker is an error."""
    sections, name, body = {}, None, []
    for number, line in enumerate(text.splitlines(), 1):
        marker = MARKER.match(line)
        if marker and marker.group(1) == "begin" and name is None:
            name, body = marker.group(2), []
            if name in sections:
                raise MapError(f"line {number}: section {name} appears twice")
        elif marker and marker.group(1) == "end" and marker.group(2) == name:
            sections[name] = body
            name = None
        elif name is None or marker:
            raise MapError(f"line {number}: unexpected line {line!r}")
        else:
            body.append((number, line))
    if name is not None:
        raise MapError(f"section {name} has no end marker")
    order = [section for section in sections]
    if order != list(SECTIONS):
        missing = [section for section in SECTIONS if section not in sections]
        raise MapError(f"sections {order} differ from {list(SECTIONS)}"
                       + (f", missing {missing}" if missing else ""))
    return sections


def parse_units(lines):
    units = {}
    for number, line in lines:
        found = UNIT_LINE.match(line)
        if not found:
            raise MapError(f"line {number}: unexpected line in units {line!r}")
        units[found.group(1)] = (Decimal(found.group(2) or 1), found.group(3))
    if "time" not in units or units["time"][1] not in UNIT_PS:
        raise MapError(f"units give no known time unit: {units.get('time')}")
    scale, unit = units["time"]
    return scale * UNIT_PS[unit]


def parse_path(lines, delay):
    """Startpoint, endpoint and arrival of one path of a report_checks section."""
    forms = [("start", POINT_LINE), ("end", END_LINE), ("group", GROUP_LINE), ("type", TYPE_LINE),
             ("blank", None), ("header", HEADER_LINE), ("rule", RULE_LINE)]
    found, steps, rest = {}, [], list(lines)
    for key, form in forms:
        if not rest:
            raise MapError(f"the {delay} path report ends before its {key} line")
        number, line = rest.pop(0)
        match = form.match(line) if form else (None if line.strip() else True)
        if not match:
            raise MapError(f"line {number}: unexpected line in the {delay} path report {line!r}")
        found[key] = match
    if found["type"].group(1) != delay:
        raise MapError(f"the {delay} section reports a {found['type'].group(1)} path")

    # steps up to the arrival line
    while rest and STEP_LINE.match(rest[0][1]):
        steps.append(STEP_LINE.match(rest.pop(0)[1]))
    for key, form in (("arrival", ARRIVAL_LINE), ("rule", RULE_LINE)):
        if not rest:
            raise MapError(f"the {delay} path report ends before its {key} line")
        number, line = rest.pop(0)
        match = form.match(line)
        if not match:
            raise MapError(f"line {number}: unexpected line in the {delay} path report {line!r}")
        found[key] = match
    if not rest or rest.pop(0)[1] != UNCONSTRAINED_LINE:
        raise MapError(f"the {delay} path report does not end with {UNCONSTRAINED_LINE!r}")
    for number, line in rest:
        if line.strip():
            raise MapError(f"line {number}: unexpected line after the {delay} path report {line!r}")
    if not steps:
        raise MapError(f"the {delay} path report has no step")
    return {"start": found["start"].group(1), "end": found["end"].group(1),
            "arrival": Decimal(found["arrival"].group(1))}


def parse_paths(lines, delay):
    """The paths of a report_checks section by endpoint. Each endpoint must appear once."""
    blocks = []
    for number, line in lines:
        if line.startswith("Startpoint: "):
            blocks.append([])
        elif not blocks:
            raise MapError(f"line {number}: unexpected line before the first {delay} path {line!r}")
        blocks[-1].append((number, line))
    if not blocks:
        raise MapError(f"the {delay} section reports no path")
    paths = {}
    for block in blocks:
        path = parse_path(block, delay)
        if path["end"] in paths:
            raise MapError(f"line {block[0][0]}: the {delay} section reports {path['end']} twice")
        paths[path["end"]] = path
    return paths


def parse_outputs(lines):
    if len(lines) != 1 or not re.fullmatch(r"[1-9]\d*", lines[0][1]):
        raise MapError(f"the outputs section gives no count of outputs: {[line for _, line in lines]}")
    return int(lines[0][1])


def worst(paths, delay):
    """The path of the latest arrival for max and of the earliest for min."""
    pick = max if delay == "max" else min
    return pick(paths.values(), key=lambda path: path["arrival"])


def parse_annotation(lines):
    """Arc counts of report_annotated_delay and the arcs it lists as not annotated."""
    rest = list(lines)
    for form in COUNT_HEADER + (RULE_LINE,):
        number, line = rest.pop(0) if rest else (None, "")
        if not form.match(line):
            raise MapError(f"line {number}: unexpected line in the annotation report {line!r}")
    counts = {}
    while rest and COUNT_LINE.match(rest[0][1]):
        found = COUNT_LINE.match(rest.pop(0)[1])
        counts[found.group(1)] = tuple(int(found.group(k)) for k in (2, 3, 4))
    for form in (RULE_LINE, TOTAL_LINE):
        number, line = rest.pop(0) if rest else (None, "")
        if not form.match(line):
            raise MapError(f"line {number}: unexpected line in the annotation report {line!r}")
    while rest and not rest[0][1].strip():
        rest.pop(0)
    if not rest or rest.pop(0)[1] != UNANNOTATED_TITLE:
        raise MapError(f"the annotation report has no {UNANNOTATED_TITLE!r} list")
    unannotated = []
    for number, line in rest:
        found = UNANNOTATED_LINE.match(line)
        if not found:
            raise MapError(f"line {number}: unexpected line in the annotation report {line!r}")
        unannotated.append(f"{found.group(2)} -> {found.group(3)}")
    if "cell arcs" not in counts:
        raise MapError("the annotation report gives no count of cell arcs")
    return {"counts": counts, "unannotated": unannotated}


def judge_readback(text):
    """Both paths before and after read_sdf, their differences in ps and the verdict."""
    sections = split_sections(text)
    if sections["read_sdf"]:
        number, line = sections["read_sdf"][0]
        raise MapError(f"line {number}: read_sdf printed {line!r}")
    unit_ps = parse_units(sections["units"])
    annotation = parse_annotation(sections["annotation"])
    total, annotated, _ = annotation["counts"]["cell arcs"]
    if annotated == 0:
        raise MapError(f"the SDF annotates none of the {total} cell arcs")
    if annotated != total or annotation["unannotated"]:
        raise MapError(f"the SDF annotates {annotated} of {total} cell arcs, not annotated: "
                       f"{', '.join(annotation['unannotated']) or 'none listed'}")

    outputs = parse_outputs(sections["outputs"])
    figures = {"annotation": annotation, "outputs": outputs, "paths": {}}
    for delay in DELAYS:
        before = parse_paths(sections[f"unannotated {delay}"], delay)
        after = parse_paths(sections[f"annotated {delay}"], delay)
        for label, paths in (("unannotated", before), ("annotated", after)):
            if len(paths) != outputs:
                raise MapError(f"the {label} {delay} section reports {len(paths)} paths for {outputs} outputs")
        if set(before) != set(after):
            raise MapError(f"the {delay} endpoints differ after read_sdf: {sorted(set(before) ^ set(after))}")

        # compare each output, then the worst paths
        differences = {end: (after[end]["arrival"] - before[end]["arrival"]) * unit_ps for end in before}
        largest = max(differences, key=lambda end: (abs(differences[end]), end))
        first, second = worst(before, delay), worst(after, delay)
        difference = (second["arrival"] - first["arrival"]) * unit_ps
        figures["paths"][delay] = {
            "start": first["start"], "end": first["end"],
            "annotated_start": second["start"], "annotated_end": second["end"],
            "unannotated_ps": first["arrival"] * unit_ps, "annotated_ps": second["arrival"] * unit_ps,
            "difference_ps": difference, "largest_output": largest, "largest_difference_ps": differences[largest],
            "passed": abs(difference) <= BOUND_PS and all(abs(value) <= BOUND_PS for value in differences.values())}
    figures["passed"] = all(path["passed"] for path in figures["paths"].values())
    return figures


# flow step

def design_files(designs_dir=DESIGNS):
    found = sorted(Path(designs_dir).glob("*.v"))
    if not found:
        raise MapError(f"no design in {designs_dir}")
    return found


def check_design(source, liberty, map_dir, sdf_dir, models_dir, listed, pending=PENDING):
    """Map, write the SDF and read it back for one design, and return what was found. Raises LeftOut when the
    design needs cells that the library does not hold and the pending list holds every one as left out."""
    design = Path(source).stem
    netlist, sdf = Path(map_dir) / f"{design}.v", Path(sdf_dir) / f"{design}.sdf"
    sdf.unlink(missing_ok=True)

    # stop before Yosys on an instantiated cell that the library does not hold
    library = library_cells(liberty)
    needed = instantiated_cells(source)
    check_left_out(needed, library, listed)
    unlisted = sorted(set(needed) - library - set(listed))
    if unlisted:
        raise MapError(f"{design}: instantiates {', '.join(unlisted)}, which {Path(liberty).name} does not hold "
                       f"and {Path(pending).name} does not list as left out")

    cells = map_design(design, source, liberty, map_dir, listed)
    print(f"  cells: {', '.join(f'{name} x{count}' for name, count in sorted(cells.items()))}", flush=True)
    vectors = simulate(design, source, map_dir, models_dir, cells)
    print(f"  simulation: mapped netlist equals the design in all {vectors} input vectors", flush=True)
    write_sdf(design, liberty, netlist, sdf)
    print(f"  sdf: {sdf}", flush=True)
    try:
        figures = judge_readback(read_back(design, liberty, netlist, sdf))
    except MapError as err:
        raise MapError(f"{design}: read-back of {sdf}: {err}") from None

    # print the figures
    for delay, path in figures["paths"].items():
        print(f"  read-back {delay}: {path['start']} to {path['end']}, unannotated {path['unannotated_ps']:.3f} ps, "
              f"annotated {path['annotated_ps']:.3f} ps, difference {path['difference_ps']:+.3f} ps; "
              f"largest of {figures['outputs']} outputs {path['largest_difference_ps']:+.3f} ps at "
              f"{path['largest_output']}, {'pass' if path['passed'] else 'FAIL'} (bound {BOUND_PS} ps)", flush=True)
    total, annotated, _ = figures["annotation"]["counts"]["cell arcs"]
    print(f"  annotated cell arcs: {annotated} of {total}", flush=True)
    if not figures["passed"]:
        raise MapError(f"{design}: an annotated path differs from the unannotated one by more than {BOUND_PS} ps")
    return {"cells": dict(sorted(cells.items())), "vectors": vectors, "sdf": str(sdf), **{
        delay: {key: str(value) if isinstance(value, Decimal) else value for key, value in path.items()}
        for delay, path in figures["paths"].items()},
        "annotated_cell_arcs": [annotated, total], "unannotated": figures["annotation"]["unannotated"]}


def run(corner_name, config_path=None, designs=None, lib_dir=BUILD / "lib", map_dir=BUILD / "map",
        sdf_dir=BUILD / "sdf", models_dir=BUILD / "verilog", pending=PENDING):
    """Map every design onto every library of the corner. Returns the failures."""
    corner = cfg.corner_by_name(cfg.load(config_path), corner_name)
    designs = designs or design_files()
    libraries = corner_libraries(corner, lib_dir)
    try:
        listed = read_left_out(pending, corner.name)
    except PendingError as err:
        raise MapError(str(err)) from None
    results, failures = {}, []
    started = time.time()
    for liberty, folder in libraries:
        for source in designs:
            design = Path(source).stem
            print(f"map: {design} onto {liberty.name}", flush=True)
            try:
                results[f"{liberty.stem}/{design}"] = check_design(source, liberty, Path(map_dir) / folder,
                                                                   Path(sdf_dir) / folder, models_dir, listed,
                                                                   pending)
            except LeftOut as found:
                # remove the files of an earlier mapping
                for stale in (Path(map_dir) / folder / f"{design}.v", Path(map_dir) / folder / f"{design}.json",
                              Path(sdf_dir) / folder / f"{design}.sdf"):
                    stale.unlink(missing_ok=True)
                print(f"  not mapped: {found}", flush=True)
                results[f"{liberty.stem}/{design}"] = {"left_out": found.rows}
            except MapError as err:
                message = str(err) if str(err).startswith(design) else f"{design}: {err}"
                print(f"  FAIL {message}", flush=True)
                failures.append(f"{message} (library {liberty.name})")

    # record the tools beside the figures
    versions = {}
    for name, flag in (("yosys", "-V"), ("sta", "-version")):
        code, text = run_tool([tool(name), flag], Path(map_dir) / f"{name}.version.log")
        if code or not text.strip():
            raise MapError(f"{name} {flag} exited with {code} and printed {text.strip()!r}")
        versions[name] = text.strip()
    summary = Path(map_dir) / f"map_{corner.name}.json"
    summary.write_text(json.dumps({"tools": versions, "results": results, "failures": failures}, indent=1) + "\n")
    left_out = sum(1 for result in results.values() if "left_out" in result)
    print(f"map: {len(designs)} designs on {len(libraries)} {'library' if len(libraries) == 1 else 'libraries'}, "
          f"{left_out} not mapped while cells are left out, {len(failures)} failed, {time.time() - started:.1f} s, "
          f"summary {summary}", flush=True)
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="osocvgen.map")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--config", default=None)
    args = parser.parse_args(argv)
    try:
        failures = run(args.corner, args.config)
    except (MapError, cfg.ConfigError, OSError) as err:
        print(f"map: error: {err}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"map: error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
