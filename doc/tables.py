# ------------------------------------------------------------------
# tables.py
# Block-bench tables for the design notes
# ------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
GAIN = re.compile(r"^gain at ([0-9.]+) V: ([-+0-9.eE]+) dB\s*$")

# bench, figure, label, format
ROWS = {
    "switch": [
        ("switch_ron", "ron_min_ohm", "On-resistance, least (ohm)", "{:.1f}"),
        ("switch_ron", "ron_max_ohm", "On-resistance, most (ohm)", "{:.1f}"),
        ("switch_ron", "gate_boost_min_v", "Boosted gate drive, least (V)", "{:.2f}"),
        ("switch_ron", "turn_on_ns", "Turn-on (ns)", "{:.2f}"),
        ("switch_ron", "stress_max_v", "Largest voltage on a device (V)", "{:.2f}"),
        ("switch_ron", "stress_ratio", "Largest voltage over the supply", "{:.3f}"),
        ("switch_ron", "leakage_off_pa", "Off leakage (pA)", "{:.2f}"),
    ],
    "phase": [
        ("phase_timing", "delay_clk_p2_ns", "clk fall to p2 rise", "{:.2f}"),
        ("phase_timing", "lead_p1e_p1_ns", "p1e lead on p1", "{:.2f}"),
        ("phase_timing", "gap_p1_p2_ns", "Gap p1 fall to p2 rise", "{:.2f}"),
        ("phase_timing", "gap_p2_p1_ns", "Gap p2 fall to p1 rise", "{:.2f}"),
        ("phase_timing", "hold_lead_ns", "hold fall ahead of p2 fall", "{:.2f}"),
        ("phase_timing", "gap_hold_p1_ns", "hold fall to p1 rise", "{:.2f}"),
    ],
    "ota": [
        ("ota_op", "saturation_margin_mv", "Saturation margin, least (mV)", "{:.0f}"),
        ("ota_op", "vfold", "Folding node (V)", "{:.3f}"),
        ("ota_op", "vtop", "Top-source drain (V)", "{:.3f}"),
        ("ota_op", "vtail", "Tail (V)", "{:.3f}"),
        ("ota_gain", "gain_0.55", "Gain at 0.55 V output (dB)", "{:.1f}"),
        ("ota_gain", "gain_0.8", "Gain at 0.80 V output (dB)", "{:.1f}"),
        ("ota_gain", "gain_1.05", "Gain at 1.05 V output (dB)", "{:.1f}"),
    ],
}


class TableError(RuntimeError):
    pass


# ------------------------------------------------------------------
# Figures of one run
# ------------------------------------------------------------------

def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such run log")

    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        match = GAIN.match(line)
        if match:
            figures[f"gain_{float(match.group(1)):g}"] = float(match.group(2))
    return figures


# ------------------------------------------------------------------
# Table
# ------------------------------------------------------------------

def table(rows, corners, runs, heading):
    cells = [[heading] + list(corners)]
    for bench, figure, label, form in rows:
        line = [label]
        for corner in corners:
            figures = runs[bench, corner]
            if figure not in figures:
                raise TableError(f"{bench} at {corner} printed no {figure}")
            line.append(form.format(figures[figure]))
        cells.append(line)

    widths = [max(len(row[column]) for row in cells) for column in range(len(cells[0]))]
    rule = " ".join("=" * width for width in widths)
    text = [rule, " ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    for row in cells[1:]:
        text.append(" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    text.append(rule)
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="block-bench tables from signoff sim runs")
    parser.add_argument("runs", help="the spec folder of a signoff sim run")
    parser.add_argument("corners", help="corners, with commas between them")
    parser.add_argument("output", help="folder for the .rst tables")
    parser.add_argument("--source", required=True, help="the run, named in each table's header comment")
    args = parser.parse_args(argv)

    corners = args.corners.split(",")
    output = Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    for name, rows in ROWS.items():
        runs = {}
        for bench in {row[0] for row in rows}:
            for corner in corners:
                runs[bench, corner] = read_log(Path(args.runs) / bench / corner / "run.log")
        heading = "Figure (ns)" if name == "phase" else "Figure"
        header = (f".. Written by doc/tables.py from {args.source}; do not edit.\n\n")
        (output / f"{name}.rst").write_text(header + table(rows, corners, runs, heading))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
