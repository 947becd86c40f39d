#!/usr/bin/env python3
"""Writes the README's table of results from a whole sign-off run's report.

    python3 docs/results.py build/signoff/sustep/report.json [words that name the run]

Every row of the specification (and the project's own rows) with its figure, limit and value at each corner, as
signoff measured them, and whether it is met; the run's verdict last. The table goes between the markers
<!-- results:begin --> and <!-- results:end --> of README.md.
"""
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Where each bench's figures come from (every block is a schematic with wire estimates; nothing is extracted yet)
SOURCE = {"dco": "schematic", "tdc": "schematic", "drv": "schematic", "readout": "schematic",
          "model": "model (fitted to the schematic)", "loop": "model and transistor loop (schematic)",
          "logic": "RTL", "noise": "not built", "standby": "not built", "flow": "not built"}


def sources():
    """{row: where its figure comes from}, from the rows of the sign-off configuration and the files it includes."""
    rows, todo = {}, [ROOT / "signoff" / "sustep.toml"]
    while todo:
        conf = tomllib.loads(todo.pop().read_text())
        inc = conf.get("include", [])
        todo += [ROOT / f for f in ([inc] if isinstance(inc, str) else inc)]
        for spec in conf.get("spec", []):
            rows[spec["name"]] = SOURCE[spec["figure"].split(".")[0]]
    return rows


def main(path, label=None):
    report = json.loads(Path(path).read_text())
    spec = report["checks"].get("spec")
    if spec is None:
        sys.exit(f"{path} has no spec check")
    lines = [f"From {label or '`' + str(path) + '`'} (`make test`, signoff {report.get('version', '?')}): verdict "
             f"**{report.get('verdict', '?')}**. Regenerate with `python3 docs/results.py build/signoff/sustep/report.json`.", "",
             "| row | from | result | status |", "|---|---|---|---|"]
    source = sources()
    for item in spec.get("items", []):
        status = item["status"]
        if "pending" in item:
            status += " (pending)"
        text = item.get("text", "").replace("|", "/")
        lines.append(f"| {item['name']} | {source[item['name']]} | {text[:160]} | {status} |")
    table = "\n".join(lines)
    readme = ROOT / "README.md"
    body = readme.read_text()
    new = re.sub(r"(<!-- results:begin -->\n).*?(\n<!-- results:end -->)", lambda m: m[1] + table + m[2], body, flags=re.S)
    readme.write_text(new)
    print(f"wrote {len(lines) - 4} rows into {readme}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/sustep/report.json", " ".join(sys.argv[2:]) or None)
