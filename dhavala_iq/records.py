"""Long records from the model, against the transistor runs they stand beside.

    python3 -m dhavala_iq.records mismatch NOMINAL SEEDS TRANSISTORS OUT [DRAWS]
    python3 -m dhavala_iq.records trim OUT MODEL_RUN TABLE_RUN [MODEL_RUN TABLE_RUN ...]
    python3 -m dhavala_iq.records code AC_RUN_FOLDER
    python3 -m dhavala_iq.records drift OUT
    python3 -m dhavala_iq.records reference OUT
    python3 -m dhavala_iq.records blocks OUT

Each RUN is an --out folder of signoff sim. The mismatch record takes the per-half
spread of every fitted coefficient from the model bench's seeds, draws that many
model filters, trims each and reads its image rejection. The spreads are those of
c and of the conductances gm d, k gm' and g gm, which the G rows fit directly. gm
alone comes from a probe device with its own mismatch, so it is held at its nominal
value. The trim record puts the model's fc at every code beside the trim table's,
corner by corner. The drift record holds each process's code from 27 C and 1.8 V over
temperature and supply, and the reference record trims the filter at each iref.
"""

import csv
import json
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import corners, document, model, post, response, wrdata
from .datasheet_figures import ac_figures
from .model_bench import model_figures
from .response import MeasureError

RELATIVE = ("c", "gm d", "k gm'", "g gm")
ABSOLUTE = ("k_lag", "g_lag")
FIELDS = RELATIVE + ABSOLUTE
PLACES = ("first", "second")
HALVES = ("i", "q")
SEED = 20260101
DRAWS = 10000


