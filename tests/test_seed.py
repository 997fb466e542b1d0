"""Seed i is one chip in the block decks and in the transient deck [R4].

The kit draws each device's mismatch (agauss) per instance as the netlist expands.
Each deck instantiates kabir_fold_analog once, so the draws fall in the same order:
one drawn quantity of one named device, read at the operating point of a block deck
(blk_edges) and of the transient deck (blk_tran, as the per-sample transient runs it),
is equal for one seed and differs for another. The device is the n-channel output
device of the last switch driver of npath_core, the last leaf in instance order, so
every draw before it counts. Operating points only (oponly=1): seconds. Needs ngspice
and the kit; without them it fails.
"""

import os
import shutil

import pytest

from kabir import mismatch
from kabir.blocks import Bench, cell_files

DEVICE = "@n.xana.xcore.xd9.xi2n.nsg13_lv_nmos"
QUANTITY = f"{DEVICE}[delvto]"  # drawn threshold shift, V (agauss per instance)


def _quantity(tmp_path, deck, seed, params=None):
    wd = tmp_path / f"{deck}_seed{seed}"
    header = mismatch.sample_header("tt", seed, str(wd / "header.spice"))
    bench = Bench([header], cell_files(os.path.join(mismatch.ROOT, "cells")), str(wd))
    return mismatch.device_quantity(bench, deck, QUANTITY, params)


def test_ngspice_present():
    assert shutil.which("ngspice"), "ngspice is not on PATH: the seed test cannot run"


def test_seed_is_one_chip_in_block_and_transient_decks(tmp_path):
    blk3 = _quantity(tmp_path, "blk_edges", 3)
    tran3 = _quantity(tmp_path, "blk_tran", 3, mismatch.TRAN_PARAMS)
    blk4 = _quantity(tmp_path, "blk_edges", 4)
    # a drawn shift: sigma 3.9 mV / sqrt(W L / um^2) -> some mV for this device, never 0
    assert blk3 != 0.0 and abs(blk3) < 0.1
    assert tran3 == pytest.approx(blk3, rel=1e-9, abs=1e-15)
    assert abs(blk4 - blk3) > 1e-6
