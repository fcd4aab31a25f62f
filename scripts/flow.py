"""Flow bench: the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd with
sky130_fd_sc_hd) on odiram_cal and odiram_ctrl, then the routed blocks timed at the slow and
the fast Liberty corner, one corner at a time, with the 5% derate of their SDC files.

Prints, over both blocks, violations (detailed-route DRC markers and antenna violations),
slack_slow_ns and slack_fast_ns (the worse of setup and hold at each corner). The flow's
own 'make lvs' fails as installed on this machine, so it is not run.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["odiram_cal", "odiram_ctrl"]
LIB_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}

TIMING_TCL = """read_liberty {lib}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay min_max -format end -group_path_count 3
check_antennas
"""


def route_violations(log_text):
    """Violations left by the detailed router: the last count that its log gives."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log_text)
    if not counts:
        raise ValueError("the detailed router's log gives no count of violations")
    return int(counts[-1])


def antenna_violations(log_text):
    """Nets that break the antenna rule, from check_antennas."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", log_text)
    if not found:
        raise ValueError("check_antennas gave no count")
    return int(found[-1])


def slack(log_text, name):
    found = re.findall(rf"^{name} = (\S+)$", log_text, re.M)
    if not found:
        raise ValueError(f"the timing run printed no {name}")
    return float(found[-1])


def worse_slack(log_text):
    """The worse of setup and hold slack in one timing run."""
    return min(slack(log_text, "setup_slack_ns"), slack(log_text, "hold_slack_ns"))


def run(command, log, cwd):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().split("\n")[-5:]
        raise RuntimeError(f"{' '.join(map(str, command[:3]))} failed: {' | '.join(tail)}")
    return done.stdout + done.stderr


def flow(block, folder):
    """The stock flow from RTL to the final layout; the folder of its results."""
    work = folder / block
    flow_home = os.environ["FLOW_HOME"]
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"DESIGN_NAME={block}",
         f"ODIRAM_ROOT={ROOT}", f"WORK_HOME={work}", "NUM_CORES=1"], folder / f"{block}.flow.log", folder)
    return work / "results" / "sky130hd" / block / "base", work / "logs" / "sky130hd" / block / "base"


def timing(block, results, folder, corner):
    script = folder / f"{block}.{corner}.tcl"
    script.write_text(TIMING_TCL.format(lib=LIB_DIR / CORNERS[corner], odb=results / "6_final.odb",
                                        sdc=results / "6_final.sdc", spef=results / "6_final.spef"))
    return run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], folder / f"{block}.{corner}.log", folder)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    violations, worst = 0, {"slow": float("inf"), "fast": float("inf")}
    for block in BLOCKS:
        results, logs = flow(block, folder)
        route = route_violations((logs / "5_2_route.log").read_text())
        texts = {corner: timing(block, results, folder, corner) for corner in CORNERS}
        for corner, text in texts.items():
            block_slack = worse_slack(text)
            worst[corner] = min(worst[corner], block_slack)
            print(f"{block}_slack_{corner}_ns = {block_slack:.4g}")
        # the antenna check reads the routed layout, which is the same at both corners
        antennas = antenna_violations(texts["slow"])
        print(f"{block}_violations = {route + antennas}")
        violations += route + antennas
    print(f"violations = {violations}")
    print(f"slack_slow_ns = {worst['slow']:.4g}")
    print(f"slack_fast_ns = {worst['fast']:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, ValueError, RuntimeError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
