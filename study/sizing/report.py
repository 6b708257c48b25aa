# ----------------------------------------------------------------------------
# report.py    sizing study report and its plot
# ----------------------------------------------------------------------------

import argparse
import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from study.sizing import choose, plot, variants     # noqa: E402

PAPER_SAVING = 79.4               # %, the LECTOR paper's reduction, context only
MECHANISMS = ("channel", "junction", "gidl", "gate", "gmin")


class ReportError(ValueError):
    pass


# --------------------------------------------------------------- figures ---

def ps(value):
    return f"{value * 1e12:.0f}"


def pw(value):
    return f"{value * 1e12:.3g}"


def edge_figure(record, corner, edge, name):
    """Worst figure of one output edge over every input pin."""
    values = [arc[name] for arc in record[corner]["arcs"] if arc["edge"] == edge]
    if not values:
        raise ReportError(f"no {edge} arc at {corner}")
    return max(values)


def capacitance(record):
    return max(arc["capacitance"] for arc in record["tt"]["arcs"])


def row(label, record, twin, sites):
    cells = [label, str(sites)]
    for corner in ("tt", "ss"):
        cells += [ps(edge_figure(record, corner, "rise", "delay")),
                  ps(edge_figure(record, corner, "fall", "delay"))]
    cells += [ps(edge_figure(record, "tt", "rise", "slew")),
              ps(edge_figure(record, "tt", "rise", "settle")),
              f"{capacitance(record) * 1e15:.2f}"]
    for corner in ("tt", "ss"):
        ours = record[corner]["mean_leakage"]
        ratio = ours / twin[corner]["mean_leakage"]
        cells += [pw(ours), f"{ratio:.3f}"]
    return "| " + " | ".join(cells) + " |"


HEAD = ("| Cell | Sites | Rise tt | Fall tt | Rise ss | Fall ss | Slew rise tt | 90 % rise tt "
        "| Cin (fF) | Leakage tt | Ratio tt | Leakage ss | Ratio ss |")


# ------------------------------------------------------------------ plot ---

def plot_svg(results):
    series = []
    for base, entry in results["bases"].items():
        twin = entry["twin_record"]
        points = [(choose.worst_delay(twin) * 1e12, twin["tt"]["mean_leakage"] * 1e12,
                   "twin")]
        for name, record in entry["sweep"].items():
            points.append((choose.worst_delay(record) * 1e12,
                           record["tt"]["mean_leakage"] * 1e12, f"Y={record['y']:g}"))
        iso = entry["iso"]
        points.append((choose.worst_delay(iso) * 1e12, iso["tt"]["mean_leakage"] * 1e12,
                       "Iso"))
        series.append((base, points))
    return plot.svg(series, "worst delay at tt (ps)", "mean-state leakage at tt (pW)",
                    "Leakage against delay of the sizing variants at tt")


# ---------------------------------------------------------------- report ---

def base_section(number, base, entry):
    twin = entry["twin_record"]
    lines = [f"## {number}. {base}", ""]
    lines += [f"The variants of {variants.BASES[base].lector} and its twin {entry['twin']} "
              "are listed below. Delays and slews are in ps (the worst pin of each output "
              "edge), the 90 % time runs from the input's 50 % point, leakage is the "
              "mean over the input states in pW, and each ratio is over the twin's.", ""]
    lines += [HEAD, "|" + "---|" * (HEAD.count("|") - 1)]
    lines.append(row(entry["twin"], twin, twin, twin.get("sites", "")))
    for name, record in entry["sweep"].items():
        lines.append(row(name, record, twin, record.get("sites", "")))
    iso = entry["iso"]
    lines.append(row(iso["name"], iso, twin, iso.get("sites", "")))
    lines.append("")

    lines += ["The Y choice is the least product of mean leakage and worst delay at tt "
              "among the variants that leak less than the twin at tt. The products are "
              "listed below.", ""]
    lines += ["| Y | Leakage tt (pW) | Product (pW ns) | Below twin |", "|---|---|---|---|"]
    for item in entry["y_rows"]:
        lines.append(f"| {item['y']:g} | {pw(item['leakage'])} | "
                     f"{item['product'] * 1e21:.3g} | {'yes' if item['below_twin'] else 'no'} |")
    lines += ["", f"The least product of this cell alone is at Y = {entry['chosen_y']:g}.", ""]

    lines += ["The Iso-LCT search tried the LCT factors below. For each, the smallest "
              "pull-up factor that brings the rising delay within 5 % of the twin's was "
              "found, then the smallest pull-down factor for the falling delay, on a "
              f"{choose.FACTOR_STEP:g} grid.", ""]
    lines += ["| LCT factor | Pull-up | Pull-down | Rise ratio | Fall ratio | Leakage tt (pW) "
              "| Result |", "|---|---|---|---|---|---|---|"]
    for item in entry["iso_tried"]:
        if item["result"] == "met":
            lines.append(f"| {item['lct']:g} | {item['pull_up']:g} | {item['pull_down']:g} | "
                         f"{item['ratios']['rise']:.3f} | {item['ratios']['fall']:.3f} | "
                         f"{pw(item['leakage'])} | met |")
        else:
            lines.append(f"| {item['lct']:g} | | | | | | {item['result']} |")
    lines += ["", f"The kept Iso-LCT variant is {iso['name']} (pull-up x{iso['pull_up']:g}, "
              f"pull-down x{iso['pull_down']:g}, LCTs x{iso['lct']:g}), from "
              f"{entry['iso_evaluations']} drawn and extracted evaluations.", ""]

    hot = entry["hot"]
    lines += [f"At ss (3.0 V, 125 C) the state {hot['state']} shows the largest excess of "
              "the Y = 1 variant over its twin. The supply current of that state splits by "
              "mechanism as below for the Y = 1 variant, the variant of this cell's least "
              "product and the twin, in pA, from the operating point outputs of each device.",
              ""]
    lines += ["| Cell | Supply | " + " | ".join(m.capitalize() if m != "gidl" else "GIDL"
                                              for m in MECHANISMS) + " |",
              "|" + "---|" * (len(MECHANISMS) + 2)]
    for name, split in hot["cells"].items():
        parts = split["rails"]["VDD"]
        lines.append(f"| {name} | {pw(split['supply'])} | "
                     + " | ".join(pw(parts.get(m, 0.0)) for m in MECHANISMS) + " |")
    lines += ["", hot_reason(hot, entry["twin"]), ""]
    return lines


