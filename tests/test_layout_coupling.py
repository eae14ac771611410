# Own X-group coupling bound

import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
SCRIPT = HERE.parent / "layout" / "check_coupling.py"
CASES = HERE / "cases"
UNIT = CASES / "coupling_unit.spice"


def run(netlist, unit=UNIT):
    done = subprocess.run([sys.executable, str(SCRIPT), str(netlist), "--unit", str(unit)], capture_output=True, text=True)
    print(done.stdout)
    return done.returncode, done.stdout


def test_coupling_under_the_bound_passes():
    print("coupling: x-RES 0.25 fF and top-far 0.29 fF past a 1.3 fF own-plate fringe, P_RST 0.08 fF")
    code, out = run(CASES / "coupling_under.spice")
    assert code == 0 and "PASS" in out


def test_coupling_over_the_bound_is_caught():
    print("coupling: x-P_TOP 0.35 fF in two pieces, x-RES 0.35 fF past its own unit's fringe")
    code, out = run(CASES / "coupling_over.spice")
    over = [line for line in out.splitlines() if line.endswith("over")]
    assert code == 1 and len(over) == 2
    assert any("P_TOP" in line for line in over) and any("RES" in line for line in over)


def test_coupling_cannot_run_without_the_lone_unit(tmp_path):
    print("coupling: a missing lone unit, one without fringe and one of another size")
    assert run(CASES / "coupling_under.spice", tmp_path / "missing.spice")[0] == 2
    bare = tmp_path / "bare.spice"
    bare.write_text(".subckt cmim_unit plate bottom\nX0 plate bottom cap_cmim l=18.2u w=18.2u\n.ends cmim_unit\n")
    assert run(CASES / "coupling_under.spice", bare)[0] == 2
    other = tmp_path / "other.spice"
    other.write_text(UNIT.read_text().replace("18.2u", "10u"))
    assert run(CASES / "coupling_under.spice", other)[0] == 2


def test_coupling_cannot_run_without_a_netlist(tmp_path):
    print("coupling: a missing netlist and one without the X group")
    assert run(tmp_path / "missing.spice")[0] == 2
    bare = tmp_path / "bare.spice"
    bare.write_text(".subckt amp RES OUT\n.ends amp\n")
    assert run(bare)[0] == 2
