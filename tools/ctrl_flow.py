"""Runs rovstep_ctrl through the kit's stock OpenROAD flow and prints its timing and violations (see --help)."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from rovstep.stall import StallError, run_step  # noqa: E402

CONFIG = ROOT / "flow" / "rovstep_ctrl" / "config.mk"
SDC = ROOT / "flow" / "rovstep_ctrl" / "constraint.sdc"
FOLDER_VARIABLE = "SIGNOFF_DIR"
CORES = 2
CORNERS = ("slow", "fast")
FLOW_FOLDERS = ("logs", "objects", "reports", "results", "sta", "drc")
STEPS = ("synth", "floorplan", "place", "cts", "route", "finish", "drc")
SETTINGS = ("DESIGN_NAME", "RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "TECH_LEF", "SC_LEF",
            "PLACE_SITE", "KLAYOUT_DRC_FILE", "CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES")

# Datasheet figures, each from one report_checks at zero input delay. A setup
# or recovery need is the edges' distance less the slack, a hold or removal
# need the same the other way round, so both carry the derate and the clock
# uncertainty of the constraints. A delay is the arrival less its launch edge.
# Needs come from both corners, max delays from slow and min delays from fast.
MEASURES = (
    ("sdi_setup", "setup", CORNERS, "-from [get_ports sdi] -to $sclk_data -path_delay max"),
    ("sdi_hold", "hold", CORNERS, "-from [get_ports sdi] -to $sclk_data -path_delay min"),
    ("rst_n_recovery_sclk", "setup", CORNERS, "-from [get_ports rst_n] -to $sclk_reset -path_delay max"),
    ("rst_n_removal_sclk", "hold", CORNERS, "-from [get_ports rst_n] -to $sclk_reset -path_delay min"),
    ("rst_n_recovery_sclk_fall", "setup", CORNERS, "-from [get_ports rst_n] -to $sdo_reset -path_delay max"),
    ("rst_n_removal_sclk_fall", "hold", CORNERS, "-from [get_ports rst_n] -to $sdo_reset -path_delay min"),
    ("rst_n_recovery_le", "setup", CORNERS, "-from [get_ports rst_n] -to $latch_reset -path_delay max"),
    ("rst_n_removal_le", "hold", CORNERS, "-from [get_ports rst_n] -to $latch_reset -path_delay min"),
    ("sclk_to_le", "setup", CORNERS, "-from $sclk_clock -to $latch_data -path_delay max"),
    ("le_to_sclk", "hold", CORNERS, "-from $sclk_clock -to $latch_data -path_delay min"),
    ("sdo_delay_max", "delay", ("slow",), "-from $sdo_clock -to [get_ports sdo] -path_delay max"),
    ("sdo_delay_min", "delay", ("fast",), "-from $sdo_clock -to [get_ports sdo] -path_delay min"),
    ("le_to_bank_max", "delay", ("slow",), "-from $latch_clock -to $bank -path_delay max"),
    ("le_to_bank_min", "delay", ("fast",), "-from $latch_clock -to $bank -path_delay min"),
    ("pins_to_bank_max", "delay", ("slow",), "-from $parallel -to $bank -path_delay max"),
    ("pins_to_bank_min", "delay", ("fast",), "-from $parallel -to $bank -path_delay min"),
)
LE_HIGH_NS = 0.01

STA_SCRIPT = """\
@READ_LEF@
read_liberty @LIBERTY@
read_verilog @NETLIST@
link_design @DESIGN@
set ::clock_tree_built 1
read_sdc @SDC@
read_spef @SPEF@

# parasitics
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts "@@ annotation"
puts $annotation
foreach line [split $annotation "\\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} {
    continue
  }
  set pin [get_pins -quiet $name]
  set net [expr {$pin eq "" ? "" : [get_nets -quiet -of_objects $pin]}]
  if {$pin eq "" || $net ni {"" NULL}} {
    puts "unannotated loaded driver $name"
  }
}

