# Flow reports

import re
import subprocess
from pathlib import Path

import numpy as np

from athlix import MeasureError
from athlix.cli import note

DESIGN = "athlix_sinc3"
CLOCK = "clk_l"
DONE = "done"

_VIOLATION = re.compile(r"^violation type: \S")
_SOURCES = re.compile(r"^\s+srcs: \S")
_BOX = re.compile(r"^\s+bbox = \(.+\) - \(.+\) on Layer \S+$")
_ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
_ROUTER_DONE = "[INFO DRT-0198] Complete detail routing."
_SECTION = re.compile(r"^== (\S+)$")
_TIME_UNIT = re.compile(r"^\s*time (\S+)\s*$")
_SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
_WORST = re.compile(r"^worst slack (max|min) (-?\d+\.\d+)\s*$")
_ROW = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(\S.*?)\s*$")
_ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")
_UNANNOTATED = re.compile(r"^Found (\d+) unannotated drivers\.$")
_PARTIAL = re.compile(r"^Found (\d+) partially unannotated drivers\.$")

# Rows of a path that no derate scales
_UNDERATED = re.compile(r"^(clock \S+ \((rise|fall) edge\)|clock source latency"
                        r"|input external delay|clock network delay \(ideal\))$")


def drc_count(text):
    """Return the number of violations in the detailed router's DRC report.

    An empty report holds no violation. Each entry is a 'violation type' line, an optional
    'srcs' line and a 'bbox' line, and any other line fails.
    """
    count = 0
    boxed = True
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        if _VIOLATION.match(line):
            if not boxed:
                raise MeasureError(f"DRC report line {number}: the violation before it has no bbox")
            count += 1
            boxed = False
        elif _SOURCES.match(line) and not boxed:
            continue
        elif _BOX.match(line) and not boxed:
            boxed = True
        else:
            raise MeasureError(f"DRC report line {number} cannot be read: {line.strip()!r}")
    if not boxed:
        raise MeasureError("DRC report ends inside a violation")
    return count


def router_count(log):
    """Return the violations left by the detailed router's last iteration, from its log."""
    if _ROUTER_DONE not in log:
        raise MeasureError("the detailed router's log does not say that routing completed")
    counts = _ROUTER_COUNT.findall(log)
    if not counts:
        raise MeasureError("the detailed router's log gives no violation count")
    return int(counts[-1])


def route_violations(report, log):
    """Return the violations left after detailed routing, in which the report and the log agree."""
    listed = drc_count(report)
    logged = router_count(log)
    if listed != logged:
        raise MeasureError(f"the DRC report lists {listed} violations, the router's log {logged}")
    return listed


def sta_script(liberty, netlist, spef, sdc, derate=False):
    """Return an OpenSTA script that times the routed netlist at one corner.

    Each report is printed under a line '== NAME'. With derate, the paths to the worst setup
    and hold endpoints are reported once with the SDC's derates and once more without them.
    For those two reports the clock's falling edge is moved next to its rising edge at 0 ns.
    OpenSTA adds arrival times up in single precision, in steps of 3e-5 ns near 488 ns and of
    1e-7 ns near 1 ns, and the arrivals themselves do not depend on the edge's time.
    """
    for path in (liberty, netlist, spef, sdc):
        if re.search(r"[\s{}\\]", str(path)):
            raise MeasureError(f"path {path} has a space, brace or backslash")
    lines = [
        "proc section {name} { puts \"== $name\" }",
        f"read_liberty {{{liberty}}}",
        f"read_verilog {{{netlist}}}",
        f"link_design {DESIGN}",
        f"read_spef {{{spef}}}",
        f"read_sdc {{{sdc}}}",
        "set_propagated_clock [all_clocks]",
        "",
        "section units",
        "report_units",
        "section annotation",
        "report_parasitic_annotation -report_unannotated",
        "section open_drivers",
        "foreach pin [get_pins -hierarchical *] {",
        "  if {[get_property $pin direction] eq \"output\" && [$pin net] eq \"NULL\"} {",
        "    puts [get_full_name $pin]",
        "  }",
        "}",
        "section check_setup",
        "check_setup -verbose -no_input_delay -no_output_delay -multiple_clock -no_clock"
        " -unconstrained_endpoints -loops -generated_clocks",
        "",
        "section setup",
        "report_checks -path_delay max -group_path_count 1 -digits 6",
        "section setup_worst",
        "report_worst_slack -max -digits 6",
        "section hold",
        "report_checks -path_delay min -group_path_count 1 -digits 6",
        "section hold_worst",
        "report_worst_slack -min -digits 6",
    ]
    if derate:
        lines += [
            "",
            "foreach side {max min} {",
            "  set worst [lindex [find_timing_paths -path_delay $side -sort_by_slack] 0]",
            "  set endpoint($side) [lindex [[$worst path] pins] 0]",
            "}",
            f"set period [get_property [get_clocks {CLOCK}] period]",
            f"create_clock -name {CLOCK} -period $period -waveform {{0 0.001}} [get_ports {CLOCK}]",
            "foreach side {max min} {",
            "  section derate_${side}_applied",
            "  report_checks -to $endpoint($side) -path_delay $side -format full_clock_expanded -digits 6",
            "}",
            "unset_timing_derate",
            "foreach side {max min} {",
            "  section derate_${side}_removed",
            "  report_checks -to $endpoint($side) -path_delay $side -format full_clock_expanded -digits 6",
            "}",
        ]
    lines += ["", f"section {DONE}", ""]
    return "\n".join(lines)


