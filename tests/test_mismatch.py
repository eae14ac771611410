# Tests of the accuracy over mismatch
import csv
import os

import numpy as np
import pytest

from model import mismatch

IDEAL = {"vcm": 1.5, "vxl": 1.0, "vxh": 2.0, "sha_gain": 1.0, "sha_offset": 0.0, "comp_offset": 0.0,
         "amp_gain": 2.0, "amp_offset": 0.0, "amp_tau": 0.0, "amp_slew": 1.0, "hold_step": 0.0, "kick_share": 0.0,
         "sha_noise": 0.0, "amp_reset_noise": 0.0, "amp_noise": 0.0, "comp_noise": 0.0}


def standard(count):
    """Values of exactly zero mean and unit sample deviation."""
    values = np.random.default_rng(3).standard_normal(count)
    values -= values.mean()
    return values / values.std(ddof=1)


def write_run(folder, samples=30, garble=None, drop=None, garble_log=None):
    """Write a run folder as a sign-off run leaves it: values.csv with each seed of the G2A gain row and only the
    statistic of the other rows, the sample logs of their benches, and the typical corner's model parameters."""
    spec = folder / "spec"
    (spec / "model_enob" / "tt").mkdir(parents=True)
    logs = {}
    with open(spec / "values.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerow(["comp_offset", "tt", "-0.0097", "mV", "schematic"])
        for row, bench, printed, _ in mismatch.BLOCKS.values():
            if row == drop:
                continue
            values = standard(samples)
            if row == "amp_gain_mismatch":
                # one seed prints a gain at each of two levels, 1e-4 either side of its value
                for sample, value in enumerate(values, 1):
                    for step in (-1e-4, 1e-4):
                        writer.writerow([row, f"tt sample {sample}", f"{2.0 + 0.001 * value + step:.7f}", "",
                                         "schematic"])
                continue
            writer.writerow([row, f"tt, 3sigma of {samples} samples", "-3.0", "mV", "schematic"])
            writer.writerow([row, f"tt, 3sigma of {samples} samples", "3.0", "mV", "schematic"])
            for sample, value in enumerate(values, 1):
                text = f"{value:.9f}" if (printed, sample) != garble_log else "nan"
                logs.setdefault((bench, sample), []).append(f"{printed} = {text}")
        if garble:
            writer.writerow(garble)
    for (bench, sample), lines in logs.items():
        folder_of_sample = spec / bench / f"tt_sample_{sample}"
        folder_of_sample.mkdir(parents=True, exist_ok=True)
        (folder_of_sample / "run.log").write_text("Circuit: a deck\n" + "\n".join(lines) + "\nngspice done\n")
    with open(spec / "model_enob" / "tt" / "model_parameters.txt", "w") as handle:
        handle.write("".join(f"{name} {value}\n" for name, value in IDEAL.items()))
    return str(folder)


def test_fit_returns_a_known_mean_and_sigma():
    mean, sigma = mismatch.fit(1.5 + 0.002 * standard(30))
    print(f"fit: mean {mean:.9f}, sigma {sigma:.9f}")
    assert mean == pytest.approx(1.5, abs=1e-12)
    assert sigma == pytest.approx(0.002, rel=1e-9)


def test_block_spreads_from_a_run(tmp_path):
    spreads = mismatch.block_spreads(mismatch.read_run(write_run(tmp_path)))
    print(f"comparator: mean {spreads['comp_offset'][0]:.3e} V, sigma {spreads['comp_offset'][1]:.3e} V")
    assert spreads["comp_offset"][0] == pytest.approx(0.0, abs=1e-9)
    assert spreads["comp_offset"][1] == pytest.approx(1e-3, rel=1e-4)
    assert spreads["amp_offset"][1] == pytest.approx(2e-3, rel=1e-4)
    assert spreads["amp_gain"][0] == pytest.approx(2.0, abs=1e-7)
    assert spreads["amp_gain"][1] == pytest.approx(1e-3, rel=1e-4)
    assert spreads["sha_offset"][1] == pytest.approx(1e-3, rel=1e-4)
    assert all(samples == 30 for _, _, samples in spreads.values())


def test_worst_die_in_both_orders():
    values = [0.21, -0.48, 0.47, 0.05]
    assert mismatch.worst(values) == -0.48
    assert mismatch.worst(values[::-1]) == -0.48


def test_comparator_two_lsb_off_misses_codes_next_to_mid_scale(tmp_path):
    # One ideal die and one whose comparator threshold sits 2 LSB above VCM
    columns = np.array([[1.5, 1.0, 2.0, 0.0, 0.0, 2.0, 0.0],
                        [1.5, 1.0, 2.0, 2 * mismatch.LSB_V, 0.0, 2.0, 0.0]])
    program = mismatch.build(str(tmp_path))
    histograms = mismatch.convert(program, columns, IDEAL, mismatch.PER_CODE, str(tmp_path))
    count = mismatch.ramp_count(mismatch.PER_CODE)
    ideal, shifted = (mismatch.linearity(histogram, count) for histogram in histograms)
    print(f"ideal die: DNL {ideal['dnl']:+.3f} LSB, missing {ideal['missing']}")
    print(f"comparator 2 LSB off: DNL {shifted['dnl']:+.3f} LSB, missing {shifted['missing']}")
    assert not ideal["missing"]
    assert abs(ideal["dnl"]) < 0.1
    # The threshold acts at full size on the first bit and at half size on the second
    assert any(126 <= code <= 129 for code in shifted["missing"])
    assert shifted["missing"] == [code for code in range(1, 255) if histograms[1][code] == 0]
    assert shifted["dnl"] >= 1.5
    assert mismatch.summary([ideal, shifted])["missing_share"] == 0.5


def test_missing_values_csv_fails(tmp_path, capsys):
    assert mismatch.main([str(tmp_path), "--workdir", str(tmp_path / "work")]) == 1
    assert 'values.csv is missing' in capsys.readouterr().err


def test_garbled_value_fails(tmp_path, capsys):
    run = write_run(tmp_path, garble=["amp_gain_mismatch", "tt sample 30", "n/a", "", "schematic"])
    assert mismatch.main([run, "--workdir", str(tmp_path / "work")]) == 1
    assert "not a number: 'n/a'" in capsys.readouterr().err


def test_garbled_columns_fail(tmp_path, capsys):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("comp_offset_mismatch;1.0;tt\n")
    assert mismatch.main([str(tmp_path), "--workdir", str(tmp_path / "work")]) == 1
    assert 'no row, value and where columns' in capsys.readouterr().err


def test_fewer_than_thirty_values_fail(tmp_path, capsys):
    run = write_run(tmp_path, samples=29)
    assert mismatch.main([run, "--workdir", str(tmp_path / "work")]) == 1
    assert '29 values, at least 30 needed' in capsys.readouterr().err


def test_a_block_without_values_fails(tmp_path, capsys):
    run = write_run(tmp_path, drop="sha_offset_mismatch")
    assert mismatch.main([run, "--workdir", str(tmp_path / "work")]) == 1
    assert 'no row sha_offset_mismatch' in capsys.readouterr().err


def test_a_garbled_sample_log_fails(tmp_path, capsys):
    run = write_run(tmp_path, garble_log=("tap_mid_error_mv", 7))
    assert mismatch.main([run, "--workdir", str(tmp_path / "work")]) == 1
    assert 'tap_mid_error_mv is not a number' in capsys.readouterr().err


def test_a_missing_sample_log_fails(tmp_path, capsys):
    run = write_run(tmp_path)
    os.remove(os.path.join(run, "spec", "sha_offset", "tt_sample_12", "run.log"))
    assert mismatch.main([run, "--workdir", str(tmp_path / "work")]) == 1
    assert 'sha_offset: 29 sample logs, 30 in values.csv' in capsys.readouterr().err