# sign-off constraints
puts "@@ setup"
report_worst_slack -max -digits 4
puts "@@ hold"
report_worst_slack -min -digits 4
puts "@@ pulse_width"
report_check_types -min_pulse_width -verbose -digits 4
puts "@@ electrical"
report_check_types -max_slew -max_capacitance -max_fanout
puts "@@ electrical_violators"
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "@@ cells"
set area 0.0
foreach cell [get_cells *] {
  set area [expr {$area + [get_property [get_lib_cells -of_objects $cell] area]}]
}
puts "cells [llength [get_cells *]] area $area"

# datasheet at zero input delay
set sclk [get_clocks sclk]
set le [get_clocks le]
set sclk_data [all_registers -rise_clock $sclk -data_pins]
set sclk_reset [all_registers -rise_clock $sclk -async_pins]
set sclk_clock [all_registers -rise_clock $sclk -clock_pins]
set sdo_reset [all_registers -fall_clock $sclk -async_pins]
set sdo_clock [all_registers -fall_clock $sclk -clock_pins]
set latch_data [all_registers -rise_clock $le -data_pins]
set latch_reset [all_registers -rise_clock $le -async_pins]
set latch_clock [all_registers -rise_clock $le -clock_pins]
set bank [get_ports {bank_d0 bank_d1 bank_d2 bank_d3 bank_pd}]
set parallel [get_ports {mode d0 d1 d2 d3 pd}]
foreach group {sclk_data sclk_reset sclk_clock sdo_reset sdo_clock latch_data latch_reset latch_clock} {
  if {[llength [set $group]] == 0} {
    error "no register pins in $group"
  }
}
set_input_delay 0.0 -clock $sclk [get_ports {sdi rst_n}]
set_min_delay 0.0 -from $parallel -to $bank
set_min_delay 0.0 -from $latch_clock -to $bank
@MEASURES@

# We narrow le's high pulse to @LE_HIGH@ ns so that its check is the worst of
# the design; the latch's least high pulse is that width less the slack.
create_clock -name le -period [get_property $le period] -waveform {0.0 @LE_HIGH@} [get_ports le]
set_propagated_clock [get_clocks le]
puts "@@ le_high"
report_check_types -min_pulse_width -verbose -digits 4
puts "@@ end"
"""

NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
EDGE = re.compile(rf"^\s*{NUMBER}\s+({NUMBER})\s+clock (\S+) \((rise|fall) edge\)\s*$", re.M)
EXTERNAL = re.compile(rf"^\s*({NUMBER})\s+{NUMBER}\s+[\^v]?\s*input external delay\s*$", re.M)
ARRIVAL = re.compile(rf"^\s*({NUMBER})\s+data arrival time\s*$", re.M)
SLACK = re.compile(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*$", re.M)
WIDTH = re.compile(rf"^\s*{NUMBER}\s+required pulse width \((high|low)\)\s*$", re.M)
WORST = re.compile(rf"^worst slack (max|min) ({NUMBER})\s*$", re.M)
CELLS = re.compile(rf"^cells (\d+) area ({NUMBER})\s*$", re.M)
DRC_COUNT = re.compile(r"^Number of DRC errors: (\d+)\s*$", re.M)


class FlowError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} is not on PATH")
    return path


def run(command, log, cwd, env, what):
    """Run a command with its output in log; raise with the log's tail if it fails."""
    with open(log, "w") as stream:
        code = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT).returncode
    if code:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-30:])
        raise FlowError(f"{what} failed with status {code} (log {log}):\n{tail}")
    return Path(log).read_text(errors="replace")


def existing(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{what} {path} is missing")
    return path


def number(pattern, text, what):
    match = pattern.search(text)
    if not match:
        raise FlowError(f"no {what} in the report")
    return float(match[match.re.groups])


# flow

def make_command(flow_home, folder, tools):
    return ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={folder}", f"NUM_CORES={CORES}", f"OPENROAD_EXE={tools['openroad']}",
            f"YOSYS_EXE={tools['yosys']}", f"KLAYOUT_CMD={tools['klayout']}"]