def run_sta(folder, name, script, minutes=10):
    """Run an OpenSTA script in folder and return its standard output.

    A non-zero exit or an error or warning line fails.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.tcl").write_text(script)
    note(f"running sta for {name}")
    try:
        done = subprocess.run(["sta", "-no_splash", "-exit", f"{name}.tcl"], cwd=folder,
                              capture_output=True, text=True, timeout=minutes * 60)
    except FileNotFoundError:
        raise MeasureError("sta is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: sta ran past {minutes} minutes") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    found = [line.strip() for line in (done.stdout + done.stderr).splitlines()
             if re.match(r"^\s*(Error|Warning)\b", line)]
    if done.returncode != 0 or found:
        detail = "; ".join(found[:3]) or f"exit code {done.returncode}"
        raise MeasureError(f"{name}: sta failed: {detail}; see {folder / (name + '.log')}")
    return done.stdout


def sections(output):
    """Split the script's output into {name: text} at its '== NAME' lines, the last of which
    must be the end mark."""
    found = {}
    name = None
    for line in output.splitlines():
        match = _SECTION.match(line)
        if match:
            name = match.group(1)
            if name in found:
                raise MeasureError(f"section {name} appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
        elif line.strip():
            raise MeasureError(f"output before the first section: {line.strip()!r}")
    if name != DONE:
        raise MeasureError("the timing run stopped before its end")
    return {key: "\n".join(value) for key, value in found.items()}


def check_units(text):
    """Fail unless report_units gives the time in ns."""
    units = [match.group(1) for match in map(_TIME_UNIT.match, text.splitlines()) if match]
    if units != ["1ns"]:
        raise MeasureError(f"time unit must be 1ns, report_units gives {units or 'none'}")


def check_annotation(text, open_drivers):
    """Fail unless every driver with a net has routed parasitics.

    Only drivers whose output is left open (the clock tree's dummy loads) may go unannotated.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    counts = [match for match in map(_UNANNOTATED.match, lines) if match]
    partial = [match for match in map(_PARTIAL.match, lines) if match]
    if len(counts) != 1 or len(partial) != 1:
        raise MeasureError("the parasitic annotation report cannot be read")
    if int(partial[0].group(1)):
        raise MeasureError(f"{partial[0].group(1)} drivers are partially unannotated")
    start = lines.index(counts[0].group(0)) + 1
    listed = lines[start:lines.index(partial[0].group(0))]
    if len(listed) != int(counts[0].group(1)):
        raise MeasureError(f"{counts[0].group(1)} unannotated drivers counted, {len(listed)} listed")
    opened = {line.strip() for line in open_drivers.splitlines() if line.strip()}
    missing = sorted(set(listed) - opened)
    if missing:
        raise MeasureError(f"{len(missing)} connected drivers have no parasitics, first {missing[0]}")
    return len(listed)


def check_clean(text, what):
    """Fail if a report that must be empty says anything."""
    said = [line.strip() for line in text.splitlines() if line.strip()]
    if said:
        raise MeasureError(f"{what}: {said[0]}")


def slacks(text):
    """Return the slack of every path in a report_checks report.

    The MET or VIOLATED mark must agree with the sign, and a line that names a slack but
    cannot be read fails.
    """
    found = []
    for line in text.splitlines():
        if "slack" not in line:
            continue
        match = _SLACK.match(line)
        if not match:
            raise MeasureError(f"slack line cannot be read: {line.strip()!r}")
        value = float(match.group(1))
        if (match.group(2) == "MET" and value < 0) or (match.group(2) == "VIOLATED" and value > 0):
            raise MeasureError(f"slack {value} is marked {match.group(2)}")
        found.append(value)
    return found


def worst_slack(report, summary, side):
    """Return the worst slack of a report_checks report, checked against report_worst_slack."""
    values = slacks(report)
    if not values:
        raise MeasureError(f"no {side} paths in the report")
    worst = min(values)
    stated = [match for match in map(_WORST.match, summary.splitlines()) if match]
    if len(stated) != 1 or stated[0].group(1) != side:
        raise MeasureError(f"report_worst_slack -{side} cannot be read")
    if abs(float(stated[0].group(2)) - worst) > 2e-6:
        raise MeasureError(f"worst {side} slack {worst} in the paths, {stated[0].group(2)} stated")
    return worst


def path_rows(text):
    """Return the arrival rows (delay, time, description) of the one path in a report, and the
    data arrival time."""
    if len(re.findall(r"^Startpoint:", text, flags=re.MULTILINE)) != 1:
        raise MeasureError("the report must hold exactly one path")
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if re.match(r"^\s*Delay\s+Time\s+Description", line)]
    if len(heads) != 1 or not lines[heads[0] + 1].startswith("---"):
        raise MeasureError("the path report has no Delay/Time/Description table")
    rows = []
    for line in lines[heads[0] + 2:]:
        arrival = _ARRIVAL.match(line)
        if arrival:
            if not rows:
                raise MeasureError("the path has no rows before its arrival")
            return rows, float(arrival.group(1))
        if not line.strip():
            continue
        match = _ROW.match(line)
        if not match:
            raise MeasureError(f"path row cannot be read: {line.strip()!r}")
        rows.append((float(match.group(1)), float(match.group(2)), match.group(3)))
    raise MeasureError("the path report has no data arrival time")


