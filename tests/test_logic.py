# Logic step tests

import re
import shutil
import subprocess

import pytest

from osocvgen import config as cfg
from osocvgen import kit, logic

VERILOG = cfg.pdk_root() / "libs.ref/sky130_fd_sc_hd/verilog"
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&|()]))")
VDD = 1.8
LOW_INSIDE, LOW_PAST = 0.18 - 1e-4, 0.18 + 1e-4
HIGH_INSIDE, HIGH_PAST = 1.62 + 1e-4, 1.62 - 1e-4


def evaluate(text, values):
    """Value of a Liberty function using ! & | and parentheses."""
    text = text.strip()
    items, position = [], 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise ValueError(f"cannot read {text[position:]!r} in {text!r}")
        items.append(match.group(match.lastindex))
        position = match.end()
    index = 0

    def take():
        nonlocal index
        if index >= len(items):
            raise ValueError(f"{text!r} ends early")
        index += 1
        return items[index - 1]

    def peek():
        return items[index] if index < len(items) else None

    def expression():
        value = term()
        while peek() == "|":
            take()
            value = value | term()
        return value

    def term():
        value = factor()
        while peek() == "&":
            take()
            value = value & factor()
        return value

    def factor():
        token = take()
        if token == "!":
            return 1 - factor()
        if token == "(":
            value = expression()
            if take() != ")":
                raise ValueError(f"unbalanced parentheses in {text!r}")
            return value
        if token in ("0", "1"):
            return int(token)
        if token in values:
            return values[token]
        raise ValueError(f"unexpected {token!r} in {text!r}")

    result = expression()
    if index != len(items):
        raise ValueError(f"trailing {items[index:]} in {text!r}")
    return result


def test_evaluator():
    print("logic: the Liberty function evaluator reads ! & | and parentheses")
    assert evaluate("!(A&B) | C", {"A": 1, "B": 1, "C": 0}) == 0
    assert evaluate("!(A&B) | C", {"A": 1, "B": 0, "C": 0}) == 1
    assert evaluate("(!A1&S) | (!A0&!S)", {"A0": 1, "A1": 0, "S": 1}) == 1
    assert evaluate("!A | A & 0", {"A": 1}) == 0
    for garbled in ("A &", "(A | B", "A B", "A + B"):
        with pytest.raises(ValueError):
            evaluate(garbled, {"A": 1, "B": 0})


@pytest.fixture(scope="module")
def prepared():
    config = cfg.load()
    corner = cfg.corner_by_name(config, "tt")
    return corner, kit.prepare(corner, config["library"]["cells"])


def simulate_verilog(cell, inputs, outputs, rows, folder):
    """Output values of the kit's functional Verilog model for every row's input vector."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are needed for this test"
    lines = ["`timescale 1ns / 1ps", "module testbench;"]
    lines += [f"  reg {pin};" for pin in inputs] + [f"  wire {pin};" for pin in outputs]
    lines.append(f"  {cell} dut (" + ", ".join(f".{pin}({pin})" for pin in inputs + outputs) + ");")
    lines.append("  initial begin")
    formats = " ".join("%b" for _ in outputs)
    for index, row in enumerate(rows):
        lines += [f"    {pin} = 1'b{row['inputs'][pin]};" for pin in inputs]
        lines.append(f'    #1 $display("VECTOR {index} {formats}", {", ".join(outputs)});')
    lines += ["    $finish;", "  end", "endmodule", ""]
    bench = folder / "testbench.v"
    bench.write_text("\n".join(lines))

    # the flop models in the same file use UNIT_DELAY, so it is defined as no delay
    compiled = subprocess.run(
        ["iverilog", "-g2005", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-s", "testbench", "-o", str(folder / "bench.vvp"),
         str(VERILOG / "primitives.v"), str(VERILOG / "sky130_fd_sc_hd.v"), str(bench)],
        capture_output=True, text=True, check=False)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(folder / "bench.vvp")], capture_output=True, text=True, check=False)
    assert ran.returncode == 0, ran.stderr

    values = {}
    for line in ran.stdout.splitlines():
        if line.startswith("VECTOR"):
            fields = line.split()
            values[int(fields[1])] = dict(zip(outputs, (f.upper() for f in fields[2:])))
    assert sorted(values) == list(range(len(rows))), ran.stdout
    return values


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__mux2i_2"])
def test_function_matches_kit_verilog(prepared, tmp_path, cell):
    corner, data = prepared
    result = logic.analyse(cell, data["liberty"]["cells"][cell], data["liberty"]["header"],
                           data["netlists"][cell], data["models"][cell], corner, tmp_path)
    inputs, outputs, rows = result["inputs"], result["outputs"], result["rows"]
    print(f"logic: {cell} " + ", ".join(f"{o} = {result['functions'][o]}" for o in outputs)
          + " against the kit's Verilog model")
    assert len(rows) == 2 ** len(inputs)
    verilog = simulate_verilog(cell, inputs, outputs, rows, tmp_path)
    for index, row in enumerate(rows):
        for out in outputs:
            derived = str(evaluate(result["functions"][out], row["inputs"]))
            assert row[out] == verilog[index][out] == derived, f"{cell} {out} at {row['inputs']}"


@pytest.mark.parametrize("low, high, expected", [
    (LOW_INSIDE, LOW_INSIDE, "0"),
    (0.01, LOW_INSIDE, "0"),
    (LOW_INSIDE, 0.01, "0"),
    (HIGH_INSIDE, HIGH_INSIDE, "1"),
    (1.79, HIGH_INSIDE, "1"),
    (HIGH_INSIDE, 1.79, "1"),
    (LOW_INSIDE, HIGH_INSIDE, "Z"),
    (0.01, 1.79, "Z"),
])
def test_classify_inside_band(low, high, expected):
    print(f"logic: pulled low {low:.4f} V, pulled high {high:.4f} V reads {expected}")
    assert logic.classify(low, high, VDD) == expected


@pytest.mark.parametrize("low, high", [
    (0.01, LOW_PAST),
    (LOW_PAST, 0.01),
    (1.79, HIGH_PAST),
    (HIGH_PAST, 1.79),
    (LOW_PAST, HIGH_INSIDE),
    (LOW_INSIDE, HIGH_PAST),
    (1.79, 0.01),
    (0.9, 0.9),
])
def test_classify_outside_band_fails(low, high):
    print(f"logic: pulled low {low:.4f} V, pulled high {high:.4f} V is refused")
    with pytest.raises(logic.LogicError, match="neither driven nor floating"):
        logic.classify(low, high, VDD)
