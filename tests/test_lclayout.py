# ---------------------------------------------------------------------------------------------------------------
# test_lclayout.py                      lclayout runner failures
# ---------------------------------------------------------------------------------------------------------------

import shutil

import pytest

from woks.cells import lclayout
from woks.cells.lclayout import LclayoutError


def test_missing_program_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("LCLAYOUT", str(tmp_path / "lclayout"))
    with pytest.raises(LclayoutError, match="cannot start"):
        lclayout.run("INV_1", lclayout.SOURCES / "INV_1.sp", tmp_path, tmp_path / "log")


def test_failing_program_fails(tmp_path, monkeypatch):
    program = tmp_path / "lclayout"
    program.write_text("#!/bin/sh\necho 'AssertionError: Nets without terminals.' >&2\nexit 1\n")
    program.chmod(0o755)
    monkeypatch.setenv("LCLAYOUT", str(program))
    with pytest.raises(LclayoutError, match="exit 1.*Nets without terminals"):
        lclayout.run("INV_1", lclayout.SOURCES / "INV_1.sp", tmp_path, tmp_path / "log")


def test_program_without_output_fails(tmp_path, monkeypatch):
    program = tmp_path / "lclayout"
    program.write_text("#!/bin/sh\nexit 0\n")
    program.chmod(0o755)
    monkeypatch.setenv("LCLAYOUT", str(program))
    with pytest.raises(LclayoutError, match="exit 0"):
        lclayout.run("INV_1", lclayout.SOURCES / "INV_1.sp", tmp_path, tmp_path / "log")


@pytest.mark.skipif(shutil.which("lclayout") is None, reason="lclayout is not installed")
def test_placement_repeats(tmp_path):
    first = lclayout.write("INV_1", tmp_path / "first")
    second = lclayout.write("INV_1", tmp_path / "second")
    assert first.read_text() == second.read_text()
