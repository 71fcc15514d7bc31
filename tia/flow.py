"""Flow bench: python3 -m tia.flow, the range controller from RTL to a routed sky130hd layout.

It runs OpenROAD-flow-scripts with flow/config.mk into build/flow (into
$SIGNOFF_DIR under signoff), reads the
routed design back at each Liberty corner with flow/report.tcl, runs the
controller's testbench on the synthesised and the routed netlists with the
kit's cell models, writes the routed netlist as SPICE and compares it with
cells/tia_range_ctrl.spice, and prints the figures as `name = value` lines.
With --netlist it also writes that SPICE netlist to the given file.
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# the schematic's port order, which cells/tia.spice instantiates
PORTS = ("clk", "power_down", "auto_range", "range_low", "light", "over", "range_sel", "range_state",
         "detect_enable", "vdd", "vss")
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
NETLIST = ROOT / "cells/tia_range_ctrl.spice"
NETLIST_COMMAND = "make ctrl-netlist"

# timing at the slow and fast corners, power and leakage at the hot fast one
TIMING_CORNERS = ("ss_100C_1v60", "ff_n40C_1v95")
POWER_CORNER = "ff_100C_1v95"
SUPPLY = 1.95


class FlowError(Exception):
    pass


def run(command, log, cwd=ROOT, env=None, timeout=1800):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT,
                                text=True, timeout=timeout)
    if result.returncode != 0:
        tail = Path(log).read_text()[-3000:]
        raise FlowError(f"{command[0]} ended with exit {result.returncode}, see {log}\n{tail}")
    return Path(log).read_text()


def only(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one {what}, found {len(found)}")
    return found[0]


def corner_report(work, results, corner, folder):
    env = dict(os.environ, FLOW_RESULTS=str(results), TIA_SDC=str(ROOT / "flow/constraint.sdc"),
               FLOW_LIBERTY=str(Path(os.environ["PDK_ROOT"]) / LIBERTY.format(corner)))
    text = run(["openroad", "-no_init", "-exit", str(ROOT / "flow/report.tcl")],
               folder / f"report_{corner}.log", cwd=work, env=env)
    return parse_report(text, corner)


def parse_report(text, corner):
    """Slacks, slew and capacitance violations, cells, area and power of one corner's flow/report.tcl log."""
    if re.search(r"^\[ERROR|^Error", text, re.MULTILINE):
        raise FlowError(f"openroad reported an error at {corner}")
    total = only(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, f"power total at {corner}")
    return {
        "setup": float(only(r"^worst slack max (\S+)$", text, f"setup slack at {corner}")),
        "hold": float(only(r"^worst slack min (\S+)$", text, f"hold slack at {corner}")),
        "cells": int(only(r"^cells (\d+)$", text, "cell count")),
        "area": float(only(r"^area_um2 (\S+)$", text, "cell area")),
        "power": float(total[3]),
        "leakage": float(total[2]),
        "limit_violations": len(re.findall(r"\(VIOLATED\)$", text, re.MULTILINE)),
    }


def gate_level(netlist, folder, name):
    """The controller's testbench on a gate-level netlist; returns its failures."""
    models = Path(os.environ["PDK_ROOT"]) / CELL_MODELS
    binary = folder / f"{name}.vvp"
    # the cell models' timescale is 1 ns, so their unit delay is given as 1 ps
    run(["iverilog", "-g2012", "-DGATE_LEVEL", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.001", "-o", str(binary),
         str(ROOT / "logic/tia_range_ctrl_tb.sv"), str(netlist), str(models / "primitives.v"),
         str(models / "sky130_fd_sc_hd.v")], folder / f"{name}_compile.log")
    text = run(["vvp", "-n", str(binary)], folder / f"{name}.log")
    return int(only(r"^failures = (\d+)$", text, f"failures line of {name}"))


def kit_cells(path):
    """Pins of every cell of the kit's SPICE, in its order, and whether the cell holds a device."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    cells = {}
    name = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = {"pins": words[2:], "devices": 0}
        elif keyword == ".ends":
            name = None
        elif name:
            cells[name]["devices"] += 1
    if not cells:
        raise FlowError(f"no cells in {path}")
    return cells


def schematic_verilog(text):
    """The routed Verilog with the schematic's port order and supply names."""
    header = re.search(r"^module tia_range_ctrl \(([^)]*)\);", text, re.MULTILINE)
    if not header:
        raise FlowError("the routed netlist has no module tia_range_ctrl")
    ports = [port.strip() for port in header.group(1).split(",")]
    renamed = [SUPPLIES.get(port, port) for port in ports]
    if sorted(renamed) != sorted(PORTS):
        raise FlowError(f"the routed netlist has the ports {' '.join(ports)}")
    for net in SUPPLIES.values():
        if re.search(rf"\b{net}\b", text):
            raise FlowError(f"the routed netlist already has a net {net}")
    body = text[header.end():]
    for old, new in SUPPLIES.items():
        body = re.sub(rf"\b{old}\b", new, body)
    return f"{text[:header.start()]}module tia_range_ctrl ({', '.join(PORTS)});{body}"


