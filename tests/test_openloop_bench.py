import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from saddle_tank.openloop.bench import by_device, device_path, group, thermal, wiring
from saddle_tank.openloop.leeson import BOLTZMANN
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


def test_group_sums_devices_by_instance_path():
    values = {"xbias.xb1.nsg13_lv_nmos": np.array([9.0]), "xbias.xm4.nsg13_lv_pmos": np.array([16.0]),
              "xdut.xrg1.nr1": np.array([1.0]), "xdut.xrg10.nr1": np.array([4.0]),
              "xdut.xm1.nsg13_lv_nmos": np.array([4.0])}
    bias, gate, rest = group(values, [("xbias",)], [("xdut", "xrg1")])
    # xrg10 is not xrg1: whole path parts, not text prefixes
    assert bias == pytest.approx(25.0) and gate == pytest.approx(1.0) and rest == pytest.approx(8.0)
    with pytest.raises(MeasureError, match="no noise from xdut.xrg2"):
        group(values, [("xdut", "xrg2")])
    with pytest.raises(MeasureError, match="two groups"):
        group(values, [("xdut",)], [("xdut", "xrg1")])


def test_by_device_adds_a_devices_paths_in_amplitude():
    offsets = np.array([1e6, 2e6])
    # 1 GHz/V on 10 nV/rtHz at 1 MHz: (K vn)^2 / (2 fm^2) = 5e-11, -103.0 dBc/Hz
    one = by_device(offsets, [(1e9, {"a": np.full(2, 10e-9)})])
    assert one["a"] == pytest.approx([5e-11, 1.25e-11])
    # the same device on two nodes: amplitudes add, four times the power; a sensitivity's sign does not cancel
    two = by_device(offsets, [(1e9, {"a": np.full(2, 10e-9)}), (-1e9, {"a": np.full(2, 10e-9), "b": np.full(2, 10e-9)})])
    assert two["a"] == pytest.approx(4 * one["a"]) and two["b"] == pytest.approx(one["a"])
    # a sensitivity over the offsets
    swept = by_device(offsets, [(np.array([1e9, 2e9]), {"a": np.full(2, 10e-9)})])
    assert swept["a"] == pytest.approx([5e-11, 5e-11])


def test_device_path_is_one_source():
    parts = {"xdut.xm1.nsg13_lv_nmos": 1, "xdut.xm10.nsg13_lv_nmos": 1, "xdut.xs1.nsg13_lv_pmos": 1}
    assert device_path(parts, ("xdut", "xm1")) == "xdut.xm1.nsg13_lv_nmos"
    with pytest.raises(MeasureError, match="0 noise sources under xdut.xm2"):
        device_path(parts, ("xdut", "xm2"))
    with pytest.raises(MeasureError, match="3 noise sources under xdut"):
        device_path(parts, ("xdut",))


def test_thermal_noise_against_4ktr():
    # 3 kohm at 300 K: 4kTR = 4.97e-17 V^2/Hz, 7.05 nV/rtHz
    density = 4 * BOLTZMANN * 300 * 3e3
    assert density == pytest.approx(4.97e-17, rel=1e-3)
    assert thermal(3e3, density * 1.01, 300) == pytest.approx(1.01)
    with pytest.raises(MeasureError, match="0.950 times 4kTR"):
        thermal(3e3, density * 0.95, 300)
    with pytest.raises(MeasureError):
        thermal(3e3, 0.0, 300)


def test_the_decks_wire_the_blocks_as_drawn():
    # the model's wiring of the bias and rail blocks follows the cells' own port lists
    text = (ROOT / "cells" / "bias.spice").read_text() + (ROOT / "cells" / "rail.spice").read_text()
    lines = wiring(text)
    assert lines["BIAS"].split()[0] == "xbias" and lines["RAIL"].split()[0] == "xrail"
