#!/usr/bin/env python3
"""Writes the results tables of README.md and doc/layout.md from the last signoff run of each configuration."""

import csv
import json
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dhavala_iq.document import printed_figures, replace_block, table  # noqa: E402
from dhavala_iq import records  # noqa: E402
from dhavala_iq.response import MeasureError  # noqa: E402

SCRIPT = "doc/results.py"
CORNERS = ("tt", "ss_cold", "ff_hot")
RUNS = ROOT / "build" / "signoff"
README = ROOT / "README.md"
LAYOUT = ROOT / "doc" / "layout.md"
MAGIC_LOG = ROOT / "build" / "layout" / "magic.log"
EXTRACTED = ROOT / "build" / "extracted" / "iq_integrator.spice"
BLOCK_RUNS = ROOT / "build" / "block" / "bias"
G_NODES = ("g_ip", "g_in", "g_qp", "g_qn")
MAGIC_UNIT_UM = 0.005


def report(config):
    path = RUNS / config / "report.json"
    if not path.is_file():
        raise MeasureError(f"{path}: no report (run signoff run signoff/{config}.toml)")
    return json.loads(path.read_text())


def row_values(config):
    """{row: {where: value}} of a run's values.csv."""
    path = RUNS / config / "spec" / "values.csv"
    if not path.is_file():
        raise MeasureError(f"{path}: no values")
    values = {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            values.setdefault(line["row"], {})[line["where"]] = float(line["value"])
    return values


def limits(config):
    return {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / f"{config}.limits.toml").read_text())["spec"]}


def _limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"{row['min']:g}{unit} or more"
    return f"{row['max']:g}{unit} or less"


def _cell(value):
    if value is None:
        return ""
    magnitude = abs(value)
    if magnitude and magnitude < 0.01:
        return f"{value:.2g}"
    return f"{value:.4g}" if magnitude < 100 else f"{value:.1f}"


def spec_rows(config):
    """One table row a locked row: limit, figure at each corner, the worst seed, and signoff's status."""
    checks = report(config)["checks"]
    status = {}
    for item in checks.get("spec", {}).get("items", []):
        status[item["name"]] = f"{item['status']}, pending (not built)" if item.get("pending") else item["status"]
    # stretch rows gate nothing and show only in the notes, as "stretch row NAME, met on ..."
    for note in checks.get("spec", {}).get("notes", []):
        words = note.split()
        if note.startswith("stretch row ") and len(words) > 3:
            status[words[2].rstrip(",")] = words[3]
    values = row_values(config)
    rows = []
    for name, row in limits(config).items():
        found = values.get(name, {})
        seeds = [value for where, value in found.items() if " sample " in where]
        corners = [found.get(corner) for corner in CORNERS]
        if seeds:
            worse = min if "min" in row else max
            corners = [worse(seeds), None, None]
        label = row.get("about", name).split(" (")[0]
        if seeds:
            label += f", worst of {len(seeds)} seeds at tt"
        kind = "stretch, " if row.get("stretch") else ""
        rows.append([name, label, _limit(row), *map(_cell, corners), kind + status.get(name, "not run")])
    return rows


def readme_results():
    header = ["row", "what", "limit", *CORNERS, "status"]
    lines = table(header, spec_rows("dhavala_iq"))
    lines += ["", "The last lines of the two runs:", "", "```"]
    for config in ("dhavala_iq", "iq_integrator"):
        lines.append(f"SIGNOFF {report(config)['verdict']} {config}")
    lines.append("```")
    return lines


