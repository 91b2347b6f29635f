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


def magic_violations(gds, top, folder):
    """Items that Magic's full rules for the kit report on a GDS, by reason; a run that does not
    finish fails."""
    if not os.environ.get("PDK_ROOT"):
        raise AssertionError("PDK_ROOT is not set")
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise AssertionError(f"the kit's Magic setup {rc} is missing")
    script = Path(folder) / f"{top}_drc.tcl"
    script.write_text(f"gds read {gds}\nload {top} -dereference\nselect top cell\ndrc style drc(full)\n"
                      "drc check\ndrc catchup\n"
                      "foreach {why boxes} [drc listall why] { puts \"ivdex-drc: [llength $boxes] $why\" }\n"
                      "puts \"ivdex-drc: done\"\nquit -noprompt\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], capture_output=True,
                            text=True, stdin=subprocess.DEVNULL, cwd=folder, timeout=600)
    lines = [line[len("ivdex-drc: "):] for line in result.stdout.splitlines() if line.startswith("ivdex-drc: ")]
    if not lines or lines[-1] != "done":
        raise AssertionError(f"Magic's DRC did not finish: {result.stdout[-1000:]}{result.stderr[-1000:]}")
    found = {}
    for line in lines[:-1]:
        match = re.fullmatch(r"(\d+) .*\((\S+)\)", line)
        if match is None:
            raise AssertionError(f"Magic's DRC line {line!r} names no rule")
        found[match.group(2)] = found.get(match.group(2), 0) + int(match.group(1))
    return found
