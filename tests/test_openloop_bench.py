import os
import subprocess
import sys
from pathlib import Path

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
