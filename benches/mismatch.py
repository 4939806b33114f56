import re
import statistics
import sys
from pathlib import Path

SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<number>\d+)$")
FIGURE = re.compile(r"(?m)^(?P<name>vctrl_v|f_ghz|duty_pct)\s*=\s*(?P<value>\S+)\s*$")
LIMITS = (47.0, 53.0)


class RecordError(Exception):
    pass


def read_sample(folder):
    """(figures, note) of one sample folder. A sample without duty_pct gets the reason as its note."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        return {}, "no command.log, the run did not finish"
    text = log.read_text()
    figures = {}
    for match in FIGURE.finditer(text):
        try:
            figures[match["name"]] = float(match["value"])
        except ValueError:
            return {}, f"garbled figure {match['name']} = {match['value']}"
    if "duty_pct" in figures:
        low, high = LIMITS
        return figures, "" if low <= figures["duty_pct"] <= high else "outside 47 to 53%"
    reasons = [line.lstrip("# ").strip() for line in text.splitlines() if line.startswith("#") and "no figure" in line]
    reasons += [line.strip() for line in text.splitlines() if "failed" in line]
    return {}, reasons[-1] if reasons else "no duty_pct printed"


def collect(*roots, samples=None):
    """Samples under the roots (each the bench folder of a sampled run), sorted by corner and number.

    With samples given, each corner of each root must hold exactly that many sample folders.
    """
    rows = []
    for root in roots:
        found = [folder for folder in Path(root).iterdir() if folder.is_dir() and SAMPLE.match(folder.name)] \
            if Path(root).is_dir() else []
        if not found:
            raise RecordError(f"{root}: no sample folders")
        counts = {}
        for folder in found:
            match = SAMPLE.match(folder.name)
            counts[match["corner"]] = counts.get(match["corner"], 0) + 1
            figures, note = read_sample(folder)
            rows.append((match["corner"], int(match["number"]), figures, note))
        short = {corner: count for corner, count in counts.items() if samples is not None and count != samples}
        if short:
            raise RecordError(f"{root}: " + ", ".join(f"{count} samples of {corner}" for corner, count in sorted(short.items()))
                              + f", where {samples} were asked for")
    return sorted(rows, key=lambda row: (row[0], row[1]))


def summary(rows, corner):
    values = [figures["duty_pct"] for name, _, figures, _ in rows if name == corner and "duty_pct" in figures]
    count = sum(1 for name, *_ in rows if name == corner)
    if not values:
        return {"corner": corner, "samples": count, "measured": 0}
    low, high = LIMITS
    return {
        "corner": corner, "samples": count, "measured": len(values),
        "least": min(values), "greatest": max(values), "mean": statistics.fmean(values),
        "sigma": statistics.stdev(values) if len(values) > 1 else 0.0,
        "outside": sum(1 for value in values if not low <= value <= high),
    }


def record(rows, run):
    lines = [f"Duty cycle of clk_out at 1.6 GHz under mismatch, core extracted, other blocks schematic, {run}",
             "Written by make duty-mismatch with benches/mismatch.py.", ""]
    lines.append(f"{'corner':<10}{'sample':>7}{'vctrl_v':>10}{'f_ghz':>9}{'duty_pct':>10}  note")
    for corner, number, figures, note in rows:
        cells = [f"{figures[name]:.4f}" if name in figures else "-" for name in ("vctrl_v", "f_ghz", "duty_pct")]
        lines.append(f"{corner:<10}{number:>7}{cells[0]:>10}{cells[1]:>9}{cells[2]:>10}  {note}".rstrip())
    lines.append("")
    for corner in sorted({row[0] for row in rows}):
        found = summary(rows, corner)
        if not found["measured"]:
            lines.append(f"{corner}: {found['samples']} samples, none gave a duty cycle")
            continue
        lines.append(f"{corner}: {found['measured']} of {found['samples']} samples gave a duty cycle, "
                     f"{found['least']:.2f} to {found['greatest']:.2f}%, mean {found['mean']:.2f}%, "
                     f"sigma {found['sigma']:.2f}%, {found['outside']} outside 47 to 53%")
    return "\n".join(lines) + "\n"


def main(argv):
    arguments = argv[1:]
    if len(arguments) < 4 or arguments[0] != "--samples" or not arguments[1].isdigit():
        print("usage: mismatch.py --samples N RUN_LABEL BENCH_FOLDER...", file=sys.stderr)
        return 2
    try:
        rows = collect(*arguments[3:], samples=int(arguments[1]))
    except RecordError as error:
        print(f"mismatch.py: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(record(rows, arguments[2]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
