import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from records import CORNERS, RecordError, bench_figures, read_values, spread  # noqa: E402

HEADER = ".. Written by doc/datasheet.py from {run}. Do not edit.\n\n"

# Rows judged on the model, and the one that is an estimate from .noise
MODEL_ROWS = ("model", "model_tt", "model_shipped", "model_f_low", "model_f_high")
ESTIMATE_ROWS = ("jitter",)

MODEL_FIGURES = (
    ("f_error_pct", "Largest model error over the check controls", "%"),
    ("r_degeneration_kohm", "Degeneration of the control device", "kOhm"),
    ("v_threshold_v", "Threshold of the control device", "V"),
    ("v_reference_v", "Reference (copy device's gate)", "V"),
    ("i_floor_tail_ua", "Tail current at the floor", "uA"),
    ("tail_gain_ua", "Tail current at 10 uA of difference, above the floor", "uA"),
    ("v_load_threshold_v", "Swing law offset", "V"),
    ("c_node_ff", "Stage capacitance", "fF"),
    ("c_swing_ff_per_v", "Rise of the capacitance with swing", "fF/V"),
    ("t_offset_ps", "Stage delay offset", "ps"),
    ("law_error_pct", "Tail law against the block sweep, largest error", "%"),
    ("model_control_1g2_v", "Model's control for 1.2 GHz", "V"),
    ("model_supply_df_pct", "Model's shift from 1.08 to 1.32 V at 1.2 GHz", "%"),
    ("ramp_df_pct", "Model's deviation over a 10 us supply ramp with ripple", "%"),
)

NOISE_FIGURES = (
    ("vctrl_v", "Control found for 1.2 GHz", "V"),
    ("slope_v_per_ns", "Edge slope at the crossing", "V/ns"),
    ("stage_noise_uv", "Integrated noise of one stage", "uV rms"),
    ("edge_jitter_fs", "Jitter of one edge", "fs rms"),
    ("period_jitter_fs", "Period jitter (estimate)", "fs rms"),
)

BLOCKS = (("idd_core_ua", "Ring and replica (vco_core)"), ("idd_converter_ua", "Converter (vco_d2s)"),
          ("idd_bias_ua", "Bias path (vco_bias)"), ("idd_ota_ua", "Replica OTA (vco_ota)"),
          ("idd_start_ua", "Start circuit (vco_start)"))


class DatasheetError(Exception):
    pass


def rows_of(configuration):
    """The [[spec]] rows of a configuration and of the limits it includes, in order, by name."""
    path = ROOT / configuration
    try:
        data = tomllib.loads(path.read_text())
        rows = list(data.get("spec", []))
        if "include" in data:
            rows = list(tomllib.loads((ROOT / data["include"]).read_text()).get("spec", [])) + rows
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    return {row["name"]: row for row in rows}


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) if parts else "none (printed only)"


def number(value):
    return "" if value is None else f"{value:.4g}"


def source_of(configuration, name):
    if configuration.endswith("vco_core.toml"):
        return "extracted"
    if name in MODEL_ROWS:
        return "model"
    if name in ESTIMATE_ROWS:
        return "extracted core, estimate"
    return "extracted core"


def table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + lines:
        out.append("   * - " + row[0])
        out += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(out) + "\n"


def rows_table(values_by_configuration):
    lines = []
    for configuration, values_path in values_by_configuration:
        rows = rows_of(configuration)
        values, units = read_values(values_path)
        for name, row in rows.items():
            entries = values.get(name)
            about = row.get("about", name) + (" (stretch)" if row.get("stretch") else "")
            if not entries:
                lines.append([about, limit_text(row), "", "", "", row.get("unit", ""), "not measured", ""])
                continue
            (low_where, low), typical, (high_where, high) = spread(entries)
            lines.append([about, limit_text(row), number(low), number(typical), number(high),
                          units.get(name) or row.get("unit", ""), source_of(configuration, name),
                          f"{low_where} / {high_where}"])
    header = ["Row", "Limit", "Least", "Typical (tt)", "Greatest", "Unit", "From", "Where least / greatest"]
    return table(header, lines)


def per_corner_table(run, bench, figures, corners=CORNERS):
    found = {corner: bench_figures(run, bench, corner) for corner in corners}
    lines = []
    for key, label, unit in figures:
        missing = [corner for corner in corners if key not in found[corner]]
        if missing:
            raise DatasheetError(f"bench {bench}: no {key} at {', '.join(missing)}")
        lines.append([label, unit] + [f"{found[corner][key]:.4g}" for corner in corners])
    return table(["Figure", "Unit", *corners], lines)


def current_table(run):
    found = bench_figures(run, "power", "tt")
    lines = []
    for key, label in BLOCKS:
        if key not in found:
            raise DatasheetError(f"bench power: no {key} at tt")
        lines.append([label, f"{found[key]:.1f}"])
    for key in ("idd_blocks_ma", "idd_ma", "f_ghz", "vctrl_v"):
        if key not in found:
            raise DatasheetError(f"bench power: no {key} at tt")
    lines.append(["Sum of the blocks", f"{1e3 * found['idd_blocks_ma']:.1f}"])
    lines.append(["VDD current of the whole VCO (row idd)", f"{1e3 * found['idd_ma']:.1f}"])
    return table(["Block", "Current (uA)"], lines), found


def main(argv):
    parser = argparse.ArgumentParser(description="Writes the datasheet tables into doc/tables from a finished CI run.")
    parser.add_argument("--run", default="build/signoff/vco", help="run folder of signoff/vco.toml")
    parser.add_argument("--values", default="build/signoff/vco/spec/values.csv")
    parser.add_argument("--core-values", default="build/signoff/vco_core/spec/values.csv")
    parser.add_argument("--name", required=True, help="the run, as the tables name it")
    parser.add_argument("--out", default=str(ROOT / "doc/tables"))
    options = parser.parse_args(argv)
    try:
        tables = {
            "rows.rst": rows_table([("signoff/vco.toml", options.values), ("signoff/vco_core.toml", options.core_values)]),
            "model.rst": per_corner_table(options.run, "model", MODEL_FIGURES),
            "noise.rst": per_corner_table(options.run, "noise", NOISE_FIGURES),
        }
        current, power = current_table(options.run)
        tables["current.rst"] = current
    except (RecordError, DatasheetError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in tables.items():
        (out / name).write_text(HEADER.format(run=options.name) + text)
    print(f"wrote {', '.join(sorted(tables))} in {out}; power at tt: {power['f_ghz']:.4g} GHz at {power['vctrl_v']:.4g} V")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
