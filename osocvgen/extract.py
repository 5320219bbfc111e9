# Extraction step

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import config as cfg
from . import netlist

OUT_DIR = cfg.ROOT / "build" / "extracted"
RUNS = cfg.ROOT / "build" / "runs"
SCRIPT = cfg.ROOT / "tcl" / "extract.tcl"
LIBRARY = "sky130_fd_sc_hd"


class ExtractError(Exception):
    pass


def magic_command():
    rcfile = cfg.pdk_root() / "libs.tech/magic" / f"{cfg.pdk_root().name}.magicrc"
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)]


def run_magic(cell, mag, folder):
    """Run tcl/extract.tcl on one layout and return the text of Magic's netlist."""
    if shutil.which("magic") is None:
        raise ExtractError(f"{cell}: magic is not on PATH")

    # clear the last run's files
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"{cell}.spice"
    for stale in [out, *folder.glob("*.ext")]:
        stale.unlink(missing_ok=True)

    # Set PDK_ROOT: without it the kit's magicrc looks for the technology under HOME.
    env = dict(os.environ, PDK_ROOT=str(cfg.pdk_root().parent), EXTRACT_CELL=cell,
               EXTRACT_MAG=str(mag), EXTRACT_OUT=str(folder))
    try:
        proc = subprocess.run(magic_command(), cwd=folder, env=env, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, check=False)
    except OSError as err:
        raise ExtractError(f"{cell}: magic did not start: {err}") from None
    (folder / "magic.log").write_text(proc.stdout)
    tail = " / ".join(proc.stdout.strip().splitlines()[-2:])
    if proc.returncode != 0:
        raise ExtractError(f"{cell}: magic exited with {proc.returncode}: {tail}")
    if not out.exists() or not out.read_text().strip():
        raise ExtractError(f"{cell}: magic wrote no netlist: {tail}")
    return out.read_text()


def logical_lines(cell, text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s\$.*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractError(f"{cell}: continuation without a line in Magic's netlist: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_netlist(cell, text):
    """Ports, device field lists and capacitors (node, node, farads) of Magic's subcircuit."""
    ports, devices, capacitors, inside = None, [], [], False
    for line in logical_lines(cell, text):
        fields = line.split()
        word = fields[0].lower()
        if word == ".subckt":
            if ports is not None or fields[1:2] != [cell]:
                raise ExtractError(f"{cell}: unexpected subcircuit line in Magic's netlist: {line}")
            ports, inside = fields[2:], True
        elif word == ".ends":
            inside = False
        elif inside and word.startswith("x"):
            if len([f for f in fields if "=" not in f]) < 3:
                raise ExtractError(f"{cell}: unparsed device line in Magic's netlist: {line}")
            devices.append(fields)
        elif inside and word.startswith("c") and len(fields) == 4:
            try:
                farads = netlist.spice_number(fields[3])
            except netlist.NetlistError:
                raise ExtractError(f"{cell}: unparsed capacitor value in Magic's netlist: {line}") from None
            capacitors.append((fields[1], fields[2], farads))
        else:
            raise ExtractError(f"{cell}: unparsed line in Magic's netlist: {line}")
    if ports is None:
        raise ExtractError(f"{cell}: Magic's netlist holds no subcircuit {cell}")
    return ports, devices, capacitors


def device_model(fields):
    return [f for f in fields if "=" not in f][-1]


def merge_capacitors(capacitors):
    """One capacitor per node pair, sorted by the pair."""
    merged = {}
    for first, second, farads in capacitors:
        pair = tuple(sorted((first, second)))
        merged[pair] = merged.get(pair, 0.0) + farads

    # Sort by node pair, since Magic lists capacitors in a new order on every run and an unsorted
    # file would miss the simulation cache. Drop zeros, which are couplings below Magic's last digit.
    return [(first, second, farads) for (first, second), farads in sorted(merged.items()) if farads > 0.0]


def extract(cell, out_dir=OUT_DIR, mag_dir=None):
    """Extract one cell's layout with parasitic capacitance into out_dir/CELL.spice."""
    mag_dir = Path(mag_dir or cfg.pdk_root() / "libs.ref" / LIBRARY / "mag")
    mag = mag_dir / f"{cell}.mag"
    if not mag.exists():
        raise ExtractError(f"{cell}: layout {mag} not found")
    try:
        reference = netlist.cut_netlist(cell)
        _, kit_ports = netlist.netlist_ports(reference)
        kit_models = {model for model, _, _ in netlist.netlist_devices(reference)}
    except netlist.NetlistError as err:
        raise ExtractError(f"{cell}: {err}") from None

    text = run_magic(cell, mag, RUNS / f"extract-{cell}")
    ports, devices, capacitors = parse_netlist(cell, text)

    # check ports and models against the kit
    missing = [port for port in kit_ports if port not in ports]
    if missing:
        raise ExtractError(f"{cell}: ports {' '.join(missing)} of the kit netlist are missing from the extraction")
    extra = [port for port in ports if port not in kit_ports]
    if extra:
        raise ExtractError(f"{cell}: extracted ports {' '.join(extra)} are not in the kit netlist")
    if not devices:
        raise ExtractError(f"{cell}: the extraction holds no device")
    for fields in devices:
        if device_model(fields) not in kit_models:
            raise ExtractError(f"{cell}: device {fields[0]} has model {device_model(fields)}, "
                               f"not one of the kit's ({' '.join(sorted(kit_models))})")

    # write the subcircuit in the kit's port order
    capacitors = merge_capacitors(capacitors)
    total = sum(farads for _, _, farads in capacitors) * 1e15
    lines = [f"* {cell} extracted by Magic from {cfg.kit_name(mag)} by osocvgen.extract",
             f"* {len(devices)} devices, {len(capacitors)} capacitors, {total:.5g} fF in all",
             f".subckt {cell} {' '.join(kit_ports)}"]
    lines += [" ".join(fields) for fields in devices]
    lines += [f"C{number} {first} {second} {farads * 1e15:.6g}f"
              for number, (first, second, farads) in enumerate(capacitors)]
    lines.append(".ends")
    body = "\n".join(lines) + "\n"

    out = Path(out_dir) / f"{cell}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    if not out.exists() or out.read_text() != body:
        out.write_text(body)
    print(f"extract: {cell}, {len(devices)} devices, {len(capacitors)} capacitors, {total:.3f} fF", flush=True)
    return out
