# Template numbers for the block flow, written as Tcl from rules/template.toml

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from frill import rules  # noqa: E402


def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def variables(template):
    row, metal1, metal2, taps = template["row"], template["metal1"], template["metal2"], template["taps"]
    return {
        "technology_lef": str(rules.expand(template["kit"]["technology_lef"])),
        "site": row["site"],
        "site_width": number(row["site_width"]),
        "row_height": number(row["height"]),
        "metal2_pitch": number(metal2["pitch"]),
        "metal2_offset": number(template.column_x(0)),
        "rail_width": number(metal1["rail_width"]),
        "tap_cell": taps["cell"],
        "tap_pitch": number(taps["pitch_sites"] * row["site_width"]),
    }


def main():
    parser = argparse.ArgumentParser(description="write the block flow's template variables")
    parser.add_argument("output", type=Path)
    parser.add_argument("--template", type=Path)
    arguments = parser.parse_args()
    try:
        template = rules.load(arguments.template)
    except rules.RuleTableError as error:
        sys.exit(f"template.py: {error}")

    lines = [f"# Written by block/parity9/template.py from {template.path.name}; do not edit."]
    lines += [f"set template({name}) {{{value}}}" for name, value in variables(template).items()]
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
