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
