# Tests of the logic netlist and leakage scripts
import copy
import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "synth"))
import leakage  # noqa: E402
import spice_netlist  # noqa: E402

DESIGN = json.loads((CASES / "synth_small.json").read_text())
KIT = (CASES / "kit_cells.spice").read_text()
TOP_PORTS = ["clk", "rst_n", "pd", "start", "d", "p_trk", "p_smp_in", "p_smp_res", "p_hld", "p_rst", "p_top", "p_ref_hi",
             "p_ref_lo", "p_amp", "p_latch", "pd_ana", "core_off"] + [f"dout{k}" for k in range(8)] + ["done", "ready", "DVDD",
                                                                                                   "DVDD_CORE", "VSS"]


def subckt_lines(text, name):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {name} ")))
    end = lines.index(f".ends {name}")
    return lines[start:end + 1]


def design_with(change):
    design = copy.deepcopy(DESIGN)
    change(design)
    return design


# Netlist for ngspice

def test_each_domain_takes_its_own_supply():
    text, counts, clamps = spice_netlist.write_netlist(DESIGN, KIT, "synth_small.json")
    sequencer = subckt_lines(text, "adc_sequencer")
    top = subckt_lines(text, "adc_ctrl")
    print("\n".join(sequencer + top))
    assert sequencer[0] == ".subckt adc_sequencer lines0 gclk wake VDD VSS"
    assert "x0 reset_b wake VDD VSS sg13g2_inv_1" in sequencer
    assert "x1 lines0 gclk lines0 reset_b VDD VSS sg13g2_dfrbpq_1" in sequencer
    assert "xsequencer lines0 clk pd DVDD_CORE VSS adc_sequencer" in top
    assert "x3 p_trk lines0 awake DVDD VSS sg13g2_and2_1" in top
    assert not any("DVDD" in line for line in sequencer)
    assert counts == {"adc_sequencer": 2, "adc_ctrl": 3} and clamps == 1


def test_kit_cells_are_copied_once():
    text, _, _ = spice_netlist.write_netlist(DESIGN, KIT, "synth_small.json")
    assert text.count(".subckt sg13g2_and2_1 X A B VDD VSS") == 1
    assert text.count(".subckt sg13g2_inv_1 Y A VDD VSS") == 1


def test_unclamped_output_is_caught():
    def feed_an_inverter(design):
        cells = design["modules"]["adc_ctrl"]["cells"]
        cells["$clamp"]["connections"]["A"] = [7]
        cells["$buffer"] = {"type": "sg13g2_inv_1", "port_directions": {"A": "input", "Y": "output"}, "connections": {"A": [6], "Y": [9]}}
    with pytest.raises(spice_netlist.NetlistError, match="not the A pin"):
        spice_netlist.write_netlist(design_with(feed_an_inverter), KIT, "case")


def test_output_leaving_without_clamp_is_caught():
    def straight_out(design):
        design["modules"]["adc_ctrl"]["ports"]["p_trk"]["bits"] = [6]
    with pytest.raises(spice_netlist.NetlistError, match="without a clamp"):
        spice_netlist.write_netlist(design_with(straight_out), KIT, "case")


def test_missing_cell_and_constant_are_caught():
    with pytest.raises(spice_netlist.NetlistError, match="sg13g2_and2_1"):
        spice_netlist.write_netlist(DESIGN, KIT.split(".subckt sg13g2_and2_1")[0], "case")

    def tie_to_constant(design):
        design["modules"]["adc_sequencer"]["cells"]["$inv"]["connections"]["A"] = ["1"]
    with pytest.raises(spice_netlist.NetlistError, match="constant"):
        spice_netlist.write_netlist(design_with(tie_to_constant), KIT, "case")