def settings(command, folder, env):
    """The flow's own values of SETTINGS, as make sees them with our configuration."""
    output = subprocess.run(command + ["--no-print-directory"] + [f"print-{name}" for name in SETTINGS],
                            cwd=folder, env=env, capture_output=True, text=True)
    if output.returncode:
        raise FlowError(f"make could not read the configuration:\n{output.stderr.strip()}")
    values = {}
    for line in output.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in SETTINGS:
            values[name] = value.strip()
    missing = [name for name in SETTINGS if not values.get(name)]
    if missing:
        raise FlowError("the flow's configuration has no " + ", ".join(missing))
    if values["CORNERS"].split() != list(CORNERS):
        raise FlowError(f"CORNERS is {values['CORNERS']!r}, not {' '.join(CORNERS)!r}")
    for corner in CORNERS:
        if len(values[f"{corner.upper()}_LIB_FILES"].split()) != 1:
            raise FlowError(f"{corner.upper()}_LIB_FILES should name the standard cells' Liberty alone")
    return values


def route_violations(values):
    metrics = json.loads(existing(Path(values["LOG_DIR"]) / "5_2_route.json", "the router's metrics").read_text())
    report = existing(Path(values["REPORTS_DIR"]) / "5_route_drc.rpt", "the router's violation report").read_text()
    figures = {}
    for figure, key in (("route_violations", "detailedroute__route__drc_errors"),
                        ("antenna_violations", "detailedroute__antenna__violating__nets")):
        if not isinstance(metrics.get(key), int):
            raise FlowError(f"5_2_route.json has no {key}")
        figures[figure] = metrics[key]
    listed = len(re.findall(r"^\s*violation type:", report, re.M))
    if listed != figures["route_violations"]:
        raise FlowError(f"the router counts {figures['route_violations']} violations, its report lists {listed}")
    return figures


# layout

def drc_markers(lyrdb, log_text):
    """Markers of a KLayout report database as (all, density); checked against the deck's own count."""
    root = ElementTree.parse(existing(lyrdb, "the DRC report")).getroot()
    described = {category.findtext("name"): category.findtext("description") or ""
                 for category in root.iter("category") if category.find("name") is not None}
    if not described:
        raise FlowError(f"{lyrdb} lists no rules; the deck did not run")
    density = total = 0
    for item in root.iter("item"):
        name = (item.findtext("category") or "").strip("'")
        total += 1
        if re.search(r"density|coverage", described.get(name, ""), re.I):
            density += 1
    counted = int(number(DRC_COUNT, log_text, "DRC error count"))
    if counted != total:
        raise FlowError(f"the deck counts {counted} errors, {lyrdb} holds {total}")
    return total, density


def die_and_core(values):
    """Die and core (the rows) in um, from the final DEF and the site's size in the LEFs."""
    definition = existing(Path(values["RESULTS_DIR"]) / "6_final.def", "the final DEF").read_text()
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", definition, re.M)
    die = re.search(r"^DIEAREA ((?:\( -?\d+ -?\d+ \) ?)+);", definition, re.M)
    rows = re.findall(r"^ROW \S+ (\S+) (-?\d+) (-?\d+) \S+ DO (\d+) BY (\d+) STEP (\d+) (\d+) ;", definition, re.M)
    if not (units and die and rows):
        raise FlowError("the final DEF has no units, die area or rows")
    scale = float(units[1])
    points = [tuple(map(int, pair)) for pair in re.findall(r"\( (-?\d+) (-?\d+) \)", die[1])]
    site_name = re.escape(values["PLACE_SITE"])
    lefs = "\n".join(existing(values[key], "a LEF").read_text() for key in ("TECH_LEF", "SC_LEF"))
    block = re.search(rf"^SITE\s+{site_name}\s*$(.*?)^END\s+{site_name}\s*$", lefs, re.M | re.S)
    site = block and re.search(rf"\bSIZE\s+({NUMBER})\s+BY\s+({NUMBER})\s*;", block[1])
    if not site:
        raise FlowError(f"the LEFs give no size for site {values['PLACE_SITE']}")
    width, height = float(site[1]), float(site[2])
    boxes = []
    for row_site, x, y, across, up, step_x, step_y in rows:
        if row_site != values["PLACE_SITE"]:
            continue
        x, y = int(x) / scale, int(y) / scale
        right = x + (int(across) - 1) * int(step_x) / scale + width
        top = y + (int(up) - 1) * int(step_y) / scale + height
        boxes.append((x, y, right, top))
    if not boxes:
        raise FlowError(f"the final DEF has no rows of site {values['PLACE_SITE']}")
    core = (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))
    die_x = [point[0] / scale for point in points]
    die_y = [point[1] / scale for point in points]
    return {
        "die_width_um": max(die_x) - min(die_x),
        "die_height_um": max(die_y) - min(die_y),
        "die_area_um2": (max(die_x) - min(die_x)) * (max(die_y) - min(die_y)),
        "core_width_um": core[2] - core[0],
        "core_height_um": core[3] - core[1],
        "core_area_um2": (core[2] - core[0]) * (core[3] - core[1]),
    }


