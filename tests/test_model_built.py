"""The benches take the model's binary that 'make model' builds, and refuse a missing or stale one."""
import os

import pytest

import loop_model


def test_missing_binary_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(loop_model, "BUILT", tmp_path / "loop_top")
    with pytest.raises(loop_model.ModelError, match="missing"):
        loop_model.built()


def test_binary_older_than_a_source_fails(tmp_path, monkeypatch):
    binary = tmp_path / "loop_top"
    binary.write_text("")
    oldest = min((loop_model.ROOT / source).stat().st_mtime for source in loop_model.SOURCES)
    os.utime(binary, (oldest - 60, oldest - 60))
    monkeypatch.setattr(loop_model, "BUILT", binary)
    with pytest.raises(loop_model.ModelError, match="older than"):
        loop_model.built()


def test_binary_newer_than_its_sources_is_taken(tmp_path, monkeypatch):
    binary = tmp_path / "loop_top"
    binary.write_text("")
    newest = max((loop_model.ROOT / source).stat().st_mtime for source in loop_model.SOURCES)
    os.utime(binary, (newest + 60, newest + 60))
    monkeypatch.setattr(loop_model, "BUILT", binary)
    assert loop_model.built() == binary
