import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import violations  # noqa: E402


def read(name):
    return (CASES / name).read_text()


def test_last_pass_and_last_antenna_check_add_up():
    # routing passes 18, 7, 2; antenna checks 3 then 1 net
    assert violations.violations(read("route_falling.log")) == 2 + 1


def test_last_pass_wins_when_counts_rise():
    # routing passes 2, 7; antenna checks 1 then 3 net
    assert violations.violations(read("route_rising.log")) == 7 + 3


def test_missing_routing_count_fails():
    with pytest.raises(ValueError, match="DRT-0199"):
        violations.violations(read("route_no_drc.log"))


def test_missing_antenna_count_fails():
    with pytest.raises(ValueError, match="ANT-0002"):
        violations.violations(read("route_no_antenna.log"))


def test_garbled_last_line_fails_despite_an_earlier_count():
    with pytest.raises(ValueError, match="unread DRT-0199"):
        violations.violations(read("route_garbled.log"))


def test_script_prints_the_figure():
    done = subprocess.run([sys.executable, ROOT / "flow" / "violations.py", CASES / "route_rising.log"],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout == "violations = 10\n"


def test_script_fails_on_a_missing_log(tmp_path):
    done = subprocess.run([sys.executable, ROOT / "flow" / "violations.py", tmp_path / "none.log"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "violations =" not in done.stdout