# timing

def sta_script(values, corner, engine):
    results = Path(values["RESULTS_DIR"])
    read_lef = "" if Path(engine).name == "sta" else f"read_lef {values['TECH_LEF']}\nread_lef {values['SC_LEF']}"
    measures = "\n".join(f'puts "@@ {name}"\nreport_checks {arguments} -group_path_count 1 -digits 4'
                         for name, _, _, arguments in MEASURES)
    replacements = {
        "@READ_LEF@": read_lef,
        "@LIBERTY@": values[f"{corner.upper()}_LIB_FILES"],
        "@NETLIST@": str(existing(results / "6_final.v", "the final netlist")),
        "@DESIGN@": values["DESIGN_NAME"],
        "@SDC@": str(SDC),
        "@SPEF@": str(existing(results / "6_final.spef", "the final parasitics")),
        "@MEASURES@": measures,
        "@LE_HIGH@": f"{LE_HIGH_NS:g}",
    }
    script = STA_SCRIPT
    for key, value in replacements.items():
        script = script.replace(key, value)
    return script


def sections(text):
    """The STA log cut at its '@@ name' markers."""
    parts = re.split(r"^@@ (\w+)\s*$", text, flags=re.M)
    found = dict(zip(parts[1::2], parts[2::2]))
    if "end" not in found:
        raise FlowError("STA stopped before its last report")
    return found


def path_figure(name, kind, text):
    """A need or a delay in ns from one path of report_checks."""
    if text.count("Startpoint:") != 1:
        raise FlowError(f"{name}: expected one path, found {text.count('Startpoint:')}")
    arrival_at = ARRIVAL.search(text)
    if not arrival_at:
        raise FlowError(f"{name}: no data arrival time")
    launch = [float(match[1]) for match in EDGE.finditer(text, 0, arrival_at.start())]
    capture = [float(match[1]) for match in EDGE.finditer(text, arrival_at.end())]
    external = [float(match[1]) for match in EXTERNAL.finditer(text)]
    if any(abs(delay) > 1e-6 for delay in external):
        raise FlowError(f"{name}: the input delay is {external}, not zero")
    slack = number(SLACK, text, f"{name} slack")
    arrival = float(arrival_at[1])
    if kind == "delay":
        if len(launch) > 1:
            raise FlowError(f"{name}: more than one launch edge")
        return arrival - (launch[0] if launch else 0.0)
    if len(launch) != 1 or len(capture) != 1:
        raise FlowError(f"{name}: no launch and capture edge")
    if kind == "setup":
        return capture[0] - launch[0] - slack
    return launch[0] - capture[0] - slack


