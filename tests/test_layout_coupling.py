# Own X-group coupling bound

import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
SCRIPT = HERE.parent / "layout" / "check_coupling.py"


def run(netlist):
    done = subprocess.run([sys.executable, str(SCRIPT), str(netlist)], capture_output=True, text=True)
    print(done.stdout)
    return done.returncode, done.stdout


def test_coupling_under_the_bound_passes():
    print("coupling: a netlist with every pair under 0.3 fF")
    code, out = run(HERE / "cases" / "coupling_under.spice")
    assert code == 0 and "PASS" in out


def test_coupling_over_the_bound_is_caught():
    print("coupling: x to P_TOP in two pieces, 0.35 fF in all")
    code, out = run(HERE / "cases" / "coupling_over.spice")
    assert code == 1 and "P_TOP" in out and "over" in out


def test_coupling_cannot_run_without_a_netlist(tmp_path):
    print("coupling: a missing netlist and one without the X group")
    assert run(tmp_path / "missing.spice")[0] == 2
    bare = tmp_path / "bare.spice"
    bare.write_text(".subckt amp RES OUT\n.ends amp\n")
    assert run(bare)[0] == 2
