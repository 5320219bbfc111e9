# Extraction step

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import config as cfg
from . import netlist

OUT_DIR = cfg.ROOT / "build" / "extracted"
RUNS = cfg.ROOT / "build" / "runs"
SCRIPT = cfg.ROOT / "tcl" / "extract.tcl"
LIBRARY = "sky130_fd_sc_hd"
MAGIC_NETLIST = "Magic's netlist"
SIZE_TOLERANCE = 1e-6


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


def logical_lines(cell, text, source=MAGIC_NETLIST):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s\$.*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractError(f"{cell}: continuation without a line in {source}: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_netlist(cell, text, source=MAGIC_NETLIST):
    """Ports, device field lists and capacitors (node, node, farads) of the cell's subcircuit."""
    ports, devices, capacitors, inside = None, [], [], False
    for line in logical_lines(cell, text, source):
        fields = line.split()
        word = fields[0].lower()
        if word == ".subckt":
            if ports is not None or fields[1:2] != [cell]:
                raise ExtractError(f"{cell}: unexpected subcircuit line in {source}: {line}")
            ports, inside = fields[2:], True
        elif word == ".ends":
            inside = False
        elif inside and word.startswith("x"):
            if len([f for f in fields if "=" not in f]) < 3:
                raise ExtractError(f"{cell}: unparsed device line in {source}: {line}")
            devices.append(fields)
        elif inside and word.startswith("c") and len(fields) == 4:
            try:
                farads = netlist.spice_number(fields[3])
            except netlist.NetlistError:
                raise ExtractError(f"{cell}: unparsed capacitor value in {source}: {line}") from None
            capacitors.append((fields[1], fields[2], farads))
        else:
            raise ExtractError(f"{cell}: unparsed line in {source}: {line}")
    if ports is None:
        raise ExtractError(f"{cell}: {source} holds no subcircuit {cell}")
    if inside:
        raise ExtractError(f"{cell}: {source} ends inside the subcircuit, with no .ends after {line}")
    return ports, devices, capacitors


def read_devices(cell, path):
    """Ports and (instance, model, w, l) of every device of one netlist file, which must parse whole."""
    source = cfg.kit_name(path)
    try:
        ports, devices, _ = parse_netlist(cell, Path(path).read_text(), source)
        sizes = [(fields[0], netlist.device_size(source, fields)) for fields in devices]
    except (OSError, netlist.NetlistError) as err:
        raise ExtractError(f"{cell}: {err}") from None
    for name, size in sizes:
        if size is None:
            raise ExtractError(f"{cell}: device {name} in {source} has no sky130_fd_pr model")
    return ports, [(name, *size) for name, size in sizes]


def size_text(model, width, length):
    return f"{model}, W {width * 1e6:.6g} um, L {length * 1e6:.6g} um"


def describe(device):
    name, *size = device
    return f"{name} ({size_text(*size)})"


def describe_kinds(devices):
    """Devices grouped by model, W and L, each kind with its count and instance names."""
    kinds = {}
    for name, *size in devices:
        kinds.setdefault(tuple(size), []).append(name)
    return " and ".join(f"{len(names)} {size_text(*size)} (kit {' '.join(names)})" for size, names in kinds.items())


def same_size(device, kit_device):
    return device[1] == kit_device[1] and all(
        math.isclose(found, expected, rel_tol=SIZE_TOLERANCE) for found, expected in zip(device[2:], kit_device[2:]))


def match_kit(cell, source, ports, devices, kit_ports, kit_devices):
    """Compare the ports and (instance, model, w, l) devices of a netlist with the kit netlist's as an LVS run
    would: ports in order, devices by model, W and L. Returns the device count."""
    # check the ports in the kit's order
    for place, (port, kit_port) in enumerate(zip(ports, kit_ports), 1):
        if port != kit_port:
            raise ExtractError(f"{cell}: port {place} of {source} is {port}, which differs from the kit netlist's "
                               f"{kit_port} (kit order {' '.join(kit_ports)})")
    if len(ports) != len(kit_ports):
        raise ExtractError(f"{cell}: {source} has {len(ports)} ports, which differs from the kit netlist's "
                           f"{len(kit_ports)} ({' '.join(kit_ports)})")

    # match every device with one of the kit's, in the written order
    unmatched, extra = list(kit_devices), []
    for device in devices:
        match = next((place for place, kit_device in enumerate(unmatched) if same_size(device, kit_device)), None)
        if match is None:
            extra.append(device)
        else:
            del unmatched[match]
    kit_left = f"The kit netlist has {describe_kinds(unmatched) or 'no device'} left without a match"
    if extra:
        raise ExtractError(f"{cell}: device {describe(extra[0])} in {source} differs from the kit netlist. "
                           f"Written devices without a match: {len(extra)} of {len(devices)} "
                           f"({' '.join(name for name, *_ in extra)}). {kit_left}")
    if unmatched:
        raise ExtractError(f"{cell}: {source} holds {len(devices)} devices, which differs from the kit netlist's "
                           f"{len(kit_devices)}. {kit_left}")
    return len(devices)


def compare_with_kit(cell, written, reference):
    """Compare a written netlist with the kit's, both in Magic's strict form."""
    ports, devices = read_devices(cell, written)
    kit_ports, kit_devices = read_devices(cell, reference)
    return match_kit(cell, cfg.kit_name(written), ports, devices, kit_ports, kit_devices)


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
    except netlist.NetlistError as err:
        raise ExtractError(f"{cell}: {err}") from None

    text = run_magic(cell, mag, RUNS / f"extract-{cell}")
    ports, devices, capacitors = parse_netlist(cell, text)

    # Check Magic's port names here, because the writer puts the kit's port line in their place.
    missing = [port for port in kit_ports if port not in ports]
    if missing:
        raise ExtractError(f"{cell}: ports {' '.join(missing)} of the kit netlist are missing from the extraction")
    extra = [port for port in ports if port not in kit_ports]
    if extra:
        raise ExtractError(f"{cell}: extracted ports {' '.join(extra)} are not in the kit netlist")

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

    # Remove a netlist that fails, so that no later step takes it. Magic's own file stays in build/runs.
    try:
        compare_with_kit(cell, out, reference)
    except ExtractError:
        out.unlink()
        raise
    print(f"extract: {cell}, {len(devices)} devices, {len(capacitors)} capacitors, {total:.3f} fF, "
          f"ports and devices as in the kit netlist", flush=True)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m osocvgen.extract",
        description="Extract cells from the kit layout and compare them with the kit netlist.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    args = parser.parse_args(argv)
    for cell in args.cells:
        try:
            extract(cell)
        except ExtractError as err:
            print(f"extract: error: {err}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
