# Release source hashes

import hashlib
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from . import config as cfg

PACKAGE = "osocvgen"
TEMPLATE_DIRS = ("osocvgen/decks", "osocvgen/templates")
TEMPLATE_NAME = re.compile(r"""["']([\w.+-]+\.j2)["']""")
CONFIG = "config/library.toml"
CONFIG_KEY = "config/library.toml less [ci] and [[path]]"
# tables of the configuration that make no Liberty file: the CI sample and the path check's chains
CONFIG_SKIPPED = ("ci", "path")
NOMINAL_ENTRIES = ("osocvgen.__main__",)
NOMINAL_EXTRA = ("tcl/extract.tcl",)
MONTECARLO_ENTRIES = ("osocvgen.montecarlo", "osocvgen.ocv")


class SourceError(Exception):
    pass


def digest(data):
    return hashlib.sha256(data).hexdigest()


def imported_modules(entries, root=cfg.ROOT):
    """Repository paths of the package modules that importing the entry modules loads, found in a fresh
    interpreter so that nothing this process imported counts."""
    root = Path(root)
    script = ("import importlib, json, sys\n"
              f"for name in {list(entries)!r}:\n"
              "    importlib.import_module(name)\n"
              "print(json.dumps(sorted({getattr(m, '__file__', None) or '' for m in list(sys.modules.values())})))\n")
    done = subprocess.run([sys.executable, "-c", script], cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise SourceError(f"cannot import {', '.join(entries)} in {root}: {done.stderr.strip()[-400:]}")
    try:
        files = json.loads(done.stdout.strip().splitlines()[-1])
    except (json.JSONDecodeError, IndexError):
        raise SourceError(f"importing {', '.join(entries)} printed no module list") from None
    package = (root / PACKAGE).resolve()
    found = []
    for name in files:
        if not name:
            continue
        path = Path(name).resolve()
        if path.is_relative_to(package) and path.suffix == ".py":
            found.append(path.relative_to(root.resolve()).as_posix())
    if not found:
        raise SourceError(f"importing {', '.join(entries)} loaded no module of {root / PACKAGE}")
    return sorted(found)


def _template_path(name, root):
    hits = [f"{folder}/{name}" for folder in TEMPLATE_DIRS if (Path(root) / folder / name).exists()]
    if len(hits) != 1:
        raise SourceError(f"template {name} is found {len(hits)} times under {', '.join(TEMPLATE_DIRS)}")
    return hits[0]


def templates(files, root=cfg.ROOT):
    """The templates that the files name, and those that the templates include, as repository paths."""
    root = Path(root)
    found, queue = set(), list(files)
    while queue:
        text = (root / queue.pop()).read_text()
        for name in TEMPLATE_NAME.findall(text):
            path = _template_path(name, root)
            if path not in found:
                found.add(path)
                queue.append(path)
    return sorted(found)


def config_digest(path):
    """SHA-256 of the configuration less the tables that make no Liberty file, comments and layout aside."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise SourceError(f"cannot read {path}: {err}") from None
    for key in CONFIG_SKIPPED:
        data.pop(key, None)
    return digest(json.dumps(data, sort_keys=True).encode())


def file_hashes(paths, root=cfg.ROOT):
    found = {}
    for path in paths:
        try:
            found[path] = digest((Path(root) / path).read_bytes())
        except OSError as err:
            raise SourceError(f"cannot read source {path}: {err}") from None
    return found


def nominal_sources(root=cfg.ROOT):
    """{path: SHA-256} of every source that makes a Liberty file: the modules that python -m osocvgen
    imports, the templates they render, the extraction script and the configuration."""
    modules = imported_modules(NOMINAL_ENTRIES, root)
    paths = modules + templates(modules, root) + list(NOMINAL_EXTRA)
    found = file_hashes(paths, root)
    found[CONFIG_KEY] = config_digest(Path(root) / CONFIG)
    return found


def montecarlo_sources(root=cfg.ROOT):
    """{path: SHA-256} of the modules that python -m osocvgen.montecarlo and python -m osocvgen.ocv import
    and the templates they render."""
    modules = imported_modules(MONTECARLO_ENTRIES, root)
    return file_hashes(modules + templates(modules, root), root)


def differences(recorded, current):
    """One line for each source whose hash differs from the record, that the record lacks, or that is gone."""
    lines = []
    for path in sorted(set(recorded) | set(current)):
        if path not in current:
            lines.append(f"{path} is recorded but no longer a source")
        elif path not in recorded:
            lines.append(f"{path} is a source that the record does not hold")
        elif recorded[path] != current[path]:
            lines.append(f"{path} differs from the record")
    return lines