def derated_delay(rows, arrival):
    """Return the part of a path's arrival that a derate scales, and its rounding bound.

    The launch edge, source latency, input delay and ideal clock network are left out, and the
    delays must add up to the arrival. OpenSTA adds arrival times up in single precision, so
    every row may round by half a float32 step at the path's largest time, on top of the
    report's 1e-6 digits.
    """
    largest = max([abs(arrival)] + [abs(time) for _, time, _ in rows])
    step = float(np.spacing(np.float32(largest)))
    bound = (len(rows) + 1) * (step / 2 + 1e-6)
    total = sum(delay for delay, _, _ in rows)
    if abs(total - arrival) > bound:
        raise MeasureError(f"path delays add up to {total:.6f}, arrival is {arrival:.6f}")
    fixed = sum(delay for delay, _, description in rows if _UNDERATED.match(description))
    return arrival - fixed, bound


def derate_pct(applied, removed, side):
    """Return the derate in percent measured on one path, and its rounding bound.

    applied and removed report the same path with the SDC's derates and without them. A late
    (max) derate lengthens the path, an early (min) one shortens it, and each reads positive.
    """
    if side not in ("max", "min"):
        raise MeasureError(f"side must be max or min, not {side}")
    rows_applied, arrival_applied = path_rows(applied)
    rows_removed, arrival_removed = path_rows(removed)
    pins_applied = [description for _, _, description in rows_applied]
    pins_removed = [description for _, _, description in rows_removed]
    if pins_applied != pins_removed:
        raise MeasureError("the path without derates is not the path with them")
    delay_applied, bound_applied = derated_delay(rows_applied, arrival_applied)
    delay_removed, bound_removed = derated_delay(rows_removed, arrival_removed)
    if delay_removed <= 0 or delay_applied <= 0:
        raise MeasureError("the path has no delay that a derate could scale")
    ratio = delay_applied / delay_removed
    pct = (ratio - 1) * 100 if side == "max" else (1 - ratio) * 100
    bound = 100 * ratio * (bound_applied / delay_applied + bound_removed / delay_removed)
    return pct, bound
