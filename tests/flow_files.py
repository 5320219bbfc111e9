# Flow-written Liberty files

import pytest

from osocvgen import config as cfg
from osocvgen.pending import read_left_out
from osocvgen.qa import command

BUILD = cfg.ROOT / "build"


def written_liberty(cell, label, corner="tt"):
    """A cell's Liberty file as the flow wrote it: build/left_out/CORNER when signoff/pending holds the cell as
    left out of the library, build/cells/CORNER otherwise. A left-out cell has no committed file once the
    release runs, so a missing file fails the test."""
    left_out = read_left_out(cfg.ROOT / "signoff" / "pending", corner)
    try:
        path = command.written_liberty(cell, corner, left_out, BUILD / "cells" / corner / f"{cell}.lib", BUILD, label)
    except command.LeftOutError as err:
        pytest.fail(str(err))
    if not path.exists():
        pytest.fail(f"{path} not found; the run must characterise {cell} (make lib with the CI sample does)")
    return path
