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

from char import temperature                              # noqa: E402
from study.sizing import choose, decompose, measure, plot, variants     # noqa: E402

PAPER_SAVING = 79.4               # %, the LECTOR paper's reduction, context only
MECHANISMS = ("channel", "junction", "gidl", "gate", "gmin")
OTHER_POINTS = (("ss", -40.0), ("ss", 25.0), ("ss", 125.0), ("ff", 25.0), ("ff", 125.0))


class ReportError(ValueError):
    pass


# --------------------------------------------------------------- figures ---

def ps(value):
    return f"{value * 1e12:.0f}"


def pw(value):
    picowatts = value * 1e12
    if abs(picowatts) < 1e-4:
        return "0"
    return f"{picowatts:.0f}" if abs(picowatts) >= 1000 else f"{picowatts:.3g}"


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


# ------------------------------------------------------------------ plots ---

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


def library_variant(entry, library_y):
    for name, record in entry["sweep"].items():
        if record["y"] == library_y:
            return name, record
    raise ReportError(f"no variant at the library's Y = {library_y:g}")


def temperature_svg(base, entry, library_y):
    """Mean-state leakage at tt against temperature, kit cell at 1.2 V beside."""
    name, record = library_variant(entry, library_y)
    iso = entry["iso"]
    kit = entry["kit"]
    lines = [(f"{name} (Y = {library_y:g})", choose.tt_means(record)),
             (f"{iso['name']} (Iso-LCT)", choose.tt_means(iso)),
             (f"{entry['twin']} (twin)", choose.tt_means(entry["twin_record"])),
             (f"{kit['cell']} at {kit['vdd']:g} V",
              {float(key): value for key, value in kit["mean_leakage"].items()})]
    series = [(label, [(value, means[value] * 1e12, "") for value in sorted(means)])
              for label, means in lines]
    return plot.svg(series, "temperature (C)", "mean-state leakage (pW)",
                    f"Leakage against temperature of the {base} cells at tt", joined=True)


# ---------------------------------------------------------- temperature ---

def point_mean(record, name, value):
    try:
        return record["temperature"][name][f"{value:g}"]["mean_leakage"]
    except KeyError:
        raise ReportError(f"no leakage at {name} {value:g} C") from None


def crossing_of(record, twin):
    """Crossing temperature at tt and the state of the hot loss at 125 C."""
    try:
        ratios = temperature.ratios(choose.tt_means(record), choose.tt_means(twin))
        found = temperature.crossing(list(ratios), list(ratios.values()))
        hot = temperature.hot_state(
            {row["state"]: row["power"] for row in record["temperature"]["tt"]["125"]["leakage"]},
            {row["state"]: row["power"] for row in twin["temperature"]["tt"]["125"]["leakage"]})
    except (temperature.TemperatureError, KeyError) as error:
        raise ReportError(f"leakage over temperature: {error}") from None
    return ratios, found, hot


def crossing_text(found):
    return "none in range" if found is None else f"{found:.0f}"


def temperature_section(entry):
    twin = entry["twin_record"]
    kit = entry["kit"]
    cells = list(entry["sweep"].items()) + [(entry["iso"]["name"], entry["iso"])]
    temperatures = [float(value) for value in temperature.TEMPERATURES]
    heads = " | ".join(f"{value:g} C" for value in temperatures)
    rule = "|" + "---|" * (len(temperatures) + 1)

    lines = ["The mean-state leakage at tt (3.3 V) of the twin and of every variant is listed "
             f"below in pW against temperature, beside the nearest kit cell {kit['cell']} at "
             f"its own {kit['vdd']:g} V. Each figure is the mean of one DC operating point "
             "per input state.", "", f"| Cell | {heads} |", rule]
    lines.append(f"| {kit['cell']} | " + " | ".join(
        pw(kit["mean_leakage"][f"{value:g}"]) for value in temperatures) + " |")
    for name, record in [(entry["twin"], twin)] + cells:
        lines.append(f"| {name} | " + " | ".join(
            pw(point_mean(record, "tt", value)) for value in temperatures) + " |")
    lines.append("")

    lines += ["Each variant's ratio to the twin is listed below. The crossing is the "
              "temperature at which the ratio passes 1, with its log interpolated linearly "
              "in temperature, and the hot state is the input state whose leakage exceeds "
              "the twin's most at 125 C.", "",
              f"| Cell | {heads} | Crossing (C) | Hot state |", rule + "---|---|"]
    for name, record in cells:
        ratios, found, hot = crossing_of(record, twin)
        lines.append(f"| {name} | " + " | ".join(f"{ratios[value]:.3f}" for value in temperatures)
                     + f" | {crossing_text(found)} | {hot} |")
    lines.append("")

    heads = " | ".join(f"{name} {value:g} C" for name, value in OTHER_POINTS)
    lines += [f"The same ratio at ss ({measure.sweep_corners()[('ss', 25.0)].vdd:g} V) and ff "
              f"({measure.FF_VDD:g} V) is listed below.", "", f"| Cell | {heads} |",
              "|" + "---|" * (len(OTHER_POINTS) + 1)]
    for name, record in cells:
        lines.append(f"| {name} | " + " | ".join(
            f"{point_mean(record, *point) / point_mean(twin, *point):.3f}"
            for point in OTHER_POINTS) + " |")
    lines.append("")
    return lines


