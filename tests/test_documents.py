import csv

import pytest

from dhavala_iq import document
from dhavala_iq.response import MeasureError
from tests.test_datasheet import datasheet_script

BEGIN = document.begin_marker("numbers", "a script")
END = document.end_marker("numbers")


def test_a_block_is_replaced_and_the_rest_is_kept(tmp_path):
    path = tmp_path / "doc.md"
    path.write_text(f"before\n{BEGIN}\nold\n{END}\nafter\n")
    document.replace_block(path, "numbers", "a script", ["| a |", "|---|"])
    assert path.read_text() == f"before\n{BEGIN}\n| a |\n|---|\n{END}\nafter\n"


@pytest.mark.parametrize("text", ["no markers\n", f"{BEGIN}\n{END}\n{BEGIN}\n{END}\n", f"{BEGIN}\nno end\n"])
def test_a_missing_or_repeated_block_fails(tmp_path, text):
    path = tmp_path / "doc.md"
    path.write_text(text)
    with pytest.raises(MeasureError, match="blocks named numbers"):
        document.replace_block(path, "numbers", "a script", ["x"])


def test_printed_figures_skip_lines_that_are_no_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("trim_code = 4\nsearch_peak_db      =  -1.13e+01 at=  2.4e+06\ndevice = xcopy_qp\nnote: x = 1\n")
    assert document.printed_figures(log) == {"trim_code": 4.0, "search_peak_db": -11.3}


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def test_reference_range_stops_at_the_first_case_out_of_the_rows(tmp_path):
    script = datasheet_script()
    script.REFERENCE = tmp_path / "reference.csv"
    header = ["corner", "iref_ua", "code", "fc_mhz", "bandwidth_mhz", "image_rejection_db"]
    rows = []
    for corner in ("tt", "ss_cold"):
        rows += [[corner, 7, 15, 1.95 if corner == "tt" else 1.75, 1.0, 36.0], [corner, 8, 12, 2.0, 1.0, 35.6],
                 [corner, 10, 5, 2.0, 1.0, 35.5], [corner, 12, 2, 2.01, 1.0, 24.0 if corner == "tt" else 35.6]]
        rows.append([corner, 13, "none", "", "", ""])
    write_csv(script.REFERENCE, header, rows)
    lines = script.reference_block()
    # 7 uA misses fc at ss_cold, and 12 uA misses image rejection at tt
    assert lines[-1].startswith("The centre frequency, bandwidth and image rejection rows hold from 8 to 10 uA")
    assert "| 13 (+30 %) | no code | no code |" in lines


def test_drift_rates_of_a_known_table(tmp_path):
    script = datasheet_script()
    script.DRIFT = tmp_path / "drift.csv"
    rows = []
    for temp in (-40, 27, 85):
        for vdd in (1.62, 1.8, 1.98):
            # 2 MHz at 27 C and 1.8 V, -0.1 % a degree and +10 % a volt
            fc = 2.0 * (1 - 0.001 * (temp - 27)) + 2.0 * 0.1 * (vdd - 1.8)
            rows.append(["tt", 4, temp, vdd, f"{fc:.6f}", 1.0, 36.0])
    write_csv(script.DRIFT, ["process", "code", "temp", "vdd", "fc_mhz", "bandwidth_mhz", "image_rejection_db"],
              rows)
    lines, temp_slope, vdd_slope = script.drift_block()
    assert temp_slope == pytest.approx(-0.1, rel=1e-3)
    assert vdd_slope == pytest.approx(10.0, rel=1e-3)
    assert "tt -0.100 % a degree and +10.0 % a volt" in lines[-1]
    assert "tt at 85 C and 1.62 V (1.848 MHz)" in lines[-1]
    assert "at 27 C and 1.8 V (" not in lines[-1]


def results_script():
    import importlib.util
    from pathlib import Path
    location = Path(__file__).resolve().parent.parent / "doc" / "results.py"
    spec = importlib.util.spec_from_file_location("results_script", location)
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    return script


def test_results_table_takes_each_corner_the_worst_seed_and_the_status(tmp_path):
    import json
    script = results_script()
    script.RUNS = tmp_path
    spec = tmp_path / "dhavala_iq" / "spec"
    spec.mkdir(parents=True)
    (tmp_path / "dhavala_iq" / "report.json").write_text(json.dumps({
        "verdict": "OPEN", "checks": {"spec": {"items": [{"name": "image_rejection", "status": "pass"},
                                                         {"name": "image_rejection_mismatch", "status": "fail"},
                                                         {"name": "wake_up", "status": "fail", "pending": "not built"}],
                                               "notes": ["stretch row image_rejection_stretch, met on the schematic: 36 dB"]}}}))
    write_csv(spec / "values.csv", ["row", "where", "value", "unit", "netlist"],
              [["image_rejection", "tt", 36.08, "dB", "schematic"], ["image_rejection", "ss_cold", 35.55, "dB", "x"],
               ["image_rejection", "ff_hot", 35.83, "dB", "x"],
               ["image_rejection_mismatch", "tt sample 1", 30.1, "dB", "x"],
               ["image_rejection_mismatch", "tt sample 2", 21.5, "dB", "x"]])
    rows = {row[0]: row for row in script.spec_rows("dhavala_iq")}
    assert rows["image_rejection"][2:] == ["25 dB or more", "36.08", "35.55", "35.83", "pass"]
    assert rows["image_rejection_mismatch"][1].endswith("worst of 2 seeds at tt")
    assert rows["image_rejection_mismatch"][3:] == ["21.5", "", "", "fail"]
    assert rows["wake_up"][-1] == "fail, pending (not built)"
    assert rows["image_rejection_stretch"][-1] == "stretch, met"
    assert rows["thd"][-1] == "not run"