def test_garbled_or_missing_input_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"modules": {"adc_ctrl": ')
    assert spice_netlist.main([str(garbled), str(CASES / "kit_cells.spice"), str(tmp_path / "out.sp")]) == 1
    assert spice_netlist.main([str(tmp_path / "none.json"), str(CASES / "kit_cells.spice"), str(tmp_path / "out.sp")]) == 1
    assert not (tmp_path / "out.sp").exists()


def test_synthesised_ports_match_the_macro_top():
    netlist = ROOT / "build" / "synth" / "adc_ctrl.sp"
    assert netlist.exists(), "run make synth first"
    header = next(line for line in netlist.read_text().splitlines() if line.startswith(".subckt adc_ctrl "))
    assert header.split()[2:] == TOP_PORTS


# Leakage estimate

def test_states_of_each_cell_kind():
    flop = leakage.states("sg13g2_dfrbpq_1", ["CLK", "D", "RESET_B"], ["Q"])
    assert [(name, check) for name, _, check in flop] == [("Q low", ("Q", 0)), ("Q high", ("Q", 1))]
    gate = leakage.states("sg13g2_nand3_1", ["A", "B", "C"], ["Y"])
    assert len(gate) == 8 and gate[5][1] == {"A": "high", "B": "low", "C": "high"}
    clock_gate = leakage.states("sg13g2_lgcp_1", ["CLK", "GATE"], ["GCLK"])
    assert [check for _, _, check in clock_gate] == [("GCLK", 0), ("GCLK", 0), ("GCLK", 0), ("GCLK", 1)]
    with pytest.raises(leakage.LeakageError, match="storage cell"):
        leakage.states("sg13g2_dlhq_1", ["D", "GATE"], ["Q"])


def test_counts_by_domain():
    counts = leakage.cell_counts(DESIGN)
    assert counts == {"sg13g2_inv_1": {"adc_sequencer": 1, "adc_ctrl": 2}, "sg13g2_dfrbpq_1": {"adc_sequencer": 1, "adc_ctrl": 0},
                      "sg13g2_and2_1": {"adc_sequencer": 0, "adc_ctrl": 1}}


def test_leakage_known_answer():
    instances = [("sg13g2_inv_1", "A=0", None), ("sg13g2_inv_1", "A=1", None),
                 ("sg13g2_dfrbpq_1", "Q low", ("Q", 0)), ("sg13g2_dfrbpq_1", "Q high", ("Q", 1)),
                 ("sg13g2_and2_1", "A=0 B=0", None)]
    output = "\n".join(["leak0 = -2.0e-09", "leak1 = -6.0e-09", "leak2 = -4.0e-08", "level2 = 0.001",
                        "leak3 = -6.0e-08", "level3 = 1.319", "leak4 = -1.0e-08"])
    found = leakage.read_measures(output, instances)
    assert [round(current, 6) for _, _, current in found] == [2.0, 6.0, 40.0, 60.0, 10.0]
    rows, totals, _ = leakage.summary(found, leakage.cell_counts(DESIGN))
    print(rows, totals)
    # sequencer: one inverter at a 4 nA mean and one flop at 50 nA; always on: two inverters and one AND
    assert totals["adc_sequencer"][0] == pytest.approx(0.054)
    assert totals["adc_ctrl"][0] == pytest.approx(0.018)
    assert totals["adc_ctrl"][1] == pytest.approx(0.022)


def test_wrong_state_or_sign_or_missing_measure_fails():
    instances = [("sg13g2_dfrbpq_1", "Q high", ("Q", 1))]
    with pytest.raises(leakage.LeakageError, match="not at level 1"):
        leakage.read_measures("leak0 = -6.0e-08\nlevel0 = 0.02\n", instances)
    with pytest.raises(leakage.LeakageError, match="not a leakage"):
        leakage.read_measures("leak0 = 6.0e-08\nlevel0 = 1.32\n", instances)
    with pytest.raises(leakage.LeakageError, match="no leakage measured"):
        leakage.read_measures("leak1 = -6.0e-08\n", instances)


def test_missing_netlist_fails(tmp_path):
    assert leakage.main(["--netlist", str(tmp_path / "none.json"), "--out", str(tmp_path), "--doc", str(tmp_path / "doc.rst")]) == 1
    assert not (tmp_path / "doc.rst").exists()