# ------------------------------------------------------------ hot split ---

def junction_total(split):
    return sum(split["junctions"]["VDD"].values())


def hot_reason(name, ours, theirs):
    """Which mechanism makes a LECTOR variant leak more than its twin."""
    change = {m: ours["rails"]["VDD"].get(m, 0.0) - theirs["rails"]["VDD"].get(m, 0.0)
              for m in MECHANISMS}
    cause = max(change, key=lambda m: (change[m], m))
    words = "GIDL" if cause == "gidl" else cause
    parts = {component: ours["junctions"]["VDD"][component]
             - theirs["junctions"]["VDD"][component] for component in decompose.JUNCTIONS}
    component = max(parts, key=lambda c: (parts[c], c))
    text = (f"Against the twin, the junction current of {name} changes by "
            f"{change['junction'] * 1e12:+.3g} pA and its channel current by "
            f"{change['channel'] * 1e12:+.3g} pA, so {words} leakage makes the difference")
    if cause == "junction":
        text += (f", most of it at the "
                 f"{decompose.JUNCTION_HEADINGS[component].lower()} of the diffusions")
    return text + "."


def split_cells(split):
    vdd = split["rails"]["VDD"]
    junctions = split["junctions"]["VDD"]
    return ([pw(split["supply"]), pw(vdd["channel"])]
            + [pw(junctions[component]) for component in decompose.JUNCTIONS]
            + [pw(vdd["gidl"]), pw(vdd["gate"]), pw(vdd["gmin"])])


SPLIT_HEAD = ("| Cell | State | Supply | Channel | Junction, bottom | Junction, STI edge "
              "| Junction, gate edge | GIDL | Gate | Gmin |")


def hot_section(entry, library_y):
    lines = []
    chosen, _ = library_variant(entry, library_y)
    for label, rows in entry["hot"].items():
        name, value = label.split()
        corner = measure.sweep_corners()[(name, float(value))]
        lines += [f"At {name} ({corner.vdd:g} V, {corner.temp:g} C) each variant is taken in "
                  "the state where its leakage exceeds the twin's most, or falls short of it "
                  "least. Its supply current splits "
                  "by mechanism as below, in pA, from the operating-point outputs of each "
                  "device, with the twin in the same state.", "", SPLIT_HEAD,
                  "|" + "---|" * (SPLIT_HEAD.count("|") - 1)]
        twins = {}
        for cell, row in rows.items():
            lines.append(f"| {cell} | {row['state']} | " + " | ".join(split_cells(row["cell"]))
                         + " |")
            twins.setdefault(row["state"], row["twin"])
        for state, split in twins.items():
            lines.append(f"| {entry['twin']} | {state} | " + " | ".join(split_cells(split))
                         + " |")
        reasons = [hot_reason(cell, rows[cell]["cell"], rows[cell]["twin"])
                   for cell in (chosen, entry["iso"]["name"])]
        lines += ["", " ".join(reasons), ""]
    return lines


# --------------------------------------------------------------- report ---

def base_section(number, base, entry, library_y):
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

    lines += temperature_section(entry)

    low, high = choose.RULE_RANGE
    lines += ["The product is the mean leakage times the worst delay at tt and 25 C. A Y "
              f"counts only where its mean-state ratio stays at or below 1 from {low:g} C to "
              f"{high:g} C at tt. The rows of each Y are listed below.", ""]
    lines += [f"| Y | Leakage tt (pW) | Product (pW ns) | Worst ratio {low:g} to {high:g} C "
              "| In range |", "|---|---|---|---|---|"]
    for item in entry["y_rows"]:
        lines.append(f"| {item['y']:g} | {pw(item['leakage'])} | "
                     f"{item['product'] * 1e21:.3g} | {item['worst_ratio']:.3f} | "
                     f"{'yes' if item['in_range'] else 'no'} |")
    own = entry["chosen_y"]
    lines += ["", "No Y of this cell stays at or below its twin over the range." if own is None
              else f"The least product of this cell alone within the range is at Y = {own:g}.",
              ""]

    lines += ["The Iso-LCT search tried the LCT factors below. For each, the smallest "
              "pull-up factor that brings the rising delay within "
              f"{(choose.ISO_TARGET - 1) * 100:.0f} % of the twin's was found, then the "
              "smallest pull-down factor for the falling delay, on a "
              f"{choose.FACTOR_STEP:g} grid. The search aims at "
              f"{(choose.ISO_TARGET - 1) * 100:.0f} % so that the signed-off limit of "
              f"{(choose.ISO_LIMIT - 1) * 100:.0f} % keeps a margin.", ""]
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

    lines += hot_section(entry, library_y)
    lines += [f"![leakage against temperature](leakage_temperature_{base}.svg)", ""]
    return lines