def readme_requirements():
    """The reference's compliance and the mixer's common-mode current from the sign-off run's supply bench."""
    found = {corner: printed_figures(RUNS / "dhavala_iq" / "spec" / "supply" / corner / "run.log") for corner in CORNERS}
    headroom = {corner: found[corner]["iref_headroom_v"] for corner in CORNERS}
    current = {corner: found[corner]["mixer_cm_ua"] for corner in CORNERS}
    least = min(headroom, key=headroom.get)
    most = max(current, key=current.get)
    supply = {corner: found[corner]["supply_ua"] for corner in CORNERS}
    return [f"At the three corners the iref pin sits {min(headroom.values()):.3f} to {max(headroom.values()):.3f} V "
            f"below vdd, least at {least}, so a reference must hold its 10 uA with {headroom[least]:.2f} V across it. "
            f"The four input pins draw {min(current.values()):.1f} to {max(current.values()):.1f} uA from the mixer's "
            f"common mode, most at {most}, and the mixer must source it. That current ends in the filter's vss, so "
            f"the supply row counts it with vdd and iref: {supply['tt']:.1f} uA at tt, of which "
            f"{current['tt']:.1f} uA comes through the pins (supply bench of the sign-off run, extracted pair)."]


def readme_trim_span():
    """The trim table's span and steps in I0 from the bias block deck (make blocks)."""
    found = {corner: records.block_figures(BLOCK_RUNS / corner / "run.log") for corner in CORNERS}
    spans = {corner: found[corner]["i0_code15_ua"] / found[corner]["i0_code0_ua"] for corner in CORNERS}
    typical = found["tt"]
    middle = typical["i0_code7_ua"]
    return [f"The table spans {spans['tt']:.1f} to 1 in I0 at tt ({typical['i0_code0_ua']:.3f} to "
            f"{typical['i0_code15_ua']:.3f} uA), {spans['ss_cold']:.1f} to 1 at ss_cold and {spans['ff_hot']:.1f} "
            f"to 1 at ff_hot, because the resistor and the MIM have separate corners: the share follows the "
            f"resistor while fc follows the MIM. Its steps are {typical['i0_step_min_ua']:.3f} to "
            f"{typical['i0_step_max_ua']:.3f} uA at tt, about {100 * typical['i0_step_max_ua'] / middle:.0f} % of "
            f"the {middle:.2f} uA at code 7 (bias block deck, `make blocks`). The datasheet's trim table gives "
            "the step in fc."]


def model_folder(corner):
    folder = RUNS / "dhavala_iq" / "spec" / "model" / corner
    if not (folder / "model.json").is_file():
        raise MeasureError(f"{folder}: no model.json")
    return folder


def readme_model():
    figures = {corner: printed_figures(model_folder(corner) / "command.log") for corner in CORNERS}
    names = [("model_trim_code", "code", "{:.0f}"),
             (("model_fc_mhz", "transistor_fc_mhz"), "fc, model / transistors (MHz)", "{:.3f}"),
             (("model_bandwidth_mhz", "transistor_bandwidth_mhz"), "bandwidth, model / transistors (MHz)", "{:.3f}"),
             (("model_image_rejection_db", "transistor_image_rejection_db"),
              "image rejection, model / transistors (dB)", "{:.2f}"),
             ("model_dynamic_range_db", "model dynamic range (dB)", "{:.1f}"),
             ("fc_error_pct", "fc error (%)", "{:.2f}"),
             ("model_fit_residual_pct", "worst misfit of the block fits (%)", "{:.2f}")]
    rows = []
    for keys, label, form in names:
        cells = []
        for corner in CORNERS:
            if isinstance(keys, tuple):
                cells.append(" / ".join(form.format(figures[corner][key]) for key in keys))
            else:
                cells.append(form.format(figures[corner][keys]))
        rows.append([label, *cells])
    return table(["figure, `signoff run signoff/dhavala_iq.toml`, bench model", *CORNERS], rows)


