"""The datasheet's table of electrical characteristics, from a sign-off run's values.csv files."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

from mintx.window import CODES, CORNERS, printed_figures, stage_delay, sweep

CONFIGS = {"mintx": "signoff/mintx.toml", "mintx_core": "signoff/mintx_core.toml"}
MODEL_ROWS = ("model_psd", "model_agreement", "model_agreement_neg")
LOGIC_SOURCES = {"logic_bench": "mintx_mod RTL around the model, Verilator",
                 "logic_reset": "RTL and synthesised netlist, Icarus"}
FLOW_ROWS = ("logic_setup_slow", "logic_hold_slow", "logic_setup_fast", "logic_hold_fast", "logic_routing")
PENDING = "signoff/pending"


def rows_of(config):
    """Every [[spec]] row of a configuration and of the files it includes, in order."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    for included in [data.get("include")] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += rows_of(included)
    return rows + data.get("spec", [])


def read_values(path):
    values = {}
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            values.setdefault(record["row"], []).append((record["where"], float(record["value"]), record["netlist"]))
    return values


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def number(value):
    return f"{value:.4g}"


def source(name, config, netlists):
    if name in MODEL_ROWS:
        return "model, parameters from the extracted core"
    if name in LOGIC_SOURCES:
        return LOGIC_SOURCES[name]
    if name in FLOW_ROWS:
        return "routed mintx_mod, OpenSTA"
    if config == "mintx_core":
        return "core extracted"
    if "layout" in netlists:
        return "core extracted"
    return "whole circuit, core extracted"


def status(row, values):
    low, high = row.get("min"), row.get("max")
    inside = all((low is None or value >= low) and (high is None or value <= high) for value in values)
    verdict = "met" if inside else "missed"
    return f"{verdict} (stretch)" if row.get("stretch") else verdict


def printed(folder):
    figures = printed_figures(folder)
    if not figures:
        raise ValueError(f"{folder} holds no printed figures")
    return figures


def list_table(title, header, rows, note, widths=None):
    out = [title, "-" * len(title), "", note, "", ".. list-table::", "   :header-rows: 1"]
    out += [f"   :widths: {widths}", ""] if widths else [""]
    for cells in [header] + rows:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(out) + "\n"


def by_corner(run, bench, names, digits):
    figures = {corner: printed(Path(run) / "mintx" / "spec" / bench / corner) for corner in CORNERS}
    rows = []
    for name in names:
        missing = [corner for corner in CORNERS if name not in figures[corner]]
        if missing:
            raise KeyError(f"{bench} printed no {name} at {', '.join(missing)}")
        rows.append([name] + [f"{figures[corner][name]:.{digits}f}" for corner in CORNERS])
    return rows


def model_section(run):
    names = ["psd_max_dbm_mhz", "psd_max_ghz", "psd_margin_db", "mask_margin_db", "mask_worst_ghz",
             "fpk_model_ghz", "fpk_transistor_ghz", "fpk_error_pct", "vpp_model_mv", "vpp_transistor_mv",
             "r_out_ohm", "c_out_ff", "lobe_fit_error_pct"]
    names += [f"lobe_{lobe}_{field}" for lobe in "abcd" for field in ("delay_ps", "rise_ps", "fall_ps", "amp_ma", "shape")]
    names += ["fpk_model_neg_ghz", "fpk_transistor_neg_ghz", "fpk_error_neg_pct", "vpp_model_neg_mv",
              "vpp_transistor_neg_mv"]
    names += [f"lobe_neg_{lobe}_{field}" for lobe in "abcd"
              for field in ("delay_ps", "rise_ps", "fall_ps", "amp_ma", "shape")]
    names += [f"line_{ghz}ghz_dbm" for ghz in range(1, 13)]
    return list_table("Model figures", ["figure"] + list(CORNERS), by_corner(run, "model", names, 3),
                      "Printed by the model bench. The mask margin is against the indoor UWB emission mask, "
                      "and the lines at multiples of 1 GHz are the mean pulse's, recorded and not bound. "
                      "Lobes a to d are in time order, lobe_ for the positive pulse and lobe_neg_ for the "
                      "negative one.")


def modulator_section(run):
    rows = []
    for bench in ("flow", "logic", "reset"):
        figures = printed(Path(run) / "mintx" / "spec" / bench / "tt")
        rows += [[bench, name, f"{value:.4g}"] for name, value in figures.items()]
    return list_table("Modulator figures", ["bench", "figure", "value"], rows,
                      "Printed by the flow bench (the routed mintx_mod, OpenSTA at each Liberty corner alone), "
                      "the logic bench (mintx_mod around the model) and the reset bench (Icarus). None of them "
                      "depends on the analog corner.")


def jitter_section(run):
    names = [name for name in printed(Path(run) / "mintx" / "spec" / "jitter" / "tt") if name.startswith("part_")]
    return list_table("Jitter parts", ["part (ps rms)"] + list(CORNERS),
                      by_corner(run, "jitter", ["jitter_rms_ps"] + names, 4),
                      "Printed by the jitter bench: each stage's .noise at its switching point over its edge "
                      "slew, and the share of its bias nodes, summed in power.")


