import os
import re
import subprocess
from pathlib import Path



def violations(gds, top, folder, program="klayout"):
    """Items that the kit's KLayout deck reports on a GDS, by rule; a deck that cannot run fails, and
    so does a report that KLayout did not finish."""
    if not os.environ.get("PDK_ROOT"):
        raise AssertionError("PDK_ROOT is not set")
    deck = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    if not deck.is_file():
        raise AssertionError(f"the kit's KLayout deck {deck} is missing")
    report = Path(folder) / f"{top}.lyrdb"
    result = subprocess.run([program, "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}",
                             "-rd", f"top_cell={top}", "-rd", f"topcell={top}", "-rd", "thr=1", "-rd", "threads=1",
                             "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1"],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0 or not report.is_file():
        raise AssertionError(f"the KLayout deck did not run: {result.stdout[-1000:]}{result.stderr[-1000:]}")
    text = report.read_text()
    if "<report-database>" not in text or not text.rstrip().endswith("</report-database>"):
        raise AssertionError(f"{report} is no KLayout report")
    found = {}
    for item in re.findall(r"<item>.*?</item>", text, re.DOTALL):
        rule = re.search(r"<category>'?([^<']*)'?</category>", item)
        if rule is None:
            raise AssertionError(f"an item of {report} names no rule")
        found[rule.group(1)] = found.get(rule.group(1), 0) + 1
    return found