def figures(path):
    """name = value lines of a run log."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise MeasureError(f"{path}: {line.strip()!r} is not a figure") from None
    return values


def run_folders(run, bench):
    folder = Path(run) / "spec" / bench
    found = sorted(path for path in folder.glob("*") if path.is_dir())
    if not found:
        raise MeasureError(f"{folder}: no run folders")
    return found


def read_model(folder):
    path = folder / "model.json"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    record = json.loads(path.read_text())
    filters = {int(code): model.from_dict(values) for code, values in record["filters"].items()}
    return record["code"], filters


# mismatch

def coefficients(integ, half):
    """c and the fitted conductances of one half, in the order of RELATIVE."""
    values = getattr(integ, half)
    partner = getattr(integ, "q" if half == "i" else "i")
    return [values.c, values.gm * values.d, values.k * partner.gm, values.g * values.gm]


def deviations(nominal, sample):
    """Per-half deviations of one seed from the nominal filter at the same code."""
    rows = []
    for place in PLACES:
        for half in HALVES:
            base = coefficients(getattr(nominal, place), half)
            seed = coefficients(getattr(sample, place), half)
            one, other = getattr(getattr(nominal, place), half), getattr(getattr(sample, place), half)
            rows.append([seed[n] / base[n] - 1 for n in range(len(RELATIVE))]
                        + [getattr(other, name) - getattr(one, name) for name in ABSOLUTE])
    stages = []
    for side in range(2):
        stages.append([sample.input.g0[side] / nominal.input.g0[side] - 1,
                       sample.output.gain[side] / nominal.output.gain[side] - 1])
    return rows, stages


def spread(nominal_filters, code, seed_runs):
    """Mean and covariance of one integrator's four halves together, and of the stages.

    The halves of one integrator move together (the other integrator's leapfrog DC
    error shifts all four shunts), so they are drawn as one vector, with the two
    integrators of a seed as two samples of it.
    """
    integrators, stages = [], []
    for folder in seed_runs:
        _, filters = read_model(folder)
        rows, sides = deviations(nominal_filters[code], filters[code])
        integrators += [np.concatenate(rows[:2]), np.concatenate(rows[2:])]
        stages.append(np.concatenate(sides))
    integrators, stages = np.array(integrators), np.array(stages)
    if len(stages) < 2:
        raise MeasureError("the spread needs two seeds or more")
    return (integrators.mean(axis=0), np.cov(integrators, rowvar=False),
            stages.mean(axis=0), np.cov(stages, rowvar=False))


def perturbed(filt, half_draws, stage_draws):
    changed = {}
    index = 0
    for place in PLACES:
        integ = getattr(filt, place)
        halves = {}
        for half in HALVES:
            values = getattr(integ, half)
            delta = half_draws[index]
            index += 1
            # gm stays, so each conductance moves through d, k and g
            update = {"c": values.c * (1 + delta[0]), "d": values.d * (1 + delta[1]),
                      "k": values.k * (1 + delta[2]), "g": values.g * (1 + delta[3])}
            update.update({name: getattr(values, name) + delta[len(RELATIVE) + n]
                           for n, name in enumerate(ABSOLUTE)})
            halves[half] = replace(values, **update)
        changed[place] = model.Integrator(halves["i"], halves["q"])
    stage = replace(filt.input, g0=tuple(filt.input.g0[side] * (1 + stage_draws[side][0]) for side in range(2)))
    output = replace(filt.output, gain=tuple(filt.output.gain[side] * (1 + stage_draws[side][1]) for side in range(2)))
    return model.Filter(changed["first"], changed["second"], stage, output)


def trimmed_image_rejection(filters, codes, half_draws, stage_draws):
    best = None
    for code in codes:
        try:
            fc, _, image = model_figures(perturbed(filters[code], half_draws, stage_draws))
        except MeasureError:
            continue
        error = abs(fc - post.CENTRE_TARGET_HZ)
        if best is None or error < best[0]:
            best = (error, code, fc, image)
    if best is None:
        raise MeasureError("no code of a draw gave a passband")
    return best[1:]


def summary_row(name, values):
    values = np.asarray(values)
    return (f"| {name} | {len(values)} | {values.min():.1f} | {np.percentile(values, 1):.1f} | "
            f"{np.median(values):.1f} | {values.mean():.1f} |")


def mismatch(nominal_run, seeds_run, transistor_run, out, draws=DRAWS, notes=None):
    notes = notes or NOTES
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (nominal_folder,) = run_folders(nominal_run, "model")
    code, filters = read_model(nominal_folder)
    seed_runs = run_folders(seeds_run, "model")
    half_mean, half_cov, stage_mean, stage_cov = spread(filters, code, seed_runs)

    rng = np.random.default_rng(SEED)
    codes = [near for near in (code - 1, code, code + 1) if near in filters]
    rows = []
    for draw in range(draws):
        half_draws = rng.multivariate_normal(half_mean, half_cov, size=2, method="svd").reshape(4, -1)
        stage_draws = rng.multivariate_normal(stage_mean, stage_cov, method="svd").reshape(2, 2)
        picked, fc, image = trimmed_image_rejection(filters, codes, half_draws, stage_draws)
        rows.append((draw, picked, fc / 1e6, image))
    with open(out / "draws.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["draw", "code", "fc_mhz", "image_rejection_db"])
        writer.writerows((draw, picked, f"{fc:.5f}", f"{image:.3f}") for draw, picked, fc, image in rows)

    transistor = [figures(folder / "post.log")["image_rejection_db"] for folder in run_folders(transistor_run, "ac")]
    seeds = [figures(folder / "command.log") for folder in seed_runs]
    model_images = [row[3] for row in rows]
    sigma = np.sqrt(np.diag(half_cov)[:len(FIELDS)])
    lines = [
        f"Model draws: {draws}, seed {SEED}, around the nominal fit at code {code}; "
        f"spreads from {len(seed_runs)} transistor seeds of the model bench.",
        "",
        "| set | runs | worst (dB) | 1st percentile (dB) | median (dB) | mean (dB) |",
        "|---|---|---|---|---|---|",
        summary_row("model draws", model_images),
        summary_row("transistor seeds, ac bench", transistor),
        summary_row("model fitted to each seed", [values["model_image_rejection_db"] for values in seeds]),
        summary_row("transistors of those seeds", [values["transistor_image_rejection_db"] for values in seeds]),
        "",
        "| sigma, first I half | " + " | ".join(FIELDS) + " |",
        "|---" * (len(FIELDS) + 1) + "|",
        "| value | " + " | ".join(f"{value * 100:.3f} %" for value in sigma[:len(RELATIVE)])
        + " | " + " | ".join(f"{value * 1e12:.1f} ps" for value in sigma[len(RELATIVE):]) + " |",
        "",
        f"Input converter gain sigma {np.sqrt(stage_cov[0, 0]) * 100:.3f} %, "
        f"output stage gain sigma {np.sqrt(stage_cov[1, 1]) * 100:.3f} % (I half). The halves of one",
        "integrator are drawn together, with the covariance of all four halves' coefficients.",
    ]
    (out / "summary.md").write_text("\n".join(lines) + "\n")
    document.replace_block(notes, "model mismatch record", "make model_mismatch (dhavala_iq/records.py)", lines[2:8])
    print("\n".join(lines))


# trim

def trim(out, pairs):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    rows, worst = [], {}
    for model_run, ac_run in pairs:
        ac_folders = {folder.name: folder for folder in run_folders(ac_run, "trim_table")}
        for folder in run_folders(model_run, "model"):
            if folder.name not in ac_folders:
                raise MeasureError(f"{folder.name}: no ac run beside the model run")
            model_code, filters = read_model(folder)
            centres, _ = post.trim_table(ac_folders[folder.name])
            code = response.pick_trim(centres, post.CENTRE_TARGET_HZ)
            for step, filt in sorted(filters.items()):
                try:
                    fc = model_figures(filt)[0]
                except MeasureError:
                    fc = None
                if fc is None or centres[step] is None:
                    continue
                error = 100 * (fc - centres[step]) / centres[step]
                rows.append((folder.name, step, fc / 1e6, centres[step] / 1e6, error, step == code))
                if step == code:
                    worst[folder.name] = (model_code, code, error)
    if not rows:
        raise MeasureError("no code has a centre in both runs")

    with open(out / "trim.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "code", "model_fc_mhz", "transistor_fc_mhz", "error_pct", "trimmed"])
        writer.writerows((corner, step, f"{fc:.4f}", f"{fc_t:.4f}", f"{error:.2f}", int(chosen))
                         for corner, step, fc, fc_t, error, chosen in rows)
    lines = ["| corner | model code | ac bench code | fc error at that code (%) | worst over codes (%) |",
             "|---|---|---|---|---|"]
    for corner, (model_code, code, error) in sorted(worst.items()):
        spread_worst = corners.worst({row[1]: abs(row[4]) for row in rows if row[0] == corner}, "max")[1]
        lines.append(f"| {corner} | {model_code} | {code} | {error:+.2f} | {spread_worst:.2f} |")
    (out / "summary.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


# fixed-code drift and reference current

def kept_code(folder):
    """The code that an ac run's trim search kept."""
    return post.trimmed_code(wrdata.read(Path(folder) / "positive.txt"))