def pulse_figure(text, clock):
    """Least high pulse of clock at its pins: the waveform's width less the check's slack."""
    if text.count("Pin:") != 1:
        raise FlowError("the pulse-width report holds no single check")
    edges = [(float(match[1]), match[2]) for match in EDGE.finditer(text)]
    width = WIDTH.search(text)
    if not width or width[1] != "high" or len(edges) != 2 or {edge[1] for edge in edges} != {clock}:
        raise FlowError(f"the worst pulse-width check is not the high pulse of {clock}")
    return edges[1][0] - edges[0][0] - number(SLACK, text, "pulse-width slack")


def timing(values, corner, engine, folder, env):
    script = folder / f"{corner}.tcl"
    script.write_text(sta_script(values, corner, engine))
    text = run([engine, "-no_init", "-exit", str(script)], folder / f"{corner}.log", folder, env, f"STA at {corner}")
    errors = re.findall(r"^(?:Error|\[ERROR).*", text, re.M)
    if errors:
        raise FlowError(f"STA at {corner}: {errors[0]}")
    found = sections(text)
    annotation = found.get("annotation", "")
    if "Found 0 partially unannotated drivers" not in annotation or "unannotated loaded driver" in annotation:
        raise FlowError(f"STA at {corner}: the parasitics don't cover every loaded net")

    figures = {}
    for key, sign in (("setup", "max"), ("hold", "min")):
        match = WORST.search(found.get(key, ""))
        if not match or match[1] != sign:
            raise FlowError(f"STA at {corner}: no worst {key} slack")
        figures[f"{key}_slack_{corner}_ns"] = float(match[2])
    figures[f"pulse_width_slack_{corner}_ns"] = number(SLACK, found.get("pulse_width", ""), "pulse-width slack")
    for check in ("slew", "fanout", "capacitance"):
        table = rf"^max {check}\s*$(?:\n.*){{3}}\n\S+\s.*\((?:MET|VIOLATED)\)"
        if not re.search(table, found.get("electrical", ""), re.M):
            raise FlowError(f"STA at {corner}: no max {check} check")
    figures[f"electrical_violations_{corner}"] = found.get("electrical_violators", "").count("(VIOLATED)")
    cells = CELLS.search(found.get("cells", ""))
    if not cells:
        raise FlowError(f"STA at {corner}: no cell area")
    figures["cell_count"] = int(cells[1])
    figures["cell_area_um2"] = float(cells[2])

    for name, kind, corners, _ in MEASURES:
        if corner in corners:
            if name not in found:
                raise FlowError(f"STA at {corner}: no report for {name}")
            figures[f"{name}_{corner}_ns"] = path_figure(name, kind, found[name])
    figures[f"le_high_{corner}_ns"] = pulse_figure(found.get("le_high", ""), "le")
    return figures


def tool_env():
    """Our environment less a calling make's job server, which would run the flow's steps at once."""
    return {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}


