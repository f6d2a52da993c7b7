"""The benches take the model's binary that 'make model' builds, and refuse a missing or stale one."""
import os

import pytest

import loop_model


def binary_at(tmp_path, monkeypatch, seconds):
    """A stand-in binary, written with its modification time at `seconds`, that built() is pointed at."""
    binary = tmp_path / "loop_top"
    binary.write_text("")
    os.utime(binary, (seconds, seconds))
    monkeypatch.setattr(loop_model, "BUILT", binary)
    return binary


def source_times():
    return [(loop_model.ROOT / source).stat().st_mtime for source in loop_model.SOURCES]


def test_missing_binary_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(loop_model, "BUILT", tmp_path / "loop_top")
    with pytest.raises(loop_model.ModelError, match="missing"):
        loop_model.built()


def test_binary_older_than_a_source_fails(tmp_path, monkeypatch):
    binary_at(tmp_path, monkeypatch, min(source_times()) - 60)
    with pytest.raises(loop_model.ModelError, match="older than"):
        loop_model.built()


def test_binary_newer_than_its_sources_is_taken(tmp_path, monkeypatch):
    binary = binary_at(tmp_path, monkeypatch, max(source_times()) + 60)
    assert loop_model.built() == binary
