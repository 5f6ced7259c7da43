import csv
import json
import shutil

import pytest

from dhavala_iq import records, wrdata
from dhavala_iq.response import MeasureError
from tests.cases import make_cases as made
from tests.test_measure import CASES

FINISHED = "Note: Simulation executed from .control section \n"


def ac_run(root, name, source="skewed_ac_run"):
    folder = root / "spec" / "ac" / name
    shutil.copytree(CASES / source, folder)
    return folder


def test_conditions_from_a_sweep_folder_name():
    assert records._conditions("tt_fixed_code_4.0_temp_-40.0_vdd_1.62") == {"fixed_code": 4.0, "temp": -40.0,
                                                                            "vdd": 1.62}
    assert records._conditions("ss_cold_iref_ua_8.0") == {"iref_ua": 8.0}


def test_reference_lists_a_run_whose_search_found_no_code(tmp_path):
    ac_run(tmp_path, "tt_iref_ua_10.0")
    untrimmed = tmp_path / "spec" / "ac" / "tt_iref_ua_13.0"
    untrimmed.mkdir(parents=True)
    (untrimmed / "run.log").write_text(records.NO_CODE + ", or the search ran out of sweeps\n")
    records.reference(tmp_path, corners=("tt",))
    lines = (tmp_path / "reference.csv").read_text().splitlines()
    assert lines[1].startswith(f"tt,10,5,{made.SKEWED['centre'] / 1e6:.4f}")
    assert lines[2] == "tt,13,none,,,"


def test_reference_fails_on_a_run_that_broke_otherwise(tmp_path):
    ac_run(tmp_path, "tt_iref_ua_10.0")
    broken = tmp_path / "spec" / "ac" / "tt_iref_ua_12.0"
    broken.mkdir(parents=True)
    (broken / "run.log").write_text("Error: no convergence in the operating point\n")
    with pytest.raises(wrdata.WrdataError, match="positive.txt"):
        records.reference(tmp_path, corners=("tt",))


def test_drift_refuses_a_run_at_another_code(tmp_path):
    ac_run(tmp_path / "chosen", "tt")
    # the case's tables hold code 5, so a run named for code 4 is not the kept code
    ac_run(tmp_path / "tt", "tt_fixed_code_4.0_temp_27.0_vdd_1.8")
    with pytest.raises(MeasureError, match="not the kept"):
        records.drift(tmp_path, processes=("tt",))


def test_drift_table_at_the_kept_code(tmp_path):
    ac_run(tmp_path / "chosen", "tt")
    ac_run(tmp_path / "tt", "tt_fixed_code_5.0_temp_85.0_vdd_1.62")
    ac_run(tmp_path / "tt", "tt_fixed_code_5.0_temp_-40.0_vdd_1.98")
    records.drift(tmp_path, processes=("tt",))
    lines = (tmp_path / "drift.csv").read_text().splitlines()
    assert [line.split(",")[:4] for line in lines[1:]] == [["tt", "5", "-40", "1.98"], ["tt", "5", "85", "1.62"]]


@pytest.mark.parametrize("text, match", [
    ("x_min = 0.2\n", "did not finish"),
    ("x_min = 0.2\nError: measure x_max failed\n" + FINISHED, "Error"),
    ("x_min = 0.2\nTimestep too small\n" + FINISHED, "Timestep"),
])
def test_block_figures_refuse_a_broken_log(tmp_path, text, match):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(MeasureError, match=match):
        records.block_figures(tmp_path / "run.log")


def test_block_figures_of_a_finished_log(tmp_path):
    (tmp_path / "run.log").write_text("x_min = 0.236\nleast_margin_device = xcopy_qp\n" + FINISHED)
    assert records.block_figures(tmp_path / "run.log") == {"x_min": 0.236}


# trim record

def trim_record_runs(root, corners=tuple(made.TRIM_RECORD), table_names=None):
    """(model run, trim table run) pairs of the trim record case, with trim_run as every table."""
    pairs = []
    for corner, table_name in zip(corners, table_names or corners):
        model_folder = root / f"model_{corner}" / "spec" / "model" / corner
        model_folder.mkdir(parents=True)
        shutil.copy(CASES / "trim_record" / f"model_{corner}.json", model_folder / "model.json")
        table_folder = root / f"table_{corner}" / "spec" / "trim_table" / table_name
        table_folder.mkdir(parents=True)
        for code in range(16):
            shutil.copy(CASES / "trim_run" / f"positive_{code}.txt", table_folder)
        pairs.append((root / f"model_{corner}", root / f"table_{corner}"))
    return pairs


def test_trim_record_gives_each_code_its_error_and_the_worst(tmp_path):
    records.trim(tmp_path / "out", trim_record_runs(tmp_path))

    # trim_run's code 6 sits nearest 2 MHz
    rows = list(csv.DictReader((tmp_path / "out" / "trim.csv").read_text().splitlines()))
    assert len(rows) == 16 * len(made.TRIM_RECORD)
    for row in rows:
        values = made.TRIM_RECORD[row["corner"]]
        code = int(row["code"])
        error = values["worst"][1] if code == values["worst"][0] else values["error_pct"]
        table_fc = 2 * (0.80 + 0.03 * code) / 0.99
        assert float(row["error_pct"]) == pytest.approx(error, abs=0.03), row
        assert float(row["transistor_fc_mhz"]) == pytest.approx(table_fc, rel=3e-4), row
        assert float(row["model_fc_mhz"]) == pytest.approx(table_fc * (1 + error / 100), rel=3e-4), row
        assert row["trimmed"] == ("1" if code == 6 else "0"), row

    # the worst over codes is at a low code in one corner and a high code in the other
    lines = (tmp_path / "out" / "summary.md").read_text().splitlines()
    assert len(lines) == 2 + len(made.TRIM_RECORD)
    expected = {"ff_hot": (-0.5, 3.0), "tt": (1.0, 4.0)}
    for line, corner in zip(lines[2:], sorted(expected)):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        record = json.loads((CASES / "trim_record" / f"model_{corner}.json").read_text())
        assert cells[:3] == [corner, str(record["code"]), "6"]
        assert float(cells[3]) == pytest.approx(expected[corner][0], abs=0.03)
        assert float(cells[4]) == pytest.approx(expected[corner][1], abs=0.03)


def test_trim_record_refuses_a_model_run_without_its_table(tmp_path):
    pairs = trim_record_runs(tmp_path, table_names=("tt", "ss_cold"))
    with pytest.raises(MeasureError, match="ff_hot: no ac run beside"):
        records.trim(tmp_path / "out", pairs)


def test_trim_record_refuses_a_garbled_model_record(tmp_path):
    pairs = trim_record_runs(tmp_path)
    record = tmp_path / "model_tt" / "spec" / "model" / "tt" / "model.json"
    record.write_text(record.read_text()[:2000])
    with pytest.raises(ValueError):
        records.trim(tmp_path / "out", pairs)
    assert not (tmp_path / "out" / "summary.md").exists()