def readme_coefficients():
    chosen = json.loads((model_folder("tt") / "model.json").read_text())["chosen"]
    half = chosen["first"]["i"]
    other = chosen["second"]["i"]
    rows = [["w_u", f"2 pi x {half['gm'] / half['c'] / (2 * np.pi) / 1e6:.3f} MHz",
             f"shunt gm ({half['gm'] * 1e6:.1f} uS at {half['quiescent'] * 1e6:.2f} uA) over "
             f"{half['c'] * 1e12:.2f} pF at G"],
            ["k", f"{half['k']:.2f}, lag {half['k_lag'] * 1e9:.1f} ns", "four shunt-sized copies and their cascode"],
            ["d", f"{half['d']:.3f}", "natural loss of 1 less a loss-cancel copy from the opposite half"],
            ["g12, g21", f"{half['g']:.3f}, {other['g']:.3f}, lag {half['g_lag'] * 1e9:.1f} ns", "leapfrog copies"]]
    return table(["coefficient", "fitted", "made by"], rows)


def magic_size():
    for line in MAGIC_LOG.read_text().splitlines():
        if line.startswith("iq_integrator: bounding box"):
            left, bottom, right, top = (int(word) for word in line.split()[3:7])
            return (right - left) * MAGIC_UNIT_UM, (top - bottom) * MAGIC_UNIT_UM
    raise MeasureError(f"{MAGIC_LOG}: no bounding box line (make layout writes it)")


def g_capacitance():
    """Total capacitance (fF) on each G node of the extracted cell."""
    if not EXTRACTED.is_file():
        raise MeasureError(f"{EXTRACTED}: no extracted netlist (signoff extract signoff/iq_integrator.toml)")
    totals = dict.fromkeys(G_NODES, 0.0)
    scale = {"f": 1e-3, "p": 1.0, "a": 1e-6}
    for line in EXTRACTED.read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("c") or len(words) < 4:
            continue
        value = words[3].lower()
        number = float(value.rstrip("fpa")) * scale.get(value[-1], 1e12) if value[-1] in scale else float(value) * 1e12
        for node in G_NODES:
            if node in words[1:3]:
                totals[node] += number * 1e3
    return totals


def layout_results():
    checks = report("iq_integrator")["checks"]
    values = row_values("iq_integrator")
    width, height = magic_size()
    figures = report("iq_integrator")["figures"]
    lvs = checks["lvs"]["items"][0]["text"] if checks["lvs"]["items"] else checks["lvs"]["status"]
    capacitance = g_capacitance()
    rows = [["cell size", f"{width:.1f} um x {height:.1f} um, {figures['iq_integrator.area_um2']:,.0f} um2"],
            ["DRC, KLayout and Magic (full)", "no error" if checks["drc"]["status"] == "pass" else checks["drc"]["status"]],
            ["LVS", f"{checks['lvs']['status']}, {lvs}"],
            ["extracted wiring capacitance, whole cell", f"{figures['iq_integrator.wiring_fF']:.0f} fF"],
            ["extracted capacitance on " + ", ".join(G_NODES) + " (`signoff extract`)",
             ", ".join(f"{capacitance[node]:.0f}" for node in G_NODES) + " fF"],
            ["image rejection at " + ", ".join(CORNERS),
             ", ".join(f"{values['image_rejection'][corner]:.1f}" for corner in CORNERS) + " dB"],
            ["layout fault (one MIM unit of ip strapped to g_qp)",
             "caught by LVS" if checks["faults"]["status"] == "pass" else f"faults check: {checks['faults']['status']}"]]
    return table(["item", "value"], rows)


BLOCKS = {(README, "results"): readme_results, (README, "requirements"): readme_requirements,
          (README, "trim span"): readme_trim_span, (README, "model figures"): readme_model,
          (README, "model coefficients"): readme_coefficients, (LAYOUT, "layout results"): layout_results}


def main():
    failures = []
    for (path, name), make in BLOCKS.items():
        try:
            replace_block(path, name, SCRIPT, make())
        except (MeasureError, OSError, KeyError, ValueError) as error:
            failures.append(f"{path.name}, {name}: {error}")
    for failure in failures:
        print(f"results: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
