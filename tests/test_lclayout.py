# ---------------------------------------------------------------------------------------------------------------
# test_lclayout.py                      lclayout runner failures
# ---------------------------------------------------------------------------------------------------------------

import os
import shutil

import pytest

from woks.cells import lclayout
from woks.cells.lclayout import LclayoutError


def test_missing_program_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("LCLAYOUT", str(tmp_path / "lclayout"))
    with pytest.raises(LclayoutError, match="cannot start"):
        lclayout.run("INV_1", lclayout.SOURCES / "INV_1.sp", tmp_path, tmp_path / "log")


@pytest.mark.parametrize("script,message", [
    ("echo 'AssertionError: Nets without terminals.' >&2\nexit 1", "exit 1.*Nets without terminals"),
    ("exit 0", "exit 0"),
])
def test_failing_program_fails(tmp_path, monkeypatch, script, message):
    program = tmp_path / "lclayout"
    program.write_text(f"#!/bin/sh\n{script}\n")
    program.chmod(0o755)
    monkeypatch.setenv("LCLAYOUT", str(program))
    with pytest.raises(LclayoutError, match=message):
        lclayout.run("INV_1", lclayout.SOURCES / "INV_1.sp", tmp_path, tmp_path / "log")


def test_placement_repeats(tmp_path):
    # lclayout is part of the test install, so its absence is a failure here, never a skip
    assert os.environ.get("LCLAYOUT") or shutil.which("lclayout"), "lclayout is not installed"
    first = lclayout.write("INV_1", tmp_path / "first")
    second = lclayout.write("INV_1", tmp_path / "second")
    assert first.read_text() == second.read_text()