def energy_section(run):
    whole = printed(Path(run) / "mintx" / "spec" / "energy" / "tt")
    bpsk = printed(Path(run) / "mintx" / "spec" / "energy_bpsk" / "tt")
    core = printed(Path(run) / "mintx" / "spec" / "core" / "tt")
    rows = [["whole circuit, energy per pulse", f"{whole['energy_pj']:.3f}"],
            ["standing current (bias, references, replicas, idle output devices)", f"{whole['static_pj']:.3f}"],
            ["switching", f"{whole['switching_pj']:.3f}"],
            ["whole circuit, BPSK stream, energy per pulse", f"{bpsk['energy_bpsk_pj']:.3f}"],
            ["mintx_core alone on its bench, energy per pulse", f"{core['energy_pj']:.3f}"]]
    return list_table("Energy parts", ["part at tt", "pJ"], rows,
                      "From the energy bench (a stream of ones at 1 Gb/s, bench bias included), the energy_bpsk "
                      "bench (16 BPSK bits of both polarities) and the core bench.")


def skew_section(run):
    folders = sorted((Path(run) / "mintx" / "spec" / "skew").glob("tt_sample_*"),
                     key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    if len(folders) != 30:
        raise ValueError(f"{len(folders)} skew samples found, 30 expected")
    rows = []
    for folder in folders:
        figures = printed(folder)
        rows.append([folder.name.rsplit("_", 1)[1], f"{figures['skew_ps']:.3f}", f"{figures['skew_untrimmed_ps']:.3f}",
                     f"{figures['skew_pos_ps']:.3f}", f"{figures['skew_neg_ps']:.3f}",
                     f"{int(figures['code_n']):03b}", f"{int(figures['code_p']):03b}",
                     f"{figures['tau_n_ps']:.2f}", f"{figures['tau_p_ps']:.2f}"])
    header = ["seed", "skew (ps)", "untrimmed (ps)", "positive (ps)", "negative (ps)", "code N", "code P",
              "tau N (ps)", "tau P (ps)"]
    return list_table("Skew samples", header, rows,
                      "Printed by the skew bench, one mismatch seed a sample at tt. The skew and untrimmed columns "
                      "are the worse polarity's, and each polarity is at its own line's best code.")


def trim_section(window):
    rows = []
    taus = {corner: [stage_delay(row) for row in sweep(window, "dline", corner)] for corner in CORNERS}
    for code in CODES:
        rows.append([f"{code:03b}"] + [f"{taus[corner][code]:.1f}" for corner in CORNERS])
    return list_table("Stage delay by trim code", ["code"] + [f"{corner} (ps)" for corner in CORNERS], rows,
                      "Printed by the dline bench in the trim sweep, the mean of the two lines, schematic.")


def pending_keys(path=PENDING):
    return {line.split()[0] for line in Path(path).read_text().splitlines() if line.strip()}


def table(run, label):
    lines = []
    pending = pending_keys()
    for config, path in CONFIGS.items():
        values_file = Path(run) / config / "spec" / "values.csv"
        if not values_file.is_file():
            raise FileNotFoundError(f"{values_file} is missing")
        values = read_values(values_file)
        for row in rows_of(path):
            name = row["name"]
            if name not in values:
                # a row whose part is not built yet has no figure; any other missing figure is an error
                if f"{config}:spec:{name}" not in pending:
                    raise KeyError(f"row {name} has no value in {values_file}")
                lines.append([name, row.get("about", ""), limit_text(row), "", "", "", row.get("unit", ""),
                              "none", "not built, pending"])
                continue
            found = values[name]
            numbers = [value for _, value, _ in found]
            by_corner = {where: value for where, value, _ in found}
            if row.get("samples"):
                typical = "mean ± 3σ"
            else:
                typical = number(by_corner["tt"]) if "tt" in by_corner else ""
            low, high = number(min(numbers)), number(max(numbers))
            netlists = {netlist for _, _, netlist in found}
            lines.append([name, row.get("about", ""), limit_text(row), low, typical, high, row.get("unit", ""),
                          source(name, config, netlists), status(row, numbers)])

    header = ["row", "condition", "limit", "min", "typ (tt)", "max", "unit", "source", "status"]
    note = (f"Written by ``python3 -m mintx.characteristics`` from {label}. Min and max are over tt, slow and fast,\n"
            "each at its own trim code, except where a row names one corner or its samples.")
    return list_table("Electrical characteristics", header, lines, note, widths="14 34 9 8 8 8 7 14 8")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mintx.characteristics")
    parser.add_argument("run", type=Path, help="the sign-off run's folder (build/signoff)")
    parser.add_argument("output", type=Path)
    parser.add_argument("--label", required=True, help="the run, named in the table's heading")
    parser.add_argument("--window", type=Path, required=True, help="the trim sweep's folder (build/window)")
    parser.add_argument("--window-label", required=True, help="the trim sweep, named in its note")
    args = parser.parse_args(argv)
    try:
        trim = trim_section(args.window).replace("in the trim sweep,", f"in the trim sweep ({args.window_label}),")
        sections = [table(args.run, args.label), model_section(args.run), modulator_section(args.run),
                    energy_section(args.run),
                    jitter_section(args.run), skew_section(args.run), trim]
        header = f".. written by python3 -m mintx.characteristics from {args.label}; do not edit\n\n"
        args.output.write_text(header + "\n\n".join(sections))
    except (OSError, KeyError, ValueError) as err:
        sys.exit(f"characteristics: {err}")


if __name__ == "__main__":
    main()
