"""Errors in KLayout DRC reports, by rule.

usage: python3 -m regfile.drc_report REPORT.lyrdb...
"""

import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path


class ReportError(Exception):
    pass


def errors(path):
    """Counter of items by rule in one report, for the top cell it names."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no such report: {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise ReportError(f"{path} is not a complete DRC report")
    if not root.findtext("top-cell", "").strip():
        raise ReportError(f"{path} names no top cell")

    found = Counter()
    for item in root.find("items").iter("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise ReportError(f"{path} has an item without a rule")
        found[rule] += 1
    return found


def main(argv):
    if not argv:
        sys.exit(__doc__.strip())
    total = 0
    try:
        for path in argv:
            found = errors(path)
            for rule, count in sorted(found.items()):
                print(f"{Path(path).name}: {rule} {count}")
            print(f"{Path(path).name}: errors = {sum(found.values())}")
            total += sum(found.values())
    except ReportError as error:
        sys.exit(f"drc_report: {error}")
    print(f"drc_errors = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
