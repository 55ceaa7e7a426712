#!/usr/bin/env python3
import argparse
import collections
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

KIT_DRC = "ihp-sg13g2/libs.tech/klayout/tech/drc"
DECK = "rule_decks/antenna.drc"
DEFAULT_RULES = "rule_decks/sg13g2_tech_default.json"
TECH_RULES = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")

# every rule that the deck writes into its report, violated or not; a report
# that lacks one comes from a deck that stopped early
RULES = (("Ant.a", "Ant.c")
         + tuple(f"Ant.{rule}_{metal}" for metal in METALS for rule in "be")
         + tuple(f"Ant.{rule}_{via}" for via in VIAS for rule in "df")
         + ("Ant.g", "Ant.h", "Ant.i"))


class AntennaError(Exception):
    pass


def run_deck(gds, top, folder, pdk_root, klayout="klayout"):
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise AntennaError(f"{gds}: no such file")
    drc = Path(pdk_root) / KIT_DRC
    if not (drc / DECK).is_file():
        raise AntennaError(f"{drc / DECK}: no such file")

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / f"{top}.lyrdb"
    log = folder / f"{top}.log"
    output = folder / f"{top}.out"
    for path in (report, log, output):
        path.unlink(missing_ok=True)

    # one thread, as the kit's runner passes it
    switches = {"input": gds, "topcell": top, "report": report, "log": log, "threads": 1,
                "run_mode": "deep", "drc_json": Path(pdk_root) / TECH_RULES,
                "drc_json_default": drc / DEFAULT_RULES}
    command = [klayout, "-b", "-r", str(drc / DECK)]
    for name, value in switches.items():
        command += ["-rd", f"{name}={value}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise AntennaError(f"{klayout} is not on the path") from None
    output.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise AntennaError(f"{top}: the antenna deck stopped with status {result.returncode}, see {output}")
    return report


def read_report(report, top):
    report = Path(report)
    if not report.is_file():
        raise AntennaError(f"{report}: no report")
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise AntennaError(f"{report}: unreadable ({error})") from None
    if root.tag != "report-database":
        raise AntennaError(f"{report}: not a KLayout report")
    if root.findtext("top-cell") != top:
        raise AntennaError(f"{report}: top cell {root.findtext('top-cell')}, not {top}")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise AntennaError(f"{report}: no categories or items")

    written = {category.findtext("name", "").strip("'") for category in categories.findall("category")}
    missing = [rule for rule in RULES if rule not in written]
    if missing:
        raise AntennaError(f"{report}: rules missing from the report: {' '.join(missing)}")

    violations = collections.Counter()
    for item in items.findall("item"):
        category = item.findtext("category", "").strip("'")
        if not category:
            raise AntennaError(f"{report}: an item without a rule")
        violations[category] += 1
    return violations


def main():
    parser = argparse.ArgumentParser(description="The kit's antenna deck on one drawn block.")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--out", default="build/antenna", help="folder for the report and the deck's log")
    arguments = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise AntennaError("PDK_ROOT is not set")
        report = run_deck(arguments.gds, arguments.top, arguments.out, pdk_root)
        violations = read_report(report, arguments.top)
    except AntennaError as error:
        print(f"antenna: {error}", file=sys.stderr)
        return 2

    for rule, count in sorted(violations.items()):
        print(f"{arguments.top}: {rule} {count}")
    total = sum(violations.values())
    print(f"{arguments.top}: {total} antenna violations")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
