"""Table of a crossings run for doc/crossings.rst, from signoff's report.json and values.csv."""

import csv
import json
import re
import sys
from pathlib import Path

LIMIT = re.compile(r"\((at (?:least|most) [^)]*)\)")
STRETCH = re.compile(r"^stretch row (\S+), (met|missed)\b")


def read_run(folder):
    """Rows in the report's order, each with its limit, status, unit and values by corner."""
    folder = Path(folder)
    report = json.loads((folder / "report.json").read_text())
    rows = {}
    for item in report["checks"]["spec"]["items"]:
        limit = LIMIT.search(item["text"])
        if not limit:
            raise ValueError(f"row {item['name']}: no limit in {item['text']!r}")
        rows[item["name"]] = {"limit": limit.group(1), "status": item["status"], "unit": "", "values": {}}
    # stretch rows gate nothing and are reported as notes
    for note in report["checks"]["spec"].get("notes", []):
        stretch, limit = STRETCH.match(note), LIMIT.search(note)
        if stretch and limit:
            rows[stretch.group(1)] = {"limit": limit.group(1), "status": f"stretch, {stretch.group(2)}", "unit": "",
                                      "values": {}}

    corners = []
    with open(folder / "spec" / "values.csv", newline="") as handle:
        for line in csv.DictReader(handle):
            if line["row"] not in rows:
                raise ValueError(f"values.csv: row {line['row']!r} is not in report.json")
            corner = line["where"].split(",")[0].split()[0]
            if corner not in corners:
                corners.append(corner)
            row = rows[line["row"]]
            row["unit"] = line["unit"]
            row["values"].setdefault(corner, []).append(float(line["value"]))
    if not corners:
        raise ValueError("values.csv holds no figures")
    return corners, rows


def cell(values):
    # a 3sigma row gives mean - 3 sigma and mean + 3 sigma
    if not values:
        return "none"
    if len({f"{value:.4g}" for value in values}) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):+.3g} / {max(values):+.3g}"


def table(corners, rows):
    header = ["Row", "Limit", "Unit"] + corners + ["Status"]
    body = [[name, row["limit"], row["unit"] or "-"] + [cell(row["values"].get(corner, [])) for corner in corners]
            + [row["status"]] for name, row in rows.items()]
    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def text(line):
        return "  ".join(entry.ljust(width) for entry, width in zip(line, widths)).rstrip()

    return "\n".join([rule, text(header), rule] + [text(line) for line in body] + [rule])


def main(argv):
    folder = argv[1] if len(argv) > 1 else "build/signoff/crossings"
    try:
        corners, rows = read_run(folder)
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"crossings_table: {folder}: {error}")
    print(table(corners, rows))


if __name__ == "__main__":
    main(sys.argv)
