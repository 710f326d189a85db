# ---------------------------------------------------------------------------
# datasheet.py   datasheet tables from the figure and model runs
# ---------------------------------------------------------------------------

"""Writes the generated tables that doc/datasheet.rst includes.

    python3 -m elvon.datasheet FIGURE_RUNS MODEL_RUNS OUT_FOLDER CONFIG [CONFIG ...]

FIGURE_RUNS holds a folder a configuration, named after its file, with one
--out folder a bench (`make figures`), each with spec/values.csv and the
command that made it. MODEL_RUNS is the --out folder of the model bench
(`make model-sweeps`). A row that several configurations hold is given
from the one with the least margin to its limit. Every row must have a
value at every corner that its own configuration names, or nothing is
written.
"""

import csv
import json
import math
import pathlib
import sys
import tomllib

from elvon.crossings import limit_text, verdict

MODEL_BENCH = "model"
CORNERS     = ("tt", "ss_hot_low", "ss_cold_low", "ff_cold_high")
COILS       = {"elvon": "lumped coils", "elvon_coils": "drawn coils"}


class DatasheetError(Exception):
    """A run that a table needs is missing or incomplete."""


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

def load_rows(config):
    """Every row of the configuration and its includes, in file order."""
    config = pathlib.Path(config)
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += load_rows(include)
    for row in data.get("spec", []):
        rows.append({
            "name": row["name"],
            "figure": row["figure"],
            "about": row.get("about", ""),
            "unit": row.get("unit", ""),
            "min": row.get("min"),
            "max": row.get("max"),
            "corners": row.get("corners", list(CORNERS)),
            "samples": row.get("samples"),
            "stretch": row.get("stretch", False),
            "own": "limits" not in config.name,
        })
    return rows


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def read_values(folder):
    path = pathlib.Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    values = {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            try:
                values.setdefault(line["row"], {})[line["where"]] = float(line["value"])
            except (KeyError, TypeError, ValueError) as error:
                raise DatasheetError(f"{path}: line {line} not understood") from error
    return values


def read_command(folder):
    path = pathlib.Path(folder) / "command"
    if not path.is_file():
        raise DatasheetError(f"{path}: the command of the run is not recorded")
    return path.read_text().strip()


def collect(rows, figure_runs, model_runs, config="signoff/elvon.toml"):
    """Each row's values by corner or sample, its source and its run."""
    results = {}
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench == MODEL_BENCH:
            folder, source = pathlib.Path(model_runs), "model"
            command = f"signoff sim {config} model --samples 0 (make model-sweeps)"
        else:
            folder = pathlib.Path(figure_runs) / bench
            command = read_command(folder)
            source = "schematic" if "--schematic" in command.split() else "extracted core"
            command += " (make figures)"
        values = read_values(folder).get(row["name"], {})
        if row["samples"]:
            wanted = [f"{corner} sample {k}" for corner in row["corners"]
                      for k in range(1, row["samples"] + 1)]
        else:
            wanted = row["corners"]
        missing = [where for where in wanted if where not in values]
        if missing:
            raise DatasheetError(f"{config}: row {row['name']} has no value at {', '.join(missing[:3])}")
        results[row["name"]] = {"values": {w: values[w] for w in wanted}, "source": source,
                                "run": command}
    return results


def gather(configs, figure_runs, model_runs):
    """Rows and results of each configuration, each from its own runs."""
    gathered = []
    for config in configs:
        stem = pathlib.Path(config).stem
        rows = load_rows(config)
        gathered.append({
            "coils": COILS.get(stem, stem),
            "rows": {row["name"]: row for row in rows},
            "results": collect(rows, pathlib.Path(figure_runs) / stem, model_runs, config),
        })
    return gathered


# ---------------------------------------------------------------------------
# Worse of the configurations
# ---------------------------------------------------------------------------

def worst(row, values):
    """The figure nearest to or furthest past the row's limits, and its margin."""
    least = None
    for value in values:
        if not math.isfinite(value):
            return value, -math.inf
        margins = []
        if row["min"] is not None:
            margins.append(value - row["min"])
        if row["max"] is not None:
            margins.append(row["max"] - value)
        margin = min(margins, default=math.inf)
        if least is None or margin < least[1]:
            least = (value, margin)
    return least


def kind(holders):
    rows = [row for _, row in holders]
    if all(row["own"] for row in rows):
        return " (own)"
    stretched = [configuration["coils"] for configuration, row in holders if row["stretch"]]
    if len(stretched) == len(rows):
        return " (stretch)"
    if stretched:
        return f" (stretch with the {' and '.join(stretched)})"
    return ""


def combine(gathered):
    """One entry a row, from the configuration that gives it the least margin."""
    names = []
    for configuration in gathered:
        names += [name for name in configuration["rows"] if name not in names]

    entries = []
    for name in names:
        holders = [(configuration, configuration["rows"][name])
                   for configuration in gathered if name in configuration["rows"]]
        scored = []
        for index, (configuration, row) in enumerate(holders):
            figure, margin = worst(row, configuration["results"][name]["values"].values())
            scored.append((margin, index, figure, configuration, row))

        scored.sort(key=lambda item: item[:2])
        _, _, figure, configuration, row = scored[0]
        if len(holders) == 1:
            coils = f"{configuration['coils']} (only)"
        elif len({number(item[2]) for item in scored}) == 1:
            coils = "both (equal)"
        else:
            coils = f"{configuration['coils']} (worse)"
        entries.append({"row": row, "kind": kind(holders), "coils": coils,
                        "result": configuration["results"][name]})
    return entries


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def number(value):
    if abs(value) >= 100 or 0 < abs(value) < 0.1:
        return f"{value:.3g}"
    return f"{value:.2f}"


def characteristics(gathered):
    lines = [
        ".. Generated by `make datasheet` (elvon/datasheet.py); edit the generator, not this file.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 16 24 7 7 7 6 12 9 12",
        "",
        "   * - Row",
        "     - Parameter",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Unit",
        "     - Limit",
        "     - Source",
        "     - Coils",
    ]
    for entry in combine(gathered):
        row, result = entry["row"], entry["result"]
        values = result["values"]
        typical = values.get("tt")
        low, high = min(values.values()), max(values.values())
        where = "samples" if row["samples"] else ", ".join(row["corners"]) if len(row["corners"]) < 4 else ""
        about = row["about"].replace("|", "\\|") + (f" ({where})" if where else "")
        lines += [
            f"   * - {row['name']}{entry['kind']}",
            f"     - {about}",
            f"     - {number(low)}",
            f"     - {number(typical) if typical is not None else '-'}",
            f"     - {number(high)}",
            f"     - {row['unit']}",
            f"     - {limit_text(row)}",
            f"     - {result['source']}",
            f"     - {entry['coils']}",
        ]
    lines.append("")

    misses = []
    for configuration in gathered:
        for name, row in configuration["rows"].items():
            for where, value in configuration["results"][name]["values"].items():
                if not verdict(row, value):
                    misses.append((name, where, configuration["coils"], value, row["stretch"]))
    runs = sorted({result["run"] for configuration in gathered
                   for result in configuration["results"].values()})
    lines += ["The runs that made the table:", ""] + [f"- ``{run}``" for run in runs] + [""]
    if misses:
        lines += ["These figures miss their row's limit:", ""]
        lines += [f"- {name} at {where} with the {coils}: {number(value)}"
                  + (" (stretch, gates nothing)" if stretch else "")
                  for name, where, coils, value, stretch in misses]
    else:
        lines.append("Every figure of both configurations meets its row's limit.")
    return "\n".join(lines) + "\n"


# each gain stage's parameters, the stage number appended to the name
STAGE = (
    ("gm", "transconductance", "mS", 1e3), ("tau", "pole", "ps", 1e12),
    ("g", "load conductance", "mS", 1e3), ("c", "load capacitance", "fF", 1e15),
    ("r", "inductor branch resistance", "ohm", 1), ("l", "inductor", "nH", 1e9),
    ("a", "conductive cubic", "1/V2", 1), ("b", "reactive cubic", "1/V2", 1),
    ("s", "saturation", "V", 1),
)

PARAMETERS = (
    ("gin", "input conductance", "mS", 1e3), ("cin", "input capacitance", "fF", 1e15),
    ("rls", "source branch resistance", "ohm", 1), ("lin", "source branch inductance", "nH", 1e9),
    ("gds1", "D1 to RFIN feedback conductance", "mS", 1e3),
) + tuple(
    (f"{name}{stage}", f"stage {stage} {about}", unit, scale)
    for stage in (1, 2) for name, about, unit, scale in STAGE
) + (
    ("gm3", "follower transconductance", "mS", 1e3), ("tau3", "follower pole", "ps", 1e12),
    ("go3", "follower output conductance", "mS", 1e3), ("co3", "follower output capacitance", "fF", 1e15),
    ("a3", "follower conductive cubic", "1/V2", 1), ("b3", "follower reactive cubic", "1/V2", 1),
    ("s3", "follower saturation", "V", 1),
    ("nin", "noise current at RFIN", "pA2/Hz", 1e24), ("nd1", "noise current at D1", "pA2/Hz", 1e24),
    ("nd3", "noise current at D3", "pA2/Hz", 1e24), ("nout", "noise current at RFOUT", "pA2/Hz", 1e24),
)

FIGURES = (
    ("peak_error_db", "peak gain, model less transistors, size", "dB"),
    ("model_gain_min_db", "least gain, model", "dB"),
    ("lna_gain_min_db", "least gain, transistors", "dB"),
    ("model_nf_3g1_db", "NF at 3.1 GHz, model", "dB"),
    ("lna_nf_3g1_db", "NF at 3.1 GHz, transistors", "dB"),
    ("model_nf_5g0_db", "NF at 5.0 GHz, model", "dB"),
    ("lna_nf_5g0_db", "NF at 5.0 GHz, transistors", "dB"),
    ("iip3_dbm", "IIP3 at 4 GHz, model", "dBm"),
    ("lna_iip3_dbm", "IIP3 at 4 GHz, transistors", "dBm"),
    ("iip3_difference_db", "IIP3, model less transistors", "dB"),
)


def read_model(model_runs):
    fits = {}
    for corner in CORNERS:
        folder = pathlib.Path(model_runs) / "spec" / MODEL_BENCH / corner
        try:
            parameters = json.loads((folder / "model_parameters.json").read_text())
            figures = json.loads((folder / "model_figures.json").read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise DatasheetError(f"{folder}: no fitted model ({error})") from error
        fits[corner] = (parameters, figures)
    return fits


def table_row(label, cells):
    return [f"   * - {label}"] + [f"     - {cell}" for cell in cells]


def model_tables(fits):
    header = ["   * - Parameter", "     - Unit"] + [f"     - {corner}" for corner in CORNERS]
    lines = [
        ".. Generated by `make datasheet` (elvon/datasheet.py); edit the generator, not this file.",
        "",
        "The fitted parameters of each corner are given below.",
        "",
        ".. list-table::", "   :header-rows: 1", "",
    ] + header
    for name, about, unit, scale in PARAMETERS:
        lines += table_row(f"{name}, {about}", [unit] + [
            f"{fits[corner][0]['parameters'][name] * scale:.4g}" for corner in CORNERS])
    lines += ["", ("The model against the extracted core with the lumped coils, from the same model "
              "bench runs of signoff/elvon.toml, is given below."),
              "", ".. list-table::", "   :header-rows: 1", ""] + ["   * - Figure", "     - Unit"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for name, about, unit in FIGURES:
        missing = [corner for corner in CORNERS if name not in fits[corner][1]]
        if missing:
            raise DatasheetError(f"model figure {name} missing at {', '.join(missing)}")
        lines += table_row(about, [unit] + [f"{fits[corner][1][name]:.2f}" for corner in CORNERS])
    lines += ["", "The block runs' wire capacitances, the core's extraction less the blocks' own, are given "
              "below (fF).", "", ".. list-table::", "   :header-rows: 1", "", "   * - Net"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for net in fits["tt"][0]["wire_capacitance_f"]:
        lines += table_row(net.upper(), [
            f"{fits[corner][0]['wire_capacitance_f'][net] * 1e15:.2f}" for corner in CORNERS])
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 5:
        print(__doc__, file=sys.stderr)
        return 2
    figure_runs, model_runs, out = argv[1:4]
    try:
        table = characteristics(gather(argv[4:], figure_runs, model_runs))
        model = model_tables(read_model(model_runs))
    except (DatasheetError, KeyError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"elvon.datasheet: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "datasheet_rows.rst").write_text(table)
    (out / "datasheet_model.rst").write_text(model)
    print(f"wrote {out / 'datasheet_rows.rst'} and {out / 'datasheet_model.rst'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