def routed_spice(work, results, folder):
    """The routed netlist with power pins, written as SPICE by Yosys, as cells/tia_range_ctrl.spice holds it."""
    cells = kit_cells(Path(os.environ["PDK_ROOT"]) / KIT_SPICE)
    empty = sorted(name for name, cell in cells.items() if cell["devices"] == 0)
    routed = folder / "6_final_power.v"
    env = dict(os.environ, FLOW_RESULTS=str(results), FLOW_NETLIST=str(routed), FLOW_EMPTY_CELLS=" ".join(empty))
    run(["openroad", "-no_init", "-exit", str(ROOT / "flow/netlist.tcl")], folder / "netlist_openroad.log",
        cwd=work, env=env)
    verilog = schematic_verilog(routed.read_text())

    # every cell as a black box with the pins in the kit's SPICE order
    used = sorted(set(re.findall(r"^\s*(sky130_\w+)\s", verilog, re.MULTILINE)))
    unknown = [name for name in used if name not in cells]
    if unknown:
        raise FlowError(f"cells not in the kit's SPICE: {' '.join(unknown)}")
    stubs = "".join(f"module {name} ({', '.join(cells[name]['pins'])});\n"
                    f"  inout {', '.join(cells[name]['pins'])};\nendmodule\n" for name in used)
    (folder / "netlist_cells.v").write_text(stubs)
    (folder / "netlist_routed.v").write_text(verilog)

    # The top module loses its top mark, so that write_spice makes it a subcircuit.
    script = ("read_verilog -lib netlist_cells.v; read_verilog netlist_routed.v; "
              "hierarchy -check -top tia_range_ctrl; setattr -mod -unset top tia_range_ctrl; "
              "write_spice -pos vdd -neg vss netlist_yosys.spice")
    run(["yosys", "-q", "-p", script], folder / "netlist_yosys.log", cwd=folder)
    return spice_netlist((folder / "netlist_yosys.spice").read_text(), used)


def spice_netlist(text, used):
    """Yosys's SPICE with the generator named on its first line, checked."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    subckt = f".SUBCKT tia_range_ctrl {' '.join(PORTS)}"
    if lines.count(subckt) != 1 or sum(line.upper().startswith(".SUBCKT") for line in lines) != 1:
        raise FlowError("Yosys wrote no single subcircuit tia_range_ctrl with the schematic's ports")
    instances = [line for line in lines if not line.startswith(".")]
    for line in instances:
        if not line.startswith("X") or line.split()[-1] not in used:
            raise FlowError(f"not a kit cell: {line}")
    return "\n".join([f"* Generated by `{NETLIST_COMMAND}` (python3 -m tia.flow): the routed range "
                      "controller, kit cells", *lines]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", type=Path, help="the flow's WORK_HOME (default build/flow, or flow in "
                        "$SIGNOFF_DIR under signoff, which runs the bench at each corner at once)")
    parser.add_argument("--png", type=Path, help="only draw a picture of the last routed layout here")
    parser.add_argument("--netlist", type=Path, help="also write the routed netlist as SPICE here")
    args = parser.parse_args(argv)
    if args.png:
        sys.path.insert(0, str(ROOT / "layout"))
        from sky130_draw import write_png
        write_png((args.work or ROOT / "build/flow") / "results/sky130hd/tia_range_ctrl/base/6_final.gds", args.png,
                  "python3 -m tia.flow", (700, 700))
        return 0
    run_folder = os.environ.get("SIGNOFF_DIR")
    work = (args.work or (Path(run_folder) / "flow" if run_folder else ROOT / "build/flow")).resolve()
    folder = Path(run_folder).resolve() if run_folder else work / "bench"

    try:
        for tool in ("make", "openroad", "yosys", "iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise FlowError(f"missing tool {tool}")
        for name in ("FLOW_HOME", "PDK_ROOT"):
            if not os.environ.get(name):
                raise FlowError(f"{name} is not set")

        # a clean flow every time, on one core
        for sub in ("results", "logs", "reports", "objects"):
            shutil.rmtree(work / sub, ignore_errors=True)
        folder.mkdir(parents=True, exist_ok=True)
        env = dict(os.environ, NUM_CORES="1")
        run(["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
             f"TIA_ROOT={ROOT}", f"WORK_HOME={work}"], folder / "flow.log", env=env)

        results = work / "results/sky130hd/tia_range_ctrl/base"
        logs = work / "logs/sky130hd/tia_range_ctrl/base"
        for name in ("6_final.odb", "6_final.spef", "6_final.gds", "6_final.v", "1_2_yosys.v"):
            if not (results / name).is_file():
                raise FlowError(f"the flow wrote no {name}")

        route = json.loads((logs / "5_2_route.json").read_text())
        if "detailedroute__route__drc_errors" not in route:
            raise FlowError("5_2_route.json holds no DRC count")
        drc = int(route["detailedroute__route__drc_errors"])

        timing = [corner_report(work, results, corner, folder) for corner in TIMING_CORNERS]
        power = corner_report(work, results, POWER_CORNER, folder)
        synth_failures = gate_level(results / "1_2_yosys.v", folder, "synth_tb")
        routed_failures = gate_level(results / "6_final.v", folder, "routed_tb")

        netlist = routed_spice(work, results, folder)
        (folder / "tia_range_ctrl.spice").write_text(netlist)
        if args.netlist:
            args.netlist.write_text(netlist)
        netlist_stale = int(not NETLIST.is_file() or NETLIST.read_text() != netlist)
    except (FlowError, OSError, subprocess.TimeoutExpired, ValueError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    figures = {
        "setup_slack_ns": min(c["setup"] for c in timing),
        "hold_slack_ns": min(c["hold"] for c in timing),
        "drc_violations": drc,
        "limit_violations": max(c["limit_violations"] for c in timing + [power]),
        "cells": power["cells"],
        "area_um2": power["area"],
        "power_uw": power["power"] * 1e6,
        "current_ua": power["power"] / SUPPLY * 1e6,
        "leakage_nw": power["leakage"] * 1e9,
        "leakage_ua": power["leakage"] / SUPPLY * 1e6,
        "synth_failures": synth_failures,
        "routed_failures": routed_failures,
        "netlist_stale": netlist_stale,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
