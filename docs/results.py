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
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def main(path, label=None):
    report = json.loads(Path(path).read_text())
    spec = report["checks"].get("spec")
    if spec is None:
        sys.exit(f"{path} has no spec check")
    lines = [f"From {label or '`' + str(path) + '`'} (`make test`, signoff {report.get('version', '?')}): verdict "
             f"**{report.get('verdict', '?')}**. Regenerate with `python3 docs/results.py build/signoff/sustep/report.json`.", "",
             "| row | result | status |", "|---|---|---|"]
    for item in spec.get("items", []):
        status = item["status"]
        if "pending" in item:
            status += " (pending)"
        text = item.get("text", "").replace("|", "/")
        lines.append(f"| {item['name']} | {text[:160]} | {status} |")
    table = "\n".join(lines)
    readme = ROOT / "README.md"
    body = readme.read_text()
    new = re.sub(r"(<!-- results:begin -->\n).*?(\n<!-- results:end -->)", lambda m: m[1] + table + m[2], body, flags=re.S)
    readme.write_text(new)
    print(f"wrote {len(lines) - 4} rows into {readme}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/sustep/report.json", " ".join(sys.argv[2:]) or None)
