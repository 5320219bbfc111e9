# Verilog writer

import re

from .. import __version__
from ..kit import KitError, read_cell_group
from ..lookup import bilinear
from .liberty import WriterError, environment, number, write_atomic

POLARITY = {"positive_unate": "+", "negative_unate": "-", "non_unate": ""}
TOKEN = re.compile(r"[A-Za-z_]\w*|[!&|^()]|\s+")


def _text(value):
    return str(value).strip().strip('"') if value is not None else None


def verilog_boolean(expression, pins):
    """A Liberty boolean of our own writing (names, !, &, |, ^, brackets) as a Verilog expression."""
    tokens = TOKEN.findall(expression)
    if "".join(tokens) != expression:
        raise WriterError(f"cannot read the Liberty boolean {expression!r}")
    names = [t for t in tokens if re.match(r"[A-Za-z_]", t)]
    unknown = sorted(set(names) - set(pins))
    if unknown:
        raise WriterError(f"the Liberty boolean {expression!r} names {unknown}, which are not pins")
    return " ".join(expression.split())


def read_cell(path, cell, library=None, kinds=("cell_rise", "cell_fall")):
    """Pins, functions, units and timing groups of one cell from a Liberty file (or its parsed library), with
    the tables of the given kinds."""
    try:
        library, found, time_unit, scales = read_cell_group(path, cell, library)
    except KitError as err:
        raise WriterError(str(err)) from None
    templates = {}
    for group in library.get_groups("lu_table_template"):
        # a kit library also holds one-axis templates, which no delay table here uses
        if group["index_1"] is not None and group["index_2"] is not None:
            templates[_text(group.args[0])] = (list(group.get_array("index_1")[0]),
                                               list(group.get_array("index_2")[0]))
    inputs, outputs, capacitance = [], [], {}
    for pin in found.get_groups("pin"):
        name, direction = _text(pin.args[0]), _text(pin["direction"])
        if pin["capacitance"] is not None:
            try:
                capacitance[name] = float(pin["capacitance"])
            except (TypeError, ValueError):
                raise WriterError(f"{path}: {cell} pin {name} has capacitance {pin['capacitance']!r}") from None
        if direction == "input":
            inputs.append(name)
            continue
        timing = []
        for group in pin.get_groups("timing"):
            tables = {}
            for table in kinds:
                found_tables = group.get_groups(table)
                if len(found_tables) != 1:
                    raise WriterError(f"{path}: {cell} {name} timing of {_text(group['related_pin'])} "
                                      f"holds {len(found_tables)} {table} tables")
                values = found_tables[0]
                template = _text(values.args[0])
                if values["index_1"] is not None and values["index_2"] is not None:
                    index = (list(values.get_array("index_1")[0]), list(values.get_array("index_2")[0]))
                elif template in templates:
                    index = templates[template]
                else:
                    raise WriterError(f"{path}: {cell} {name} {table} has no index and no template {template}")
                tables[table] = (*index, values.get_array("values").tolist())
            timing.append({"pin": _text(group["related_pin"]), "sense": _text(group["timing_sense"]),
                           "type": _text(group["timing_type"]) or "combinational",
                           "when": _text(group["when"]) or "", "sdf_cond": _text(group["sdf_cond"]) or "",
                           "tables": tables})
        outputs.append({"name": name, "function": _text(pin["function"]),
                        "three_state": _text(pin["three_state"]) or "", "timing": timing})
    return {"cell": cell, "time_unit": time_unit, "time_scale": scales["time"], "cap_scale": scales["cap"],
            "inputs": inputs, "outputs": outputs, "capacitance": capacitance}


def specify_paths(data, slew_seconds, load_farads, digits=4):
    """One path per timing group with its cell_rise and cell_fall at the reference point.

    The enable and disable groups of one pin become one path with six delays (01, 10, 0z, z1, 1z, z0).
    The pin cannot move the output between 0 and 1, so 01 and 10 repeat z1 and z0.
    """
    slew = slew_seconds / data["time_scale"]
    load = load_farads / data["cap_scale"]
    paths, switches = [], {}
    for out in data["outputs"]:
        for group in out["timing"]:
            where = f"{data['cell']} {group['pin']}->{out['name']}"
            if group["sense"] not in POLARITY:
                raise WriterError(f"{where}: timing_sense {group['sense']!r}")
            delays = {edge: number(bilinear(*group["tables"][f"cell_{edge}"], slew, load), digits)
                      for edge in ("rise", "fall")}
            if group["type"] in ("three_state_enable", "three_state_disable"):
                if group["when"]:
                    raise WriterError(f"{where}: a {group['type']} group with a when is not written")
                kind = group["type"].replace("three_state_", "")
                if kind in switches.setdefault((group["pin"], out["name"]), {}):
                    raise WriterError(f"{where}: two {group['type']} groups")
                switches[group["pin"], out["name"]][kind] = delays
                continue
            if group["type"] != "combinational":
                raise WriterError(f"{where}: timing_type {group['type']!r} is not written")
            paths.append({"pin": group["pin"], "output": out["name"], "polarity": POLARITY[group["sense"]],
                          "condition": verilog_boolean(group["when"], data["inputs"]) if group["when"] else "",
                          "delays": [delays["rise"], delays["fall"]]})
    for (pin, output), kinds in switches.items():
        if set(kinds) != {"enable", "disable"}:
            raise WriterError(f"{data['cell']} {pin}->{output}: needs both an enable and a disable group")
        enable, disable = kinds["enable"], kinds["disable"]
        paths.append({"pin": pin, "output": output, "polarity": "", "condition": "",
                      "delays": [enable["rise"], enable["fall"], disable["rise"], enable["rise"],
                                 disable["fall"], enable["fall"]]})
    return paths


def render_cell(data, source, corner, slew_seconds, load_farads, digits=4):
    paths = specify_paths(data, slew_seconds, load_farads, digits)
    outputs = [{"name": o["name"], "function": verilog_boolean(o["function"], data["inputs"]),
                "off": verilog_boolean(o["three_state"], data["inputs"]) if o["three_state"] else ""}
               for o in data["outputs"]]
    return environment(digits).get_template("verilog_cell.v.j2").render(
        cell=data["cell"], version=__version__, source=source, corner=corner,
        slew_text=f"{slew_seconds * 1e12:g} ps", load_text=f"{load_farads * 1e15:g} fF",
        time_unit=data["time_unit"], ports=[o["name"] for o in data["outputs"]] + data["inputs"],
        inputs=data["inputs"], outputs=outputs,
        paths=paths, six=any(len(path["delays"]) == 6 for path in paths))


def write_cell(lib_path, cell, out_path, source, corner, slew_seconds, load_farads, digits, max_bytes):
    text = render_cell(read_cell(lib_path, cell), source, corner, slew_seconds, load_farads, digits)
    return write_atomic(out_path, text, max_bytes)