def report(results):
    chosen = choose.choose_library_y(
        {base: entry["y_rows"] for base, entry in results["bases"].items()})
    library_y = chosen["y"]
    lines = [
        "<!-- Generated by study/sizing/report.py from the results of study/sizing/run.py. -->",
        "",
        "# Sizing study of the LECTOR cells",
        "",
        "The LECTOR inverter and NAND2 were drawn by the project's placer and router in "
        "every variant below, extracted by `signoff extract` and simulated with the "
        "characteriser's ngspice set-up. Each variant drives four inputs of its plain twin "
        "from a 0.2 ns input edge (20 % to 80 %), at tt (3.3 V, 25 C) and ss (3.0 V, "
        "125 C). Y-LCT variants scale only the two LCTs by Y, and an LCT is never narrower "
        f"than {variants.LCT_MIN_WIDTH:.2f} um. Iso-LCT variants scale the pull-up, the "
        "pull-down and the LCTs each by its own factor. The leakage of every input state of "
        "every variant and twin is also taken by DC operating point at tt from "
        f"{temperature.TEMPERATURES[0]} C to {temperature.TEMPERATURES[-1]} C, at ss and "
        f"at ff ({measure.FF_VDD:g} V).",
        "",
    ]
    number = 0
    for base, entry in results["bases"].items():
        number += 1
        lines += base_section(number, base, entry, library_y)

    number += 1
    low, high = choose.RULE_RANGE
    lines += [f"## {number}. Library Y", "",
              "Every LECTOR cell of the library takes one Y. Only a Y whose mean-state "
              "leakage stays at or below the twin's at tt from "
              f"{low:g} C to {high:g} C in every base cell counts, because always-on logic "
              "beside RF and analog blocks runs warm. Each such Y is scored by the sum, over "
              "the base cells, of its leakage-delay product at tt and 25 C over that cell's "
              "least product among such Ys. Scores within "
              f"{choose.Y_TIE * 100:g} % of the best count as equal, and the smallest such Y "
              "is taken, because it gives the smallest cell and the least leakage. The "
              "worst ratio over the range and the score of each Y are listed below.", "",
              "| Y | Worst ratio | Score |", "|---|---|---|"]
    for value in sorted(chosen["worst"]):
        score = chosen["scores"].get(value)
        lines.append(f"| {value:g} | {chosen['worst'][value]:.3f} | "
                     f"{'' if score is None else f'{score:.4f}'} |")
    if chosen["met"]:
        lines += ["", f"The library's Y is {library_y:g}.", ""]
    else:
        lines += ["", f"No Y meets the rule. The library keeps Y = {library_y:g}, the lowest "
                  f"worst ratio over the range ({chosen['worst'][library_y]:.3f}), and the "
                  "specification row leak_ratio_hot stays open with that value.", ""]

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
              f"`make sizing` runs them, all on commit {results['commit']}.", "",
              "| Command | Wall time (s) |", "|---|---|"]
    for run in results["runs"]:
        lines.append(f"| `{run['command']}` | {run['seconds']:.0f} |")
    lines.append("")
    return "\n".join(lines)


def merge(parts):
    """One result set from the runs of each base cell, all on one clean commit."""
    merged = {"bases": {}, "runs": []}
    commits = set()
    for part in parts:
        for base, entry in part["bases"].items():
            if base in merged["bases"]:
                raise ReportError(f"{base} is in two result files")
            merged["bases"][base] = entry
        merged["runs"].append({key: part[key] for key in ("command", "commit", "seconds")})
        commits.add(part["commit"])
    if not merged["bases"]:
        raise ReportError("no base cell in the results")
    if len(commits) != 1:
        raise ReportError(f"the runs come from several commits: {', '.join(sorted(commits))}")
    commit = commits.pop()
    if commit.endswith("-dirty") or commit == "unknown":
        raise ReportError(f"commit {commit} is not a clean commit")
    merged["commit"] = commit
    return merged


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the sizing study report.")
    parser.add_argument("--results", nargs="+", required=True, help="results.json of each run")
    parser.add_argument("--out", default=str(ROOT / "study" / "sizing"))
    args = parser.parse_args(argv)
    try:
        results = merge([json.loads(pathlib.Path(path).read_text()) for path in args.results])
        text = report(results)
        library_y = choose.choose_library_y(
            {base: entry["y_rows"] for base, entry in results["bases"].items()})["y"]
        plots = {"leakage_delay.svg": plot_svg(results)}
        for base, entry in results["bases"].items():
            plots[f"leakage_temperature_{base}.svg"] = temperature_svg(base, entry, library_y)
    except (OSError, json.JSONDecodeError, KeyError, ReportError, choose.ChooseError,
            plot.PlotError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(args.out)
    (out / "README.md").write_text(text)
    for name, content in plots.items():
        (out / name).write_text(content)
    print(f"report: {out / 'README.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