def run_flow(folder, steps=STEPS):
    """Run the stock flow's steps in folder; return its settings and the reruns that stalls took."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an OpenROAD flow")
    tools = {name: tool(name) for name in ("make", "openroad", "yosys", "klayout")}
    folder.mkdir(parents=True, exist_ok=True)
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)

    # We run make in the run folder with -f, not with -C $FLOW_HOME, so that whatever a
    # step leaves in its current folder (the final report clears a .totCap file there)
    # stays ours.
    env = tool_env()
    # Yosys's ABC stalls for good where TERM is unset and TMPDIR is long (36
    # characters did, 30 did not), so the flow gets a short folder of its own.
    env["TMPDIR"] = tempfile.mkdtemp(prefix="flow", dir="/tmp")
    try:
        command = make_command(flow_home, folder, tools)
        values = settings(command, folder, env)
        reruns = 0
        for step in steps:
            log = folder / f"flow_{step}.log"
            try:
                code, taken = run_step(command + [step], log, folder, env, f"the flow's {step} step",
                                       watch=[Path(values["LOG_DIR"])])
            except StallError as exc:
                raise FlowError(str(exc)) from None
            reruns += taken
            if code:
                tail = "\n".join(log.read_text(errors="replace").splitlines()[-30:])
                raise FlowError(f"the flow's {step} step failed with status {code} (log {log}):\n{tail}")
    finally:
        shutil.rmtree(env["TMPDIR"], ignore_errors=True)
    return values, reruns


def build(folder):
    tools = {name: tool(name) for name in ("openroad", "klayout")}
    engine = shutil.which("sta") or tools["openroad"]
    start = time.monotonic()
    values, reruns = run_flow(folder)
    env = tool_env()
    results, reports = Path(values["RESULTS_DIR"]), Path(values["REPORTS_DIR"])
    gds = existing(results / "6_final.gds", "the final GDS")
    figures = route_violations(values)

    # The deck's density rules are global to a chip (Activ 35 to 55% and so on), which
    # no block without fill meets; we count them apart from the deck's other rules.
    full_log = existing(Path(values["LOG_DIR"]) / "6_drc.log", "the flow's DRC log").read_text(errors="replace")
    full, density = drc_markers(reports / "6_drc.lyrdb", full_log)
    drc_folder = folder / "drc"
    drc_folder.mkdir()
    lyrdb = drc_folder / "6_final_no_density.lyrdb"
    deck = existing(values["KLAYOUT_DRC_FILE"], "the platform's DRC deck")
    log_text = run([tools["klayout"], "-b", "-r", str(deck), "-rd", f"in_gds={gds}", "-rd", f"report_file={lyrdb}",
                    "-rd", "densityRules=false"], drc_folder / "klayout.log", drc_folder, env, "KLayout DRC")
    remaining, _ = drc_markers(lyrdb, log_text)
    if remaining != full - density:
        raise FlowError(f"the deck without density rules finds {remaining}, the whole deck {full - density} others")
    figures["drc_violations"] = remaining
    figures["drc_density_violations"] = density
    figures.update(die_and_core(values))

    sta_folder = folder / "sta"
    sta_folder.mkdir()
    for corner in CORNERS:
        measured = timing(values, corner, engine, sta_folder, env)
        for name in ("cell_count", "cell_area_um2"):
            if name in figures and abs(figures[name] - measured[name]) > 1e-6:
                raise FlowError(f"{name} differs between corners")
        figures.update(measured)
    figures["run_time_s"] = time.monotonic() - start
    figures["flow_reruns"] = reruns
    return figures


ORDER = (
    "setup_slack_slow_ns", "hold_slack_slow_ns", "pulse_width_slack_slow_ns", "electrical_violations_slow",
    "setup_slack_fast_ns", "hold_slack_fast_ns", "pulse_width_slack_fast_ns", "electrical_violations_fast",
    "route_violations", "antenna_violations", "drc_violations", "drc_density_violations",
    "cell_count", "cell_area_um2", "die_width_um", "die_height_um", "die_area_um2",
    "core_width_um", "core_height_um", "core_area_um2", "flow_reruns",
)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run rovstep_ctrl through the stock OpenROAD flow ($FLOW_HOME, ihp-sg13g2) to a GDS, "
                    "check it with the platform's KLayout deck, time it with OpenSTA at each corner on "
                    "its extracted parasitics and print the figures as name = number lines. Slack and "
                    "violation counts are figures, not errors; the exit status is 1 only when a tool, "
                    "a step or a report is missing or fails.")
    parser.add_argument("--out", metavar="FOLDER",
                        help=f"run folder (default ${FOLDER_VARIABLE} when set, else build/flow)")
    args = parser.parse_args(argv)
    folder = Path(args.out or os.environ.get(FOLDER_VARIABLE) or ROOT / "build" / "flow").resolve()

    try:
        figures = build(folder)
    except FlowError as exc:
        print(f"ctrl_flow: {exc}", file=sys.stderr)
        return 1
    missing = [name for name in ORDER if name not in figures]
    if missing:
        print("ctrl_flow: no figure " + ", ".join(missing), file=sys.stderr)
        return 1
    names = list(ORDER) + [name for name in figures if name not in ORDER]
    for name in names:
        value = figures[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
