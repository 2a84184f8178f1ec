#!/usr/bin/env python3
"""Generator of the datasheet's figure tables (docs/datasheet.md).

    python3 scripts/datasheet_tables.py SIGNOFF_DIR LABEL [--doc PATH]

SIGNOFF_DIR is the folder that `signoff run` leaves its outputs in (build/signoff after
`make signoff`); it must hold gailad/ (signoff/gailad.toml), gailad_integ1/
(signoff/gailad_integ1.toml) and gailad_ota/ (signoff/gailad_ota.toml). LABEL names that run in
the datasheet, for example "CI run of commit abc1234, 2026-12-25". The script rewrites every block
of docs/datasheet.md between `<!-- tables:NAME begin -->` and `<!-- tables:NAME end -->`, and
nothing else.

What it reads, and only that:
- CONFIG/report.json of the three configurations: verdicts, each row's status and text, the
  pending reasons, the checks' notes (what a check left out), DRC, LVS, extraction, the drawn
  cells' areas and the planted faults;
- CONFIG/spec/values.csv of the three: every figure that signoff judged;
- the run folders CONFIG/spec/BENCH/WHERE/: cells.spice (which drawn cells' extractions the run's
  netlist held: the lines "* CELL, extracted by ..." that head an extraction) and the lines
  "name = number" that the bench printed (post.log, command.log, run.log). Those give the figures
  that signoff does not judge but the datasheet shows beside them (offset before calibration at
  the nominal corners, each sample of a row that was not judged, the noise terms, the supply in
  each mode, each OTA's output common mode and overload swing), and the figures of a row whose
  other runs stopped (marked as such in the tables).

Every status word comes from the report; this script judges nothing. Limits, units and the list
of planted faults come from signoff/gailad.limits.toml, signoff/gailad.toml,
signoff/gailad_integ1.limits.toml, signoff/gailad_integ1.toml and signoff/gailad_ota.toml.

A missing file, a figure that is neither in the outputs nor explained by the report (a row that
passed but has no value, a run folder without its printed figure and without a failed item), an
unreadable report or values file, a drawn cell's check or area missing from its report, a planted
fault that the report does not list, or a marker missing from the datasheet: the script prints
why, exits 1 and writes nothing.
"""
import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GENERATOR = "scripts/datasheet_tables.py"
VERDICTS = ("PASS", "OPEN", "FAIL", "PARTIAL", "ERROR")
CHECK_STATUSES = ("pass", "open", "fail", "error", "n/a")
STATUSES = ("pass", "fail", "error", "n/a")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
EXTRACTED = re.compile(r"(?m)^\* (\S+), extracted by ")
MINUS = "\u2212"

# the three configurations: their files (limits first), in the order read
CONFIGS = {
    "gailad": ("signoff/gailad.limits.toml", "signoff/gailad.toml"),
    "gailad_integ1": ("signoff/gailad_integ1.limits.toml", "signoff/gailad_integ1.toml"),
    "gailad_ota": ("signoff/gailad_ota.toml",),
}
# the drawn cells, as the datasheet names them, and the configuration that signs each off
CELL_WORDS = {"gailad_integ1": "INTEG1", "gailad_ota": "OTA"}
DRAWN = (("gailad_integ1", "INTEG1"), ("gailad_ota", "OTA"))

# section 6: the electrical characteristics, in the order printed; a row may carry lines of the
# figures its bench printed beside it: (words, [names], unit, signed); unit "yes/no" prints 1 as yes
# and 0 as no
CORNER_ROWS = [
    ("gain_100k", "gain at 100 kHz less its design value", None),
    ("gain_500k", "gain at 500 kHz less its design value", None),
    ("atten_2mhz", "attenuation at 2 MHz below the DC gain", None),
    ("function", "gain at 100 kHz after calibration, less its design value", None),
    ("offset_after", "output offset after calibration, magnitude", None),
    ("dm_phase_margin", "DM phase margin, lowest of the OTAs, DAC servo, bandgap", None),
    ("cm_phase_margin", "CM phase margin, lowest of the three CMFB loops", None),
    ("ota_output_cm", "OTA output CM less VOCM at the end of the transfer phase, worst magnitude of the three (project's row)",
     [("each OTA's output CM less VOCM, OTA1 / OTA2 / OTA3", ["cm_err_i1_mv", "cm_err_i2_mv", "cm_err_i3_mv"], "mV", True)]),
    ("overload_recovery", "recovery after 5 \u00b5s of a 2 Vpp 550 kHz overload, OUT within 1 mV (project's row)",
     [("each OTA's peak swing a side about VOCM in the overload, OTA1 / OTA2 / OTA3",
       ["swing_ota1_v", "swing_ota2_v", "swing_ota3_v"], "V", False),
      ("some OTA beyond its linear range in the overload", ["overload_left_range"], "yes/no", False)]),
    ("startup", "bias and bandgap start-up, 1 \u00b5s and 1 ms ramps", None),
    ("trim_span", "trim reach from mid-code at OUT (project's row)", None),
    ("trim_lsb", "trim step at OUT (project's row)", None),
    ("trim_supply_shift", "OUT move for a VDD step at full code (project's row)", None),
    ("noise", "output noise DC to 1 MHz, estimate (section 8)", None),
    ("supply", "supply current, both rails (section 9)", None),
]
# the drawn cells' own rows (section 10)
CELL_ROWS = [
    ("gailad_integ1", "integ1_transfer", "transfer coefficient less 5/16"),
    ("gailad_ota", "ota_dc_gain", "DC gain (10 Hz) in INTEG1's transfer-phase feedback and load, on gailad_bias"),
]
# decimals by unit; a figure whose row has a lower and an upper limit (an error) prints its sign
FORMATS = {"dB": 3, "mV": 3, "deg": 1, "us": 2, "cycles": 0, "uVrms": 1, "mA": 3, "uA": 1, "%": 3, "count": 0, "ns": 3,
           "V": 3}