def _conditions(name):
    """{parameter: value} from a run folder's name, such as tt_fixed_code_4.0_temp_-40.0_vdd_1.62."""
    words = name.split("_")
    values = {}
    for index, word in enumerate(words):
        try:
            number = float(word)
        except ValueError:
            continue
        key = "_".join(words[:index])
        for known in ("fixed_code", "iref_ua", "temp", "vdd"):
            if key.endswith(known):
                values[known] = number
    return values


NO_CODE = "trim search: no code has both edges in the sweep"


def _ac_rows(run, corner, untrimmed=False):
    """Figures of each ac run at a corner. With untrimmed, a run whose trim search found no
    code with a passband in its sweep gives a row without figures instead of an error."""
    rows = []
    for folder in run_folders(run, "ac"):
        if not folder.name.startswith(f"{corner}_"):
            continue
        values = _conditions(folder.name)
        log = folder / "run.log"
        if untrimmed and not (folder / "positive.txt").is_file() and log.is_file() and NO_CODE in log.read_text():
            rows.append(dict(values, corner=corner, trim_code=None))
            continue
        figures = ac_figures(folder)
        rows.append(dict(values, corner=corner, **figures))
    if not rows:
        raise MeasureError(f"{run}: no ac runs at {corner}")
    return rows


def drift(out, processes=("tt", "ss", "ff")):
    """fc at the code kept at 27 C and 1.8 V, over temperature and supply, for each process."""
    out = Path(out)
    rows = []
    for process in processes:
        chosen = kept_code(Path(out) / "chosen" / "spec" / "ac" / process)
        for row in _ac_rows(out / process, process):
            if int(row["fixed_code"]) != chosen or row["trim_code"] != chosen:
                raise MeasureError(f"{process}: a run held code {row['trim_code']}, not the kept {chosen}")
            rows.append(row)
    with open(out / "drift.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["process", "code", "temp", "vdd", "fc_mhz", "bandwidth_mhz", "image_rejection_db"])
        for row in sorted(rows, key=lambda row: (processes.index(row["corner"]), row["temp"], row["vdd"])):
            writer.writerow([row["corner"], row["trim_code"], f"{row['temp']:g}", f"{row['vdd']:g}",
                             f"{row['fc_mhz']:.4f}", f"{row['bandwidth_mhz']:.4f}", f"{row['image_rejection_db']:.2f}"])
    print((out / "drift.csv").read_text(), end="")


def reference(out, corners=("tt", "ss_cold")):
    """The trimmed filter against the reference current at each corner."""
    out = Path(out)
    rows = [row for corner in corners for row in _ac_rows(out, corner, untrimmed=True)]
    with open(out / "reference.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "iref_ua", "code", "fc_mhz", "bandwidth_mhz", "image_rejection_db"])
        for row in sorted(rows, key=lambda row: (corners.index(row["corner"]), row["iref_ua"])):
            if row["trim_code"] is None:
                writer.writerow([row["corner"], f"{row['iref_ua']:g}", "none", "", "", ""])
                continue
            writer.writerow([row["corner"], f"{row['iref_ua']:g}", row["trim_code"], f"{row['fc_mhz']:.4f}",
                             f"{row['bandwidth_mhz']:.4f}", f"{row['image_rejection_db']:.2f}"])
    print((out / "reference.csv").read_text(), end="")


# block decks

NOTES = Path(__file__).resolve().parent.parent / "doc" / "design_notes.md"

BLOCK_CORNERS = ("tt", "ss_cold", "ff_hot")

# (label, names, scale, digits) a row of each deck's table
BLOCK_ROWS = {
    "bias_tb.sp, wake run at code 7 and sweep": [
        ("reference (uA) and its pin (V)", ("iref_ua", "iref_pin_v"), 1, 4),
        ("cell supply at code 7 (uA)", ("supply_ua",), 1, 3),
        ("power-down, cell and reference (uA)", ("powerdown_ua",), 1, 2),
        ("vbp and vcasc start-up to 2 % (us)", ("startup_vbp_us", "startup_vcasc_us"), 1, 2),
        ("boost end after pd falls (us)", ("boost_end_us",), 1, 2),
        ("replica current at the boost end (% of I0)", ("replica_i_end_pct",), 1, 3),
        ("replica and half to 98 % of G (us)", ("replica_q_us", "half_q_us"), 1, 3),
        ("ptrim (uA)", ("ptrim_ua",), 1, 4),
        ("I0 at codes 0, 7 and 15 (uA)", ("i0_code0_ua", "i0_code7_ua", "i0_code15_ua"), 1, 4),
        ("smallest and largest step (uA)", ("i0_step_min_ua", "i0_step_max_ua"), 1, 3),
        ("worst law error (%)", ("i0_error_max_pct",), 1, 3),
        ("X level, codes 15 and 0 (V)", ("x_min", "x_max"), 1, 3),
        ("half ready ahead of the ramp's end (us)", ("ramp_half_ready_us",), -1, 3),
    ],
    "vi_input_tb.sp": [
        ("I0 from the sensor's source, and the shunt's current (uA)", ("source_ua", "shunt_ua"), 1, 3),
        ("X level (V)", ("x_ip_v",), 1, 3),
        ("shunt's Vds less Vdsat (mV)", ("margin_xshunt_1_v",), 1e3, 3),
        ("gm at 2 MHz (uS)", ("gm_us",), 1, 3),
        ("phase at 2 MHz (deg)", ("phase_2mhz_deg",), 1, 3),
        ("flatness over 1 to 3 MHz (dB, deg)", ("flat_db", "flat_deg"), 1, 3),
        ("sensor loop phase margin (deg)", ("pm_deg",), 1, 3),
        ("THD at a 0.2 V tone (dB)", ("thd_db",), 1, 3),
        ("supply (uA)", ("supply_ua",), 1, 3),
        ("power-down (uA)", ("powerdown_ua",), 1, 2),
    ],
    "output_stage_tb.sp": [
        ("I0 in the stand-in halves (uA)", ("unit_current_ua",), 1, 3),
        ("output DC level (mV)", ("out_dc_p_i",), 1e3, 3),
        ("gain at 2 MHz (kohm)", ("gain_i",), 1e-3, 3),
        ("phase at 2 MHz (deg)", ("phase_deg_i",), 1, 3),
        ("pole (MHz)", ("pole_i",), 1e-6, 3),
        ("THD at 2 MHz, output and the stage's share (dB)", ("thd_2mhz_db", "thd_stage_2mhz_db"), 1, 3),
        ("least margin over the tone (mV)", ("least_margin",), 1e3, 3),
        ("supply (uA)", ("supply_ua",), 1, 3),
        ("power-down (uA)", ("powerdown_ua",), 1, 2),
    ],
}
BLOCK_LOGS = {"bias_tb.sp, wake run at code 7 and sweep": "bias", "vi_input_tb.sp": "vi_input",
              "output_stage_tb.sp": "output_stage"}


def block_figures(log):
    """{name: value} of a block deck's log, which must hold no ngspice error."""
    log = Path(log)
    if not log.is_file():
        raise MeasureError(f"{log}: no log (make blocks runs the decks)")
    text = log.read_text(errors="replace")
    if "Simulation executed from .control section" not in text.splitlines()[-1]:
        raise MeasureError(f"{log}: the run did not finish")
    for line in text.splitlines():
        if line.startswith("Error") or "failed!" in line or "Timestep too small" in line:
            raise MeasureError(f"{log}: {line.strip()}")
    return document.printed_figures(log)


def blocks(out, notes=None):
    notes = notes or NOTES
    lines = []
    for title, rows in BLOCK_ROWS.items():
        figures = {corner: block_figures(Path(out) / BLOCK_LOGS[title] / corner / "run.log")
                   for corner in BLOCK_CORNERS}
        cells = []
        for label, names, scale, digits in rows:
            cells.append([label] + [", ".join(f"{figures[corner][name] * scale:.{digits}g}" for name in names)
                                    for corner in BLOCK_CORNERS])
        lines += document.table([title, *BLOCK_CORNERS], cells) + [""]
    document.replace_block(notes, "block deck figures", "make blocks (dhavala_iq/records.py)", lines[:-1])
    print("\n".join(lines))


def main(argv):
    try:
        if len(argv) in (6, 7) and argv[1] == "mismatch":
            mismatch(*argv[2:6], *(int(argv[6]),) if len(argv) == 7 else ())
        elif len(argv) >= 5 and argv[1] == "trim" and len(argv) % 2 == 1:
            trim(argv[2], list(zip(argv[3::2], argv[4::2])))
        elif len(argv) == 3 and argv[1] == "code":
            print(kept_code(argv[2]))
        elif len(argv) == 3 and argv[1] == "drift":
            drift(argv[2])
        elif len(argv) == 3 and argv[1] == "reference":
            reference(argv[2])
        elif len(argv) == 3 and argv[1] == "blocks":
            blocks(argv[2])
        else:
            sys.exit(__doc__)
    except (MeasureError, OSError, KeyError, ValueError) as error:
        sys.exit(f"records: {error}")


if __name__ == "__main__":
    main(sys.argv)
