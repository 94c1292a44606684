# ----------------------------------------------------------------------------
# seq_flow.py        stock flow run and routed-timing figures
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "seq"
PLATFORM = "ihp-sg13g2"
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE_EARLY = 0.95
DERATE_LATE = 1.05

# The strobe port carries the gated clock, so it is the one endpoint
# without an output delay.
CLOCK_PORTS = {"strobe"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# ---- report parsers ----------------------------------------------------------

def route_violations(route_log):
    """Violations left by the detailed router: the last count it printed."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not counts:
        raise FlowError("the detailed route log holds no violation count")
    return int(counts[-1])


def antenna_violations(route_log):
    """Nets that break the antenna rule after routing: the last count printed."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", route_log)
    if not counts:
        raise FlowError("the detailed route log holds no antenna count")
    return int(counts[-1])


def worst_slacks(sta_log):
    """(setup, hold) worst slack in ns from the lines that the timing script prints."""
    found = {}
    for kind in ("setup", "hold"):
        values = re.findall(rf"(?m)^worst_{kind}_slack ({NUMBER})$", sta_log)
        if len(values) != 1:
            raise FlowError(f"the timing log holds {len(values)} {kind} slack lines, not one")
        found[kind] = float(values[0])
    return found["setup"], found["hold"]


def unchecked_endpoints(sta_log):
    """Ports and pins that check_setup lists, less the strobe's clock port."""
    listed, heading = [], None
    for line in sta_log.splitlines():
        if line.startswith("Warning: There"):
            heading = line
            continue
        if heading and line.startswith("  ") and line.strip():
            if line.strip() not in CLOCK_PORTS:
                kind = re.sub(r"^Warning: There (?:is|are) \d+ ", "", heading).rstrip(".")
                listed.append(f"{kind}: {line.strip()}")
            continue
        heading = None
    return listed


# ---- flow -------------------------------------------------------------------

def run_flow(work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock flow")
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {done.returncode}, see {work / 'flow.log'}")


def timing_script(results, corner):
    library = Path(os.environ["PDK_ROOT"], KIT_LIB, CORNERS[corner])
    return "\n".join([
        f"read_liberty {library}",
        f"read_verilog {results / '6_final.v'}",
        f"link_design {DESIGN}",
        f"read_spef {results / '6_final.spef'}",
        f"read_sdc {FLOW / 'seq.sdc'}",
        "set_propagated_clock [all_clocks]",
        f"set_timing_derate -early {DERATE_EARLY}",
        f"set_timing_derate -late {DERATE_LATE}",
        "check_setup -verbose",
        "report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4",
        "report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4",
        'puts "worst_setup_slack [format %.4f [worst_slack -max]]"',
        'puts "worst_hold_slack [format %.4f [worst_slack -min]]"',
        "",
    ])


def time_corner(work, results, corner):
    """Worst setup and hold slack with this corner's Liberty alone."""
    script = work / f"sta_{corner}.tcl"
    script.write_text(timing_script(results, corner))
    log = work / f"sta_{corner}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["sta", "-no_splash", "-exit", str(script)],
                              stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0 or re.search(r"(?m)^Error", text):
        raise FlowError(f"OpenSTA failed at the {corner} corner, see {log}")
    if missing := unchecked_endpoints(text):
        raise FlowError(f"unconstrained at the {corner} corner: {'; '.join(missing)}")
    return worst_slacks(text)


def main():
    parser = argparse.ArgumentParser(description="Route the sequencer and time it at each corner.")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--reuse", action="store_true", help="time an earlier run in --work")
    args = parser.parse_args()
    work = args.work.resolve()

    try:
        if not args.reuse:
            run_flow(work, args.cores)
        results = work / "results" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        for needed in (results / "6_final.v", results / "6_final.spef", results / "6_final.gds",
                       logs / "5_2_route.log"):
            if not needed.is_file():
                raise FlowError(f"the flow left no {needed}")

        route_log = (logs / "5_2_route.log").read_text()
        drc = route_violations(route_log)
        antenna = antenna_violations(route_log)
        slacks = {corner: time_corner(work, results, corner) for corner in CORNERS}
    except FlowError as error:
        print(f"seq_flow failed: {error}", file=sys.stderr)
        return 1

    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"route_violations = {drc + antenna}")
    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