UNIT_WORDS = {"us": "\u00b5s", "uVrms": "\u00b5Vrms", "uA": "\u00b5A", "deg": "\u00b0", "um2": "\u00b5m\u00b2"}


class TableError(Exception):
    """The outputs cannot give a table: missing, garbled or unexplained."""


def num(value, unit, signed=False):
    """A figure in the datasheet's digits; signed figures carry + or the minus sign."""
    if unit not in FORMATS:
        raise TableError("no number format for unit %r" % unit)
    fmt = "%%%s.%df" % ("+" if signed else "", FORMATS[unit])
    text = fmt % value
    if signed and text.lstrip("+-").strip("0.") == "":
        text = "%%.%df" % FORMATS[unit] % abs(value)
    return text.replace("-", MINUS)


def signed(r):
    """A row with both limits (an error about zero), or a slack (ns), prints its sign."""
    return (r.get("min") is not None and r.get("max") is not None) or r.get("unit") == "ns"


def unit_word(unit):
    return UNIT_WORDS.get(unit, unit)


def and_list(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


# ---- reading ----------------------------------------------------------------------------------

def read_json(path):
    if not os.path.isfile(path):
        raise TableError("%s: missing" % path)
    try:
        with open(path) as f:
            report = json.load(f)
    except (OSError, ValueError) as e:
        raise TableError("%s: not a JSON report (%s)" % (path, e))
    if not isinstance(report, dict) or report.get("verdict") not in VERDICTS or not isinstance(report.get("checks"), dict):
        raise TableError("%s: no verdict or no checks" % path)
    for name, check in report["checks"].items():
        if not isinstance(check, dict) or check.get("status") not in CHECK_STATUSES or not isinstance(check.get("items"), list) \
                or not isinstance(check.get("notes", []), list):
            raise TableError("%s: check %s is garbled" % (path, name))
        for item in check["items"]:
            if not isinstance(item, dict) or not isinstance(item.get("name"), str) \
                    or item.get("status") not in STATUSES or not isinstance(item.get("text"), str):
                raise TableError("%s: an item of check %s is garbled" % (path, name))
    if not isinstance(report.get("figures", {}), dict) or not isinstance(report.get("not_run", []), list):
        raise TableError("%s: figures or not_run are garbled" % path)
    return report


def read_values(path):
    """{(row, where): (value, unit, netlist)} from signoff's spec/values.csv."""
    if not os.path.isfile(path):
        raise TableError("%s: missing" % path)
    with open(path, newline="") as f:
        rows = list(csv.reader(f))
    if not rows or rows[0] != VALUES_HEADER:
        raise TableError("%s: header is not %s" % (path, ",".join(VALUES_HEADER)))
    values = {}
    for n, r in enumerate(rows[1:], 2):
        if len(r) != 5 or not NUMBER.match(r[2]) or not math.isfinite(float(r[2])) or r[4] not in ("schematic", "layout", "configured"):
            raise TableError("%s line %d: garbled (%s)" % (path, n, ",".join(r)))
        if (r[0], r[1]) in values and values[(r[0], r[1])][0] != float(r[2]):
            raise TableError("%s line %d: %s at %s given twice" % (path, n, r[0], r[1]))
        values[(r[0], r[1])] = (float(r[2]), r[3], r[4])
    return values


def read_printed(folder):
    """{name: value} of the 'name = number' lines a run printed (post.log, command.log, run.log)."""
    out = {}
    for log in ("run.log", "command.log", "post.log"):
        path = os.path.join(folder, log)
        if not os.path.isfile(path):
            continue
        with open(path, errors="replace") as f:
            for line in f:
                m = PRINTED.match(line)
                if m:
                    v = float(m.group(2))
                    if not math.isfinite(v):
                        raise TableError("%s: %s is not finite" % (path, m.group(1)))
                    out.setdefault(m.group(1), v)
    return out


def stop_reason(folder):
    """The line of a run's log that says why it stopped, or ''."""
    for log in ("run.log", "command.log", "post.log"):
        path = os.path.join(folder, log)
        if os.path.isfile(path):
            with open(path, errors="replace") as f:
                for line in f:
                    m = re.search(r"Timestep too small; time = (\S+?),", line)
                    if m and NUMBER.match(m.group(1)):
                        return "stopped at %.3g \u00b5s (timestep too small)" % (float(m.group(1)) * 1e6)
            with open(path, errors="replace") as f:
                for line in f:
                    if re.match(r"\s*(Error|error|Traceback)", line):
                        return "stopped: %s" % line.strip()[:80]
    return ""


def fault_name(entry):
    """A [[fault]]'s name as signoff gives it: its name, or its patch's stem."""
    name = entry.get("name") or os.path.splitext(os.path.basename(entry.get("patch", "")))[0]
    return re.sub(r"[^\w.-]", "_", name)


class Config:
    """A configuration's rows, corners and planted faults, from its files in signoff/."""

    def __init__(self, name):
        self.name, self.files = name, CONFIGS[name]
        self.rows, self.corners, self.faults, self.kind = {}, [], [], ""
        for rel_path in self.files:
            path = os.path.join(ROOT, rel_path)
            try:
                with open(path, "rb") as f:
                    conf = tomllib.load(f)
            except (OSError, tomllib.TOMLDecodeError) as e:
                raise TableError("%s: %s" % (path, e))
            if not self.corners:
                self.corners = [c["name"] for c in conf.get("corner", [])]
            self.kind = self.kind or conf.get("kind", "")
            for r in conf.get("spec", []):
                self.rows[r["name"]] = r
            for entry in conf.get("fault", []):
                self.faults.append((fault_name(entry), entry.get("fails") or ("command: " + entry.get("says", "?"))))
        if not self.corners:
            raise TableError("%s: no corners" % " or ".join(self.files))


def limit_text(r):
    unit = unit_word(r.get("unit", ""))
    unit = unit if unit == "\u00b0" else " " + unit
    lo, hi = r.get("min"), r.get("max")
    if lo is not None and hi is not None and lo == -hi:
        return "\u00b1%g%s" % (hi, unit)
    parts = []
    if lo is not None:
        parts.append("\u2265 %g" % lo)
    if hi is not None:
        parts.append("\u2264 %g" % hi)
    return (", ".join(parts) + unit).replace("-", MINUS)


# ---- one sign-off run --------------------------------------------------------------------------

class Cell:
    def __init__(self, value=None, source="", why="", logged=False, folder=""):
        self.value, self.source, self.why, self.logged, self.folder = value, source, why, logged, folder


class Run:
    """One configuration's outputs in a sign-off run."""

    def __init__(self, signoff_dir, config):
        self.name, self.config = config.name, config
        self.top = os.path.join(signoff_dir, config.name)
        if not os.path.isdir(self.top):
            raise TableError("%s: missing (the outputs of %s)" % (self.top, config.files[-1]))
        self.base = os.path.abspath(os.path.dirname(self.top)) + os.sep
        self.limits, self.corners = config.rows, config.corners
        self.report_path = os.path.join(self.top, "report.json")
        self.report = read_json(self.report_path)
        if self.report.get("name") != config.name:
            raise TableError("%s: the report of %s expected, not of %r" % (self.report_path, config.name, self.report.get("name")))
        self.values = read_values(os.path.join(self.top, "spec", "values.csv"))
        spec = self.report["checks"].get("spec")
        if spec is None:
            raise TableError("%s: the report has no spec check" % self.report_path)
        self.items = {i["name"]: i for i in spec["items"]}
        self.notes = spec.get("notes", [])
        self._printed = {}

    # where the row's runs are
    def wheres(self, row):
        r = self.limits[row]
        if r.get("samples"):
            return ["%s sample %d" % (self.corners[0], k + 1) for k in range(r["samples"])]
        return list(r.get("corners", self.corners))

    def folder(self, bench, where):
        return os.path.join(self.top, "spec", bench, where.replace(" ", "_"))

    def printed(self, bench, where):
        key = (bench, where)
        if key not in self._printed:
            self._printed[key] = read_printed(self.folder(bench, where))
        return self._printed[key]

    def extracted(self, bench, where):
        """The drawn cells whose extraction the run's netlist held, as cells.spice's headers name them."""
        path = os.path.join(self.folder(bench, where), "cells.spice")
        if not os.path.isfile(path):
            raise TableError("%s: missing (which netlists the run used)" % path)
        with open(path, errors="replace") as f:
            found = list(dict.fromkeys(EXTRACTED.findall(f.read())))
        order = list(CELL_WORDS)
        found.sort(key=lambda c: (order.index(c) if c in order else len(order), c))
        return [CELL_WORDS.get(c, c) for c in found]

    def source(self, bench, where, netlist):
        """The netlist a figure came from, from the run's own files: 'schematic', 'schematic, INTEG1 and
        OTA extracted', 'OTA extracted' (a drawn cell alone), 'RTL', ..."""
        if netlist == "configured" and bench == "logic":
            return "RTL"
        cells = self.extracted(bench, where)
        if netlist == "layout":
            if not cells:
                raise TableError("%s: a figure on the layout, but cells.spice holds no extraction" % self.folder(bench, where))
            return "%s extracted" % and_list(cells)
        if netlist == "configured":
            return "%s extracted" % and_list(cells) if cells else "configured netlist"
        return "schematic, %s extracted" % and_list(cells) if cells else "schematic"

    def clean(self, text):
        """A report's text with the run's own folder written as build/signoff/."""
        return text.replace(self.base, "build/signoff/")

    def status(self, row):
        """(word, text, pending) of a row from the report."""
        item = self.items.get(row)
        if item is not None:
            word = {"pass": "met", "fail": "not met", "error": "not judged", "n/a": "n/a"}[item["status"]]
            if item["status"] == "fail" and item["text"].startswith("there is no [[bench]] named"):
                word = "not met: not yet run"
            return word, self.clean(item["text"]), self.clean(item.get("pending", ""))
        for note in self.notes:
            m = re.match(r"stretch row %s, ([^:]+): (.*)$" % re.escape(row), note)
            if m:
                return "printed (stretch): " + m.group(1), self.clean(m.group(2)), ""
        return None, "", ""

    def cell(self, row, where):
        r = self.limits[row]
        bench, name = r["figure"].split(".", 1)
        if (row, where) in self.values:
            value, _, netlist = self.values[(row, where)]
            return Cell(value, self.source(bench, where, netlist))
        word, text, _ = self.status(row)
        if word is None:
            raise TableError("%s at %s: no value in spec/values.csv and no item or note in the report" % (row, where))
        if word == "met" or word.startswith("printed (stretch): met"):
            raise TableError("%s at %s: the report says met but spec/values.csv has no value" % (row, where))
        folder = self.folder(bench, where)
        if not os.path.isdir(folder):
            return Cell(why="not run: " + text)
        got = self.printed(bench, where)
        if name in got:
            netlist = "layout" if self.config.kind == "analog" else "schematic"
            return Cell(got[name], self.source(bench, where, netlist), logged=True, folder=folder)
        return Cell(why=stop_reason(folder) or "no value printed", folder=folder)

    def beside(self, row, where, name):
        """A figure that the bench of a row printed beside it at where (never judged by signoff):
        required where the row has a value there; None where the row's run gave none (the row's own
        cell says why)."""
        bench = self.limits[row]["figure"].split(".")[0]
        folder = self.folder(bench, where)
        got = self.printed(bench, where) if os.path.isdir(folder) else {}
        if name in got:
            return got[name]
        if self.cell(row, where).value is None:
            return None
        raise TableError("%s: no line '%s = number'" % (folder, name))


# ---- tables -----------------------------------------------------------------------------------

def rel(path, top):
    return os.path.relpath(path, os.path.dirname(top))


class Notes:
    """Numbered notes under a table."""

    def __init__(self):
        self.lines = []

    def add(self, text):
        if text not in self.lines:
            self.lines.append(text)
        return "[%d]" % (self.lines.index(text) + 1)

    def render(self):
        return ["", *["[%d] %s" % (k + 1, t) for k, t in enumerate(self.lines)]] if self.lines else []


def show(cell, unit, notes, run, sign=False):
    if cell.value is None:
        if cell.why.startswith("not run: "):
            return "not yet run " + notes.add(cell.why[len("not run: "):].rstrip(".") + ".")
        return "no value " + notes.add("%s (%s)." % (cell.why, rel(cell.folder, run.top)) if cell.folder else cell.why)
    text = num(cell.value, unit, sign)
    if cell.logged:
        text += " " + notes.add("Read from the run's own log; signoff did not judge the row, as another of its runs gave no value.")
    return text


def status_text(run, row, notes):
    word, text, pending = run.status(row)
    if word == "met":
        return "met"
    if word is None:
        raise TableError("%s: no item or note in the report" % row)
    out = word + " " + notes.add("%s: %s" % (row, text))
    if pending:
        out += ", pending " + notes.add("signoff/pending as that run read it, %s: %s" % (row, pending))
    return out


def table_corners(run, label):
    notes = Notes()
    c = run.corners
    lines = ["| characteristic | limit | %s | bench | source | status |" % " | ".join(c), "|---" * (len(c) + 5) + "|"]
    for row, words, extras in CORNER_ROWS:
        r = run.limits[row]
        bench = r["figure"].split(".")[0]
        unit = r.get("unit", "")
        cells, sources, got = [], [], {}
        for corner in c:
            if corner in run.wheres(row):
                cell = got[corner] = run.cell(row, corner)
                cells.append(show(cell, unit, notes, run, signed(r)))
                if cell.source:
                    sources.append(cell.source)
            else:
                cells.append("\u2014")
        source = "; ".join(dict.fromkeys(sources)) or "\u2014"
        lines.append("| %s (%s) | %s | %s | %s | %s | %s |" % (words, unit_word(unit), limit_text(r), " | ".join(cells), bench, source,
                                                             status_text(run, row, notes)))
        for extra in extras or []:
            lines.append(printed_line(run, bench, got, extra, source))
    lines += notes.render()
    return lines


def printed_line(run, bench, got, extras, source):
    """The figures a row's bench printed beside it, at each corner where the row ran: all of them
    where the row has a value; none of them only where the row's run gave no value."""
    words, names, unit, sign = extras
    cells = []
    for corner in run.corners:
        cell = got.get(corner)
        if cell is None:
            cells.append("\u2014")
            continue
        folder = run.folder(bench, corner)
        printed = run.printed(bench, corner) if os.path.isdir(folder) else {}
        have = [n for n in names if n in printed]
        if not have and cell.value is None:
            cells.append("no value")
            continue
        if len(have) != len(names):
            raise TableError("%s: no line '%s = number'" % (folder, next(n for n in names if n not in printed)))
        cells.append(" / ".join(flag(printed[n], folder, n) if unit == "yes/no" else num(printed[n], unit, sign) for n in names))
    unit = "" if unit == "yes/no" else "%s; " % unit_word(unit)
    return "| \u2003%s (%sprinted, not a row) | \u2014 | %s | %s | %s | printed |" % (words, unit, " | ".join(cells), bench, source)


def flag(value, folder, name):
    if value not in (0, 1):
        raise TableError("%s: %s = %g, not 0 or 1" % (folder, name, value))
    return "yes" if value else "no"


def table_timing(run, label):
    notes = Notes()
    r = run.limits["cal_cycles"]
    lines = ["| figure | limit | %s | source | status |" % " | ".join(run.corners), "|---" * (len(run.corners) + 4) + "|"]
    cells, sources = [], []
    for corner in run.corners:
        cell = run.cell("cal_cycles", corner)
        cells.append(show(cell, "cycles", notes, run))
        sources.append(cell.source)
    lines.append("| CLK cycles from RST_N rising to DONE (whole) | %s | %s | %s | %s |" % (
        limit_text(r), " | ".join(cells), "; ".join(dict.fromkeys(s for s in sources if s)) or "\u2014",
        status_text(run, "cal_cycles", notes)))
    for what, name, fmt in (("final trim code", "final_code", "%.0f"), ("ERR", "err", "%.0f")):
        vals = []
        for corner in run.corners:
            v = run.beside("cal_cycles", corner, name)
            vals.append("no value" if v is None else fmt % v)
        lines.append("| %s (whole, printed, not a row) | \u2014 | %s | as above | printed |" % (what, " | ".join(vals)))
    for row, words in (("logic_reset", "outputs unknown after reset, Icarus (logic)"),
                       ("logic_bench", "failed checks of the self-checking logic bench (logic)")):
        r = run.limits[row]
        cell = run.cell(row, "tt")
        lines.append("| %s | %s | %s | %s | %s |" % (words, limit_text(r), show(cell, "count", notes, run),
                                                      " | ".join("\u2014" for _ in run.corners[1:]),
                                                      (cell.source or "\u2014") + " | " + status_text(run, row, notes)))
    lines += notes.render()
    return lines


def table_offset(run, label):
    notes = Notes()
    after, before = run.limits["offset_after_mismatch"], run.limits["offset_before"]
    wheres = run.wheres("offset_after_mismatch")
    if wheres != run.wheres("offset_before"):
        raise TableError("offset_after_mismatch and offset_before name different samples")
    lines = ["| sample (fixed seed, %s) | offset before (mV) | offset after (mV) | final code | source |" % run.corners[0],
             "|---|---|---|---|---|"]
    got_after, got_before = [], []
    for where in wheres:
        ca, cb = run.cell("offset_after_mismatch", where), run.cell("offset_before", where)
        code = run.beside("offset_after_mismatch", where, "final_code") if ca.value is not None else None
        code = "\u2014" if code is None else "%.0f" % code
        lines.append("| %s | %s | %s | %s | %s |" % (where.split("sample ")[-1], show(cb, "mV", notes, run), show(ca, "mV", notes, run),
                                                     code, ca.source or cb.source or "\u2014"))
        if ca.value is not None:
            got_after.append((ca.value, where))
        if cb.value is not None:
            got_before.append((cb.value, where))
    lines.append("")
    ran = len(got_after)
    if ran:
        wa, wb = worst(got_after), worst(got_before)
        lines.append("Over the %d of %d samples that gave a value: after calibration at most %s mV (sample %s; limit %s), "
                     "before calibration at most %s mV (sample %s; stretch limit %s)." % (
                         ran, len(wheres), num(wa[0], "mV"), wa[1].split("sample ")[-1], limit_text(after),
                         num(wb[0], "mV"), wb[1].split("sample ")[-1], limit_text(before)))
    else:
        lines.append("No sample gave a value.")
    lines.append("Row offset_after_mismatch: %s. Row offset_before: %s." % (
        status_text(run, "offset_after_mismatch", notes), status_text(run, "offset_before", notes)))
    nominal = []
    for corner in run.corners:
        v = run.beside("offset_after", corner, "offset_before_mv")
        nominal.append("%s %s" % (corner, "no value (the run gave no offset_after)" if v is None else num(v, "mV")))
    lines.append("Offset before calibration at the nominal corners (printed by the whole bench beside offset_after, "
                 "not judged): %s mV." % ", ".join(nominal))
    lines += notes.render()
    return lines


def worst(pairs):
    """The largest magnitude; the first of equals."""
    best = None
    for value, where in pairs:
        if best is None or abs(value) > abs(best[0]):
            best = (value, where)
    return best


def table_noise(run, label):
    notes = Notes()
    cell = run.cell("noise", "tt")
    lines = ["| term at OUT, DC to 1 MHz, tt (noise) | \u00b5Vrms |", "|---|---|"]
    if cell.value is None:
        lines.append("| total | %s |" % show(cell, "uVrms", notes, run))
    else:
        for words, name in (("kT/C of every sampling capacitor", "ktc_uvrms"), ("OTA1 and OTA2", "ota12_uvrms"),
                            ("OTA3 (hold phase read at OUT)", "ota3_uvrms"), ("all three OTAs", "ota_uvrms"),
                            ("trim DAC current noise", "dac_uvrms")):
            lines.append("| %s | %s |" % (words, num(run.beside("noise", "tt", name), "uVrms")))
        lines.append("| **total (root sum of squares), limit %s** | **%s** |" % (limit_text(run.limits["noise"]), num(cell.value, "uVrms")))
    lines.append("")
    lines.append("Source: %s; status: %s." % (cell.source or "\u2014", status_text(run, "noise", notes)))
    lines += notes.render()
    return lines


def table_supply(run, label):
    notes = Notes()
    cell = run.cell("supply", "tt")
    lines = ["| figure, tt (whole) | mA |", "|---|---|"]
    for words, name in (("calibrating (2 \u00b5s after RST_N rises to 1 \u00b5s before DONE)", "idd_cal_ma"),
                        ("running (after DONE, passing the 100 kHz tone)", "idd_run_ma")):
        v = run.beside("supply", "tt", name)
        lines.append("| %s | %s |" % (words, "no value" if v is None else num(v, "mA")))
    lines.append("| **row supply: the larger, VDD and VDDH together, limit %s** | **%s** |" % (limit_text(run.limits["supply"]),
                                                                                          show(cell, "mA", notes, run)))
    lines.append("")
    lines.append("Source: %s; status: %s." % (cell.source or "\u2014", status_text(run, "supply", notes)))
    flow = os.path.join(run.top, "spec", "flow")
    if os.path.isdir(flow):
        got = run.printed("flow", "tt")
        if "logic_current_ua" not in got:
            raise TableError("%s: the flow ran but printed no 'logic_current_ua = number'" % run.folder("flow", "tt"))
        lines.append("The logic's share (flow power report, not in the figure above): %s \u00b5A." % num(got["logic_current_ua"], "uA"))
    else:
        lines.append("The logic's share: not yet run (the run has no flow bench; the logic is not transistors in ngspice, "
                     "so the figure above does not hold it).")
    flow_rows = []
    for row in ("flow_setup", "flow_hold", "flow_route"):
        c = run.cell(row, "tt")
        flow_rows.append("%s %s (%s)" % (row, show(c, run.limits[row].get("unit", ""), notes, run, signed(run.limits[row])),
                                         status_text(run, row, notes)))
    lines.append("The logic through the kit's OpenROAD flow: %s." % "; ".join(flow_rows))
    lines += notes.render()
    return lines


CHECK_WORDS = {"pass": "pass", "fail": "FAIL", "error": "ERROR", "n/a": "n/a"}


def check_notes(run, check, notes):
    """' [n]' references to the notes of a check (what it left out or estimated), as the report words them."""
    refs = [notes.add("%s: %s" % (check, run.clean(note).rstrip(".") + ".")) for note in run.report["checks"][check].get("notes", [])]
    return (" " + " ".join(refs)) if refs else ""


def drawn_item(run, check, cell, notes):
    """'text (status)' of a drawn cell's item in a check of its own configuration's report, with the check's notes."""
    checks = run.report["checks"]
    if check not in checks:
        if check in run.report.get("not_run", []):
            return "not run in this run"
        raise TableError("%s: the report has no %s check" % (run.report_path, check))
    its = [i for i in checks[check]["items"] if i["name"] == cell]
    if len(its) != 1:
        raise TableError("%s: check %s has no item %s" % (run.report_path, check, cell))
    item = its[0]
    text = "%s (%s)" % (run.clean(item["text"]).replace("|", "/"), CHECK_WORDS[item["status"]])
    if item.get("pending"):
        text += ", pending: %s" % run.clean(item["pending"]).replace("|", "/")
    return text + check_notes(run, check, notes)


def table_cells(runs, label):
    """Section 10: each drawn cell's DRC, LVS, extraction and area from its own configuration's
    report, and its own row at the corners."""
    notes = Notes()
    cells = [(runs[cell], cell, words) for cell, words in DRAWN]
    lines = ["| figure | %s | source |" % " | ".join("%s (%s)" % (words, cell) for _, cell, words in cells), "|---" * (len(cells) + 2) + "|"]
    lines.append("| configuration | %s | \u2014 |" % " | ".join(run.config.files[-1] for run, _, _ in cells))
    areas = []
    for run, cell, _ in cells:
        area = run.report.get("figures", {}).get("%s.area_um2" % cell)
        if not isinstance(area, (int, float)) or isinstance(area, bool) or not math.isfinite(area):
            raise TableError("%s: no figure %s.area_um2" % (run.report_path, cell))
        areas.append("{:,.0f} \u00b5m\u00b2".format(area))
    lines.append("| area (bounding box) | %s | report figure CELL.area_um2 |" % " | ".join(areas))
    for check, words in (("drc", "DRC"), ("lvs", "LVS"), ("pex", "extraction")):
        lines.append("| %s | %s | signoff %s |" % (words, " | ".join(drawn_item(run, check, cell, notes) for run, cell, _ in cells), check))
    lines.append("| verdict of the configuration | %s | report.json |" % " | ".join("SIGNOFF " + run.report["verdict"] for run, _, _ in cells))
    lines.append("")
    lines.append("Each cell's own row, on its extraction:")
    lines.append("")
    corners = cells[0][0].corners
    lines.append("| cell | row | limit | %s | bench | source | status |" % " | ".join(corners))
    lines.append("|---" * (len(corners) + 6) + "|")
    for cell, row, words in CELL_ROWS:
        run = runs[cell]
        if run.corners != corners:
            raise TableError("%s: corners %s, not %s" % (run.config.files[-1], ", ".join(run.corners), ", ".join(corners)))
        r = run.limits.get(row)
        if r is None:
            raise TableError("%s: no [[spec]] row %s" % (" or ".join(run.config.files), row))
        unit = r.get("unit", "")
        got, sources = [], []
        for corner in corners:
            if corner in run.wheres(row):
                c = run.cell(row, corner)
                got.append(show(c, unit, notes, run, signed(r)))
                if c.source:
                    sources.append(c.source)
            else:
                got.append("\u2014")
        lines.append("| %s | %s, %s (%s) | %s | %s | %s | %s | %s |" % (
            CELL_WORDS[cell], row, words, unit_word(unit), limit_text(r), " | ".join(got), r["figure"].split(".")[0],
            "; ".join(dict.fromkeys(sources)) or "\u2014", status_text(run, row, notes) + check_notes(run, "spec", notes)))
    lines += notes.render()
    return lines


FAULT_WORDS = {"pass": "caught", "fail": "NOT caught", "error": "not planted"}


def table_faults(runs, label):
    """Every planted fault of the three configurations, as each report gives it."""
    lines = ["| configuration | planted fault | must fail | result | the report's words |", "|---|---|---|---|---|"]
    for name in CONFIGS:
        run = runs[name]
        checks = run.report["checks"]
        if not run.config.faults:
            continue
        if "faults" not in checks:
            if "faults" in run.report.get("not_run", []):
                for fault, fails in run.config.faults:
                    lines.append("| %s | %s | %s | not run | \u2014 |" % (run.config.files[-1], fault, fails))
                continue
            raise TableError("%s: the report has no faults check" % run.report_path)
        items = {i["name"]: i for i in checks["faults"]["items"]}
        for fault, fails in run.config.faults:
            item = items.get(fault)
            if item is None:
                raise TableError("%s: the faults check has no item %s (%s lists it)" % (run.report_path, fault, run.config.files[-1]))
            word = FAULT_WORDS.get(item["status"], item["status"])
            if item.get("pending"):
                word += " (pending: %s)" % run.clean(item["pending"])
            lines.append("| %s | %s | %s | %s | %s |" % (run.config.files[-1], fault, fails, word,
                                                      run.clean(item["text"]).replace("|", "/")))
        listed = {f for f, _ in run.config.faults}
        for fault in items:
            if fault not in listed:
                raise TableError("%s: the faults check has an item %s that %s does not list" % (run.report_path, fault, run.config.files[-1]))
    return lines


def table_model(run, label):
    notes = Notes()
    lines = ["| figure | limit | %s | status |" % " | ".join(run.corners), "|---" * (len(run.corners) + 3) + "|"]
    for row, words in (("model_agreement", "model less transistors, gain at 500 kHz, magnitude (model)"),
                       ("model_ota_gain", "DC gain of the OTA that the model takes, INTEG1's transfer-phase load (model; project's row)"),
                       ("sfdr", "SFDR, 0.6 Vpp diff. 100 kHz tone, on the model (stretch)")):
        r = run.limits[row]
        cells = []
        for corner in run.corners:
            if corner in run.wheres(row):
                cells.append(show(run.cell(row, corner), r.get("unit", ""), notes, run, signed(r)))
            else:
                cells.append("\u2014")
        lines.append("| %s | %s | %s | %s |" % (words, limit_text(r), " | ".join(cells), status_text(run, row, notes)))
    lines += notes.render()
    return lines


def table_run(runs, label):
    lines = ["The tables of sections 5 to 11 read that run's build/signoff/gailad/report.json, spec/values.csv "
             "and the run folders under spec/, and the same files of build/signoff/gailad_integ1/ and "
             "build/signoff/gailad_ota/. Do not edit them by hand; the generator rewrites everything between "
             "the `tables:` markers.", "",
             "Verdicts of that run: %s." % "; ".join("%s SIGNOFF %s" % (runs[n].config.files[-1], runs[n].report["verdict"])
                                                     for n in CONFIGS)]
    unlisted, pending = [], []
    for name in CONFIGS:
        run = runs[name]
        rep = run.report
        for cname, check in rep["checks"].items():
            for item in check["items"]:
                if item["status"] in ("fail", "error"):
                    text = "%s %s:%s (%s): %s" % (name, cname, item["name"], item["status"], run.clean(item["text"]))
                    if item.get("pending"):
                        pending.append(text + " [pending: %s]" % run.clean(item["pending"]))
                    else:
                        unlisted.append(text)
            if check["status"] in ("fail", "error") and not check["items"]:
                unlisted.append("%s %s (%s): %s" % (name, cname, check["status"], "; ".join(check.get("notes", [])) or "no item"))
        for cname in rep.get("not_run", []):
            unlisted.append("%s %s: not run" % (name, cname))
    for words, got in (("Failures of that run that are on the pending list (signoff/pending as that run read it):", pending),
                       ("Failures of that run that are not on the pending list:", unlisted)):
        if got:
            lines += ["", words, ""]
            lines += ["- " + u.replace("|", "/") for u in got]
    return lines


TABLES = {
    "run": lambda runs, label: table_run(runs, label),
    "timing": lambda runs, label: table_timing(runs["gailad"], label),
    "corners": lambda runs, label: table_corners(runs["gailad"], label),
    "offset": lambda runs, label: table_offset(runs["gailad"], label),
    "noise": lambda runs, label: table_noise(runs["gailad"], label),
    "supply": lambda runs, label: table_supply(runs["gailad"], label),
    "cells": lambda runs, label: table_cells(runs, label),
    "faults": lambda runs, label: table_faults(runs, label),
    "model": lambda runs, label: table_model(runs["gailad"], label),
}


def rewrite(doc_text, blocks, label):
    out = doc_text
    for name, lines in blocks.items():
        begin, end = "<!-- tables:%s begin -->" % name, "<!-- tables:%s end -->" % name
        if out.count(begin) != 1 or out.count(end) != 1 or out.index(begin) > out.index(end):
            raise TableError("the datasheet needs exactly one '%s' before one '%s'" % (begin, end))
        head, rest = out.split(begin)
        _, tail = rest.split(end)
        body = "\n".join(["", "<!-- generated by %s; do not edit -->" % GENERATOR,
                          "*Generated by `%s` from the %s.*" % (GENERATOR, label), "", *lines, ""])
        out = head + begin + body + "\n" + end + tail
    left = set(re.findall(r"<!-- tables:(\w+) begin -->", out)) - set(blocks)
    if left:
        raise TableError("the datasheet has blocks this generator does not make: %s" % ", ".join(sorted(left)))
    return out


def make(signoff_dir, label, doc):
    if not os.path.isdir(signoff_dir):
        raise TableError("%s: missing" % signoff_dir)
    runs = {name: Run(signoff_dir, Config(name)) for name in CONFIGS}
    blocks = {name: fn(runs, label) for name, fn in TABLES.items()}
    if not os.path.isfile(doc):
        raise TableError("%s: missing" % doc)
    with open(doc) as f:
        text = f.read()
    new = rewrite(text, blocks, label)
    tmp = doc + ".tmp"
    with open(tmp, "w") as f:
        f.write(new)
    os.replace(tmp, doc)


def main(argv):
    p = argparse.ArgumentParser(description="Rewrite the datasheet's figure tables from a sign-off run.")
    p.add_argument("signoff_dir", help="folder holding gailad/, gailad_integ1/ and gailad_ota/ (build/signoff)")
    p.add_argument("label", help='the run, as the datasheet names it, e.g. "CI run of commit abc1234"')
    p.add_argument("--doc", default=os.path.join(ROOT, "docs", "datasheet.md"))
    a = p.parse_args(argv)
    if not a.label.strip():
        print("datasheet_tables.py: the run label is empty", file=sys.stderr)
        return 1
    try:
        make(a.signoff_dir, a.label.strip(), a.doc)
    except TableError as e:
        print("datasheet_tables.py: %s; nothing written" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