def hot_reason(hot, twin):
    """Which mechanism makes each LECTOR variant leak more than its twin."""
    theirs = hot["cells"][twin]["rails"]["VDD"]
    sentences = []
    for name, split in hot["cells"].items():
        if name == twin:
            continue
        ours = split["rails"]["VDD"]
        change = {m: ours.get(m, 0.0) - theirs.get(m, 0.0) for m in MECHANISMS}
        cause = max(change, key=lambda m: (change[m], m))
        words = "GIDL" if cause == "gidl" else cause
        sentences.append(
            f"Against the twin, the junction current of {name} changes by "
            f"{change['junction'] * 1e12:+.3g} pA and its channel current by "
            f"{change['channel'] * 1e12:+.3g} pA, so {words} leakage makes the difference.")
    return " ".join(sentences)


def report(results):
    lines = [
        "<!-- Generated by study/sizing/report.py from the results of study/sizing/run.py. -->",
        "",
        "# Sizing study of the LECTOR cells",
        "",
        "The LECTOR inverter and NAND2 were drawn by the project's placer and router in "
        "every variant below, extracted by `signoff extract` and simulated with the "
        "characteriser's ngspice set-up. Each variant drives four inputs of its plain twin "
        "from a 0.2 ns input edge (20 % to 80 %), at tt (3.3 V, 25 C) and ss (3.0 V, "
        "125 C). Y-LCT variants scale only the two LCTs by Y. Iso-LCT variants scale the "
        "pull-up, the pull-down and the LCTs each by its own factor.",
        "",
    ]
    number = 0
    for base, entry in results["bases"].items():
        number += 1
        lines += base_section(number, base, entry)

    number += 1
    chosen, totals = choose.choose_library_y(
        {base: entry["y_rows"] for base, entry in results["bases"].items()})
    lines += [f"## {number}. Library Y", "",
              "Every LECTOR cell of the library takes one Y. Each Y that leaks less than the "
              "twin in every base cell is scored by the sum, over the base cells, of its "
              "product over that cell's least product. Scores within "
              f"{choose.Y_TIE * 100:g} % of the best count as equal, and the smallest such Y "
              "is taken, because it gives the smallest cell and the least leakage. The "
              "scores are listed below.", "",
              "| Y | Score |", "|---|---|"]
    for value, total in sorted(totals.items()):
        lines.append(f"| {value:g} | {total:.4f} |")
    lines += ["", f"The library's Y is {chosen:g}.", ""]

    number += 1
    lines += [f"## {number}. Saving against the paper", "",
              "The table sets the measured mean-state saving of every variant over its twin "
              f"beside the LECTOR paper's {PAPER_SAVING} %, which was measured in another "
              "process and is context, not a target. A negative saving is a loss.", "",
              "| Cell | Saving tt (%) | Saving ss (%) | Paper (%) |", "|---|---|---|---|"]
    for base, entry in results["bases"].items():
        twin = entry["twin_record"]
        found = list(entry["sweep"].items()) + [(entry["iso"]["name"], entry["iso"])]
        for name, record in found:
            savings = [100 * (1 - record[c]["mean_leakage"] / twin[c]["mean_leakage"])
                       for c in ("tt", "ss")]
            lines.append(f"| {name} | {savings[0]:.1f} | {savings[1]:.1f} | {PAPER_SAVING} |")
    lines += ["", "The plot below sets the mean-state leakage at tt against the worst delay "
              "of every variant and twin.", "", "![leakage against delay](leakage_delay.svg)",
              ""]

    number += 1
    lines += [f"## {number}. Runs", "",
              "The figures come from the runs below, each base cell in its own process as "
              "`make sizing` runs them. A commit marked dirty had changes not yet committed.",
              "",
              "| Command | Commit | Wall time (s) |", "|---|---|---|"]
    for run in results["runs"]:
        lines.append(f"| `{run['command']}` | {run['commit']} | {run['seconds']:.0f} |")
    lines.append("")
    return "\n".join(lines)


def merge(parts):
    """One result set from the runs of each base cell."""
    merged = {"bases": {}, "runs": []}
    for part in parts:
        for base, entry in part["bases"].items():
            if base in merged["bases"]:
                raise ReportError(f"{base} is in two result files")
            merged["bases"][base] = entry
        merged["runs"].append({key: part[key] for key in ("command", "commit", "seconds")})
    if not merged["bases"]:
        raise ReportError("no base cell in the results")
    return merged


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the sizing study report.")
    parser.add_argument("--results", nargs="+", required=True, help="results.json of each run")
    parser.add_argument("--out", default=str(ROOT / "study" / "sizing"))
    args = parser.parse_args(argv)
    try:
        results = merge([json.loads(pathlib.Path(path).read_text()) for path in args.results])
    except (OSError, json.JSONDecodeError, KeyError, ReportError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(args.out)
    (out / "README.md").write_text(report(results))
    (out / "leakage_delay.svg").write_text(plot_svg(results))
    print(f"report: {out / 'README.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
