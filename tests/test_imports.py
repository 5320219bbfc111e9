# Import order tests

import ast
import json
import subprocess
import sys
from importlib.util import resolve_name

import pytest

from osocvgen import config as cfg

PROBE = ("import importlib, json, sys; importlib.import_module(sys.argv[1]); "
         "print(json.dumps(sorted(name for name in sys.modules if name.startswith('osocvgen'))))")


def imported(text, package):
    """Every module that a source text imports, at its top or inside a function."""
    names = set()
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            base = resolve_name("." * node.level + (node.module or ""), package) if node.level else node.module
            names.add(base)
            names.update(f"{base}.{alias.name}" for alias in node.names)
    return names


def source_imports(module):
    path = cfg.ROOT / f"{module.replace('.', '/')}.py"
    return imported(path.read_text(), module.rsplit(".", 1)[0])


def loaded(module):
    """The osocvgen modules that importing one module loads in a fresh interpreter."""
    found = subprocess.run([sys.executable, "-c", PROBE, module], cwd=cfg.ROOT, capture_output=True, text=True)
    assert found.returncode == 0, found.stderr
    return set(json.loads(found.stdout))


@pytest.mark.parametrize("module", ["osocvgen.map", "osocvgen.qa.views_agree", "osocvgen.qa.paths",
                                    "osocvgen.qa.paths_report"])
def test_module_imports_alone(module):
    found = loaded(module)
    print(f"imports: {module} loads {len(found)} osocvgen modules", flush=True)
    assert module in found


def test_map_step_loads_no_check():
    found = loaded("osocvgen.map")
    named = source_imports("osocvgen.map")
    print(f"imports: osocvgen.map loads {sorted(found)}", flush=True)
    assert "osocvgen.dcalc" in found
    assert not [name for name in found | named if name.startswith("osocvgen.qa")]


def test_views_check_reads_through_the_shared_reader():
    found = loaded("osocvgen.qa.views_agree")
    print("imports: osocvgen.qa.views_agree loads osocvgen.dcalc and not the map step", flush=True)
    assert "osocvgen.dcalc" in found and "osocvgen.map" not in found


def test_path_check_does_not_import_its_report():
    named = source_imports("osocvgen.qa.paths")
    print("imports: osocvgen.qa.paths names no osocvgen.qa.paths_report, which imports it", flush=True)
    assert "osocvgen.qa.paths_report" not in named | loaded("osocvgen.qa.paths")
    assert "osocvgen.qa.paths" in source_imports("osocvgen.qa.paths_report")


@pytest.mark.parametrize("line,name", [
    ("from .qa import views_agree as views", "osocvgen.qa.views_agree"),
    ("def main():\n    from .qa.paths_report import write_report", "osocvgen.qa.paths_report"),
    ("import osocvgen.qa.paths_report", "osocvgen.qa.paths_report"),
])
def test_probe_finds_a_top_level_or_lazy_import(line, name):
    print(f"imports: the probe finds {name} in {line!r}", flush=True)
    assert name in imported(line, "osocvgen")
