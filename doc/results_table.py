#!/usr/bin/env python3
import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

CONFIGURATIONS = ("vco", "pll")

# figures that the loop model gives, whole benches or single figures of a transistor bench
MODEL_BENCHES = {"model"}
MODEL_FIGURES = {"loop.agree_pct": "model against the transistor loop", "loop.kvco_model_error_pct": "model against the transistor VCO"}
ESTIMATES = {"model.jitter_ps": "model, estimate from the VCO's ISF and .noise of VCO and pump"}
DIGITAL = {"logic": "RTL in Verilator and Icarus", "flow": "OpenROAD flow of the logic"}

# the plan's split of the power at tt, in mW (both buffers together)
POWER_BUDGET = {"vco": 5.0, "buf": 2.4, "div16": 1.5, "bias": 0.5, "cp": 0.3, "pfd": 0.2, "wcomp": 0.2, "logic": 0.5}

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
WHERE = re.compile(r"\) at (.+?)(?:;|$)")


class RunError(Exception):
    pass


def read_configuration(path, root):
    """The rows of a configuration in order, the included limits first, with its benches and drawn cells."""
    try:
        settings = tomllib.loads((root / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"{path}: {error}") from None
    rows = []
    if "include" in settings:
        rows += [dict(row, own=False) for row in read_configuration(settings["include"], root)["rows"]]
    rows += [dict(row, own=True) for row in settings.get("spec", [])]
    benches = {bench["name"]: bench for bench in settings.get("bench", [])}
    drawn = {cell["name"] for cell in settings.get("cell", []) if cell.get("layout")}
    return {"name": settings.get("name", Path(path).stem), "rows": rows, "benches": benches, "drawn": drawn}


def source_of(row, configuration):
    figure = row["figure"]
    bench_name = figure.partition(".")[0]
    if figure in ESTIMATES:
        return ESTIMATES[figure]
    if figure in MODEL_FIGURES:
        return MODEL_FIGURES[figure]
    if bench_name in MODEL_BENCHES:
        return "model"
    if bench_name in DIGITAL:
        return DIGITAL[bench_name]
    bench = configuration["benches"].get(bench_name)
    if bench is None:
        return f"bench {bench_name} not configured"
    held = bench.get("cell", [])
    held = [held] if isinstance(held, str) else held
    drawn = [cell for cell in held if cell in configuration["drawn"]]
    plain = [cell for cell in held if cell not in configuration["drawn"]]
    parts = [f"extracted layout of {', '.join(drawn)}"] * bool(drawn) + [f"schematic of {', '.join(plain)}"] * bool(plain)
    return "; ".join(parts) or "no cell named"


def limit_text(row):
    unit = f" {UNITS.get(row['unit'], row['unit'])}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g}{unit}" if low == high else f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    return "no limit"


def read_report(path):
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise RunError(f"{path}: {error}") from None
    if "spec" in report.get("not_run", []) or "spec" not in report.get("checks", {}):
        raise RunError(f"{path}: the run has no spec check, so it is not a whole sign-off run")
    return report


def result_of(row, report, where_from):
    """(status, figure, where, pending) of one row as the report gives it."""
    name = row["name"]
    figures = report.get("figures", {})
    value = figures.get(f"spec.{name}", figures.get(f"spec.{name}.schematic"))
    spec = report["checks"]["spec"]
    item = next((item for item in spec.get("items", []) if item["name"] == name), None)
    note = next((note for note in spec.get("notes", []) if note.startswith(f"stretch row {name}, ")), None)
    text = item["text"] if item else note or ""
    if value is None:
        return "not measured", None, "", bool(item and "pending" in item)
    found = WHERE.search(text)
    if not found:
        raise RunError(f"{where_from}: row {name} has the figure {value} but no corner in {text!r}")
    if row.get("stretch"):
        if note is None:
            raise RunError(f"{where_from}: stretch row {name} has no note with its status")
        met = note.startswith(f"stretch row {name}, met")
    elif item is None:
        raise RunError(f"{where_from}: row {name} has a figure but no item")
    else:
        met = item["status"] == "pass"
    return ("met" if met else "unmet"), value, found.group(1), bool(item and "pending" in item)


UNITS = {"us": "µs", "deg": "°"}


def figure_text(value, unit):
    if value is None:
        return ""
    return f"{value:.5g} {UNITS.get(unit, unit)}".strip()


def place(where):
    """signoff's point ("ss temp=-40 sample 7") as "ss, -40 °C, sample 7"."""
    words = re.sub(r"\btemp=(\S+)", r", \1 °C", where)
    words = re.sub(r"\b(vdd)=(\S+)", r", \2 V", words)
    return re.sub(r"\s+(sample \d+)", r", \1", words).replace(" ,", ",")


def bench_figures(log):
    """Every 'name = number' line of a bench's log, the last value of each name."""
    figures = {}
    for line in log.read_text().splitlines():
        found = FIGURE_LINE.match(line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


def table(rows, headers):
    """An rst list-table, which keeps long cells readable."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [headers] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def results(configurations, reports, run_name):
    """The table's lines, and the names of the rows with no figure in the run."""
    rows = []
    unmeasured = []
    for configuration in configurations:
        report, path = reports.get(configuration["name"], (None, None))
        for row in configuration["rows"]:
            unit = row.get("unit", "")
            if report is None:
                status, value, where, pending = "no run yet", None, "", False
            else:
                status, value, where, pending = result_of(row, report, path)
                if value is None:
                    unmeasured.append(row["name"])
            if row.get("stretch"):
                status += " (stretch row, gates nothing)"
            if pending and status in ("unmet", "not measured"):
                status += ", listed in signoff/pending"
            bench_name = row["figure"].partition(".")[0]
            name = row["name"] + " (own row)" * row["own"]
            rows.append([name, limit_text(row), figure_text(value, unit) or "none", place(where) or "none", status,
                         source_of(row, configuration), f"{bench_name} bench, {configuration['name']} sign-off"])
    headers = ["Row", "Limit", "Worst figure", "Corner", "Status", "Source", "Run"]
    caption = f"Figures from {run_name}." if run_name else "No sign-off run has been read into this table yet."
    return [caption, ""] + table(rows, headers), unmeasured


def power(log, run_name):
    figures = bench_figures(log) if log and log.is_file() else {}
    blocks = {match.group(1): value for name, value in figures.items() if (match := re.fullmatch(r"power_(\w+)_mw", name))}
    order = list(POWER_BUDGET) + sorted(set(blocks) - set(POWER_BUDGET))
    rows = []
    for block in order:
        measured = f"{blocks[block]:.3g}" if block in blocks else "not printed" if run_name else "no run yet"
        budget = f"{POWER_BUDGET[block]:g}" if block in POWER_BUDGET else "none"
        rows.append([block, measured, budget])
    total = f"{figures['power_mw']:.4g}" if "power_mw" in figures else "not printed" if run_name else "no run yet"
    rows.append(["locked loop, analog blocks", total, f"{sum(POWER_BUDGET.values()) - POWER_BUDGET['logic']:g}"])
    caption = f"Loop bench at tt, from {run_name}." if run_name else "No sign-off run has been read into this table yet."
    return [caption, ""] + table(rows, ["Block", "Power at tt (mW)", "Budget (mW)"])


def areas(vco_report, flow_log, run_name):
    drawn = vco_report.get("figures", {}).get("vco.area_um2") if vco_report else None
    flow = bench_figures(flow_log) if flow_log and flow_log.is_file() else {}
    logic = {name: value for name, value in flow.items() if "area" in name and name.endswith("um2")}
    missing = "not in the run" if run_name else "no run yet"
    rows = [["vco", f"{drawn:,.0f}" if drawn is not None else missing, "bounding box of the drawn VCO (vco.area_um2 in the vco sign-off)"]]
    if logic:
        rows += [["pll_ctrl", f"{value:,.0f}", f"{name} from the OpenROAD flow (flow bench)"] for name, value in sorted(logic.items())]
    else:
        rows.append(["pll_ctrl", missing, "the flow bench prints the logic's area"])
    caption = f"Drawn and placed areas from {run_name}." if run_name else "No sign-off run has been read into this table yet."
    return [caption, ""] + table(rows, ["Block", "Area (µm²)", "What it is"])


def main():
    parser = argparse.ArgumentParser(description="Writes the datasheet's results, power and area tables from a whole sign-off run.")
    parser.add_argument("--run", default="build/signoff", help="folder of the run's configurations, each with its report.json")
    parser.add_argument("--commit", help="commit that the run was made at")
    parser.add_argument("--date", help="date of the run")
    parser.add_argument("--limits-only", action="store_true", help="write the tables with no run, figures left empty")
    parser.add_argument("--out", default="doc", help="folder for results_table.rst, power_table.rst and area_table.rst")
    parser.add_argument("--root", default=".", help="the project's root")
    args = parser.parse_args()

    root = Path(args.root)
    configurations = [read_configuration(f"signoff/{name}.toml", root) for name in CONFIGURATIONS]
    reports = {}
    run_name = ""
    power_log = flow_log = None
    if not args.limits_only:
        if not args.commit or not args.date:
            raise RunError("name the run with --commit and --date, or give --limits-only")
        run = Path(args.run)
        for configuration in configurations:
            path = run / configuration["name"] / "report.json"
            reports[configuration["name"]] = (read_report(path), path)
        versions = {report["version"] for report, _ in reports.values()}
        verdicts = ", ".join(f"{name} {report['verdict']}" for name, (report, _) in reports.items())
        run_name = f"the whole sign-off run at {args.commit} on {args.date} (signoff {', '.join(sorted(versions))}; verdicts {verdicts})"
        power_log = run / "pll" / "spec" / "loop" / "tt" / "command.log"
        flow_log = run / "pll" / "spec" / "flow" / "tt" / "command.log"

    written = f".. written by doc/results_table.py{' --limits-only' if args.limits_only else f' from {args.run} at {args.commit}'}; run it again rather than edit"
    vco_report = reports.get("vco", (None, None))[0]
    out = Path(args.out)
    result_lines, unmeasured = results(configurations, reports, run_name)
    for name, lines in (("results_table.rst", result_lines),
                        ("power_table.rst", power(power_log, run_name)),
                        ("area_table.rst", areas(vco_report, flow_log, run_name))):
        (out / name).write_text("\n".join([written, ""] + lines) + "\n")
    if unmeasured:
        print(f"results_table: no figure in the run, printed as not measured: {', '.join(unmeasured)}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        sys.exit(f"results_table: {error}")
