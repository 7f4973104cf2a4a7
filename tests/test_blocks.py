# Development deck runner
import importlib.util
import pathlib

import pytest

from model import deck

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("blocks_run", ROOT / "benches" / "blocks" / "run.py")
blocks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(blocks)
CASE = ROOT / "tests" / "cases" / "blocks" / "probe_tb.sp"


def test_prepare_writes_the_corner_and_absolute_paths(tmp_path):
    path = blocks.prepare(CASE, "ss_cold", tmp_path)
    text = path.read_text()
    assert f".include {tmp_path / 'corner.spice'}" in text
    assert f".include {ROOT / 'spice' / 'inbuf.sp'}" in text
    assert f"pre_osdi {deck.osdi_path()}" in text
    header = (tmp_path / "corner.spice").read_text()
    assert ".temp -40" in header and "vdd=0.665" in header and "rfac=1.2" in header


def test_prepare_fails_without_the_corner_include(tmp_path):
    source = tmp_path / "bad_tb.sp"
    source.write_text(CASE.read_text().replace(".include corner.spice\n", ""))
    with pytest.raises(deck.BenchError):
        blocks.prepare(source, "tt", tmp_path)


def test_prepare_fails_without_one_osdi_line(tmp_path):
    source = tmp_path / "bad_tb.sp"
    source.write_text(CASE.read_text().replace("pre_osdi bsimcmg.osdi\n", ""))
    with pytest.raises(deck.BenchError):
        blocks.prepare(source, "tt", tmp_path)
