import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from saddle_tank.openloop.bench import split
from saddle_tank.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def bench(tmp_path, **env):
    """Run the model bench with only the given signoff variables; exit code and output."""
    clean = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    clean.update(env)
    done = subprocess.run([sys.executable, "-m", "saddle_tank.openloop"], cwd=ROOT, env=clean,
                          capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout, done.stderr


def test_missing_environment_fails(tmp_path):
    code, out, err = bench(tmp_path)
    assert code != 0 and out == "" and "not set" in err


def test_netlist_without_the_core_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rail VDD VSS\nr1 VDD VSS 1k\n.ends\n")
    code, out, err = bench(tmp_path, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                           SIGNOFF_NETLIST=str(netlist), SIGNOFF_TEMP="27", SIGNOFF_CORNER="tt")
    assert code != 0 and out == "" and "subcircuit core" in err


def test_split_groups_devices_by_instance_path():
    parts = {"xbias.xb1.nsg13_lv_nmos": np.array([3.0]), "xbias.xm4.nsg13_lv_pmos": np.array([4.0]),
             "xdut.xrg1.nr1": np.array([1.0]), "xdut.xrg10.nr1": np.array([2.0]),
             "xdut.xm1.nsg13_lv_nmos": np.array([2.0])}
    bias, gate, rest = split(parts, [("xbias",)], [("xdut", "xrg1")])
    # xrg10 is not xrg1: whole path parts, not text prefixes
    assert bias == pytest.approx(25.0) and gate == pytest.approx(1.0) and rest == pytest.approx(8.0)
    with pytest.raises(MeasureError, match="no noise from xdut.xrg2"):
        split(parts, [("xdut", "xrg2")])
    with pytest.raises(MeasureError, match="two groups"):
        split(parts, [("xdut",)], [("xdut", "xrg1")])
