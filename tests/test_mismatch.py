# Mismatch transform
import math
import re

import numpy as np
import pytest

from model import mismatch
from model.mismatch import MismatchError

CELLS = """* two cells and a top
.subckt pair a b vdd vss
Nn1 a b vss vss nmos_slvt l=20n nfin=4 $ 4 fins
Np1 a b vdd vdd pmos_slvt l=20n nfin=1
R1 a b {1k*rfac}
Xinner a b vdd vss leaf
Cw a vss {0.15f*wfac}
.ends
.subckt leaf a b vdd vss
Nl1 a b vss vss nmos_lvt l=20n nfin=9
.ends
.subckt other a vdd vss
No1 a a vss vss nmos_lvt l=20n nfin=2
.ends
Ntop x y 0 0 nmos_lvt l=20n nfin=2
"""


def offsets_of(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


# known answers
def test_sigma_scales_with_the_square_root_of_the_fins():
    assert mismatch.sigma(1) == pytest.approx(10e-3)
    assert mismatch.sigma(4) == pytest.approx(5e-3)
    assert mismatch.sigma(12) == pytest.approx(10e-3 / math.sqrt(12))
    with pytest.raises(MismatchError):
        mismatch.sigma(0)


def test_offsets_follow_the_seed_and_the_path():
    text, offsets = mismatch.apply(CELLS, ["pair"], seed=7)
    assert [entry[1] for entry in offsets] == ["Nn1", "Np1"]
    assert offsets[0][3] == pytest.approx(mismatch.unit_draw(7, "pair.nn1") * 5e-3, rel=1e-9)
    assert offsets[1][3] == pytest.approx(mismatch.unit_draw(7, "pair.np1") * 10e-3, rel=1e-9)
    assert offsets_of(text) == pytest.approx([entry[3] for entry in offsets], rel=1e-5)


def test_unit_draw_is_fixed_by_seed_and_path():
    assert mismatch.unit_draw(3, "pair.nn1") == mismatch.unit_draw(3, "PAIR.Nn1")
    assert mismatch.unit_draw(3, "pair.nn1") != mismatch.unit_draw(4, "pair.nn1")
    assert mismatch.unit_draw(3, "pair.nn1") != mismatch.unit_draw(3, "pair.np1")
    assert mismatch.unit_draw(3, "pair.nn1") != mismatch.unit_draw(3, "leaf.nn1")


@pytest.mark.parametrize("nfin, expected", [(1, 10e-3), (4, 5e-3), (16, 2.5e-3)])
def test_spread_over_many_devices(nfin, expected):
    lines = [".subckt wide a b vss"]
    lines += [f"N{k} a b vss vss nmos_lvt l=20n nfin={nfin}" for k in range(4000)]
    lines.append(".ends")
    _, offsets = mismatch.apply("\n".join(lines), ["wide"], seed=1)
    values = np.array([entry[3] for entry in offsets])
    assert np.std(values) == pytest.approx(expected, rel=0.05)
    assert abs(np.mean(values)) < 4 * expected / np.sqrt(values.size)


def by_path(offsets):
    return {(entry[0], entry[1]): entry[3] for entry in offsets}


REORDERED = """* the same cells, devices and cells in another order
.subckt other a vdd vss
No1 a a vss vss nmos_lvt l=20n nfin=2
.ends
.subckt leaf a b vdd vss
Nl1 a b vss vss nmos_lvt l=20n nfin=9
.ends
.subckt pair a b vdd vss
Xinner a b vdd vss leaf
Np1 a b vdd vdd pmos_slvt l=20n nfin=1
R1 a b {1k*rfac}
Nn1 a b vss vss nmos_slvt l=20n nfin=4 $ 4 fins
.ends
"""


def test_draw_does_not_follow_the_order_of_devices_or_cells():
    _, offsets = mismatch.apply(CELLS, ["pair", "leaf", "other"], seed=11)
    _, moved = mismatch.apply(REORDERED, ["other", "pair", "leaf"], seed=11)
    assert [entry[1] for entry in moved] == ["No1", "Nl1", "Np1", "Nn1"]
    assert by_path(moved) == by_path(offsets)


def test_other_seed_moves_every_device():
    _, first = mismatch.apply(CELLS, ["pair", "leaf", "other"], seed=3)
    _, second = mismatch.apply(CELLS, ["pair", "leaf", "other"], seed=4)
    assert all(a[3] != b[3] for a, b in zip(first, second))


def test_same_seed_same_netlist():
    first, _ = mismatch.apply(CELLS, ["pair", "leaf"], seed=3)
    second, _ = mismatch.apply(CELLS, ["pair", "leaf"], seed=3)
    other, _ = mismatch.apply(CELLS, ["pair", "leaf"], seed=4)
    assert first == second
    assert first != other


# scope
def test_only_devices_of_the_named_cells_change():
    text, offsets = mismatch.apply(CELLS, ["pair"], seed=2)
    before, after = CELLS.splitlines(), text.splitlines()
    assert len(before) == len(after)
    changed = [b.split()[0] for b, a in zip(before, after) if a != b]
    assert changed == ["Nn1", "Np1"]
    assert len(offsets) == 2
    for b, a in zip(before, after):
        if a != b:
            assert a.startswith(b.split(" $")[0]) and "delvtrand=" in a
    assert "$ 4 fins" in after[2]


def test_nested_cells_are_named_on_their_own():
    _, offsets = mismatch.apply(CELLS, ["leaf"], seed=2)
    assert [(entry[0], entry[1], entry[2]) for entry in offsets] == [("leaf", "Nl1", 9)]


def test_copies_draw_their_own_offsets():
    copies = (mismatch.copy_cell(CELLS, "pair", "r", ["leaf"]) + mismatch.copy_cell(CELLS, "leaf", "r")
              + mismatch.copy_cell(CELLS, "pair", "f", ["leaf"]) + mismatch.copy_cell(CELLS, "leaf", "f"))
    assert "Xinner a b vdd vss leaf_r" in copies and "Xinner a b vdd vss leaf_f" in copies
    _, offsets = mismatch.apply(CELLS + copies, ["pair_r", "leaf_r", "pair_f", "leaf_f"], seed=5)
    assert [entry[0] for entry in offsets] == ["pair_r", "pair_r", "leaf_r", "pair_f", "pair_f", "leaf_f"]
    values = [entry[3] for entry in offsets]
    assert len(set(values)) == len(values)


def test_continuation_lines_are_read():
    text = ".subckt cont a b vss\nNc a b vss vss\n+ nmos_lvt l=20n nfin=16 $ split\n.ends\n"
    new, offsets = mismatch.apply(text, ["cont"], seed=0)
    assert offsets[0][2] == 16
    assert "nfin=16 delvtrand=" in new


# bad input
@pytest.mark.parametrize("line", [
    "Nbad a b vss nmos_lvt l=20n nfin=2",
    "Nbad a b vss vss nmos_lvt l=20n",
    "Nbad a b vss vss nmos_lvt l=20n nfin=two",
    "Nbad a b vss vss nmos_lvt l=20n nfin=0",
    "Nbad a b vss vss nmos_lvt l=20n nfin=2 delvtrand=0.01",
    "Nbad a b vss vss nmos_lvt nfin=2 l=20n extra",
    "Mbad a b vss vss nmos l=20n",
])
def test_garbled_device_fails(line):
    with pytest.raises(MismatchError):
        mismatch.apply(f".subckt bad a b vss\n{line}\n.ends\n", ["bad"], seed=1)


def test_device_named_twice_fails():
    with pytest.raises(MismatchError):
        mismatch.apply(".subckt twice a vss\nN1 a a vss vss nmos_lvt l=20n nfin=1\n"
                       "n1 a a vss vss nmos_lvt l=20n nfin=2\n.ends\n", ["twice"], seed=1)


def test_cell_written_twice_gets_one_draw():
    # sign-off's netlist repeats a cell that another cell uses (srflop inside correction)
    cell = ".subckt flop a vss\nNan a a vss vss nmos_lvt l=20n nfin=1\nNbn a a vss vss nmos_lvt l=20n nfin=4\n.ends\n"
    text, offsets = mismatch.apply(cell + ".subckt user a vss\nX1 a vss flop\n.ends\n" + cell, ["flop"], seed=7)
    assert [(name, nfin) for _, name, nfin, _ in offsets] == [("Nan", 1), ("Nbn", 4)]
    lines = [line for line in text.splitlines() if "delvtrand" in line]
    assert len(lines) == 4 and lines[:2] == lines[2:]
    assert lines[0] != lines[1]


def test_cell_written_twice_with_other_devices_fails():
    first = ".subckt flop a vss\nNan a a vss vss nmos_lvt l=20n nfin=1\n.ends\n"
    with pytest.raises(MismatchError):
        mismatch.apply(first + first.replace("nfin=1", "nfin=2"), ["flop"], seed=7)
    with pytest.raises(MismatchError):
        mismatch.apply(first + first.replace("Nan", "Nbn"), ["flop"], seed=7)


def test_missing_cell_or_end_fails():
    with pytest.raises(MismatchError):
        mismatch.apply(CELLS, ["pair", "absent"], seed=1)
    with pytest.raises(MismatchError):
        mismatch.apply(".subckt open a vss\nN1 a a vss vss nmos_lvt l=20n nfin=1\n", ["open"], seed=1)
    with pytest.raises(MismatchError):
        mismatch.copy_cell(CELLS, "absent", "r")


def test_includes_are_written_out(tmp_path):
    (tmp_path / "cells.sp").write_text(CELLS)
    (tmp_path / "top.sp").write_text("* top\n.include cells.sp\n.include /absent/models.pm\n")
    text = mismatch.read_netlist(tmp_path / "top.sp")
    assert ".subckt pair" in text and ".include /absent/models.pm" in text
    (tmp_path / "broken.sp").write_text("* top\n.include missing.sp\n")
    with pytest.raises(MismatchError):
        mismatch.read_netlist(tmp_path / "broken.sp")
