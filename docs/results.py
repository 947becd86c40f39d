#!/usr/bin/env python3
"""Writes the README's table of results from a whole sign-off run's report.

    python3 docs/results.py build/signoff/sustep/report.json

Every row of the specification (and the project's own rows) with its figure, limit and value at each corner, as
signoff measured them, and whether it is met; the run's verdict last. The table goes between the markers
<!-- results:begin --> and <!-- results:end --> of README.md.
"""
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def main(path):
    report = json.loads(Path(path).read_text())
    spec = next((c for c in report["checks"] if c.get("name") == "spec"), None)
    if spec is None:
        sys.exit(f"{path} has no spec check")
    lines = [f"Run: `make test` (signoff {report.get('version', '?')}), verdict "
             f"**{report.get('verdict', '?')}**; regenerate with `python3 docs/results.py {path}`.", "",
             "| row | figure | limit | measured | met |", "|---|---|---|---|---|"]
    for item in spec.get("items", []):
        name = item.get("name", "?")
        text = item.get("detail") or item.get("message") or item.get("text") or ""
        status = item.get("status") or item.get("verdict") or ("pass" if item.get("passed") else "fail")
        figure = item.get("figure", "")
        limit = item.get("limit", "")
        measured = item.get("value", item.get("values", ""))
        if isinstance(measured, dict):
            measured = ", ".join(f"{k} {v:.4g}" if isinstance(v, (int, float)) else f"{k} {v}" for k, v in measured.items())
        lines.append(f"| {name} | {figure} | {limit} | {measured or re.sub(r'[|]', '/', text)[:90]} | {status} |")
    table = "\n".join(lines)
    readme = ROOT / "README.md"
    body = readme.read_text()
    new = re.sub(r"(<!-- results:begin -->\n).*?(\n<!-- results:end -->)", lambda m: m[1] + table + m[2], body, flags=re.S)
    readme.write_text(new)
    print(f"wrote {len(lines) - 4} rows into {readme}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/sustep/report.json")
