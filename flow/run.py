"""The control logic through the stock OpenROAD flow on sky130hd, then timed at the slow and fast corners."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

from bench.spice import cpu_seconds, figure
from measure import flow as measure
from tb.simulate import SOURCES

ROOT = Path(__file__).resolve().parent.parent
HERE = Path(__file__).resolve().parent
THREADS = 2

# Liberty and extraction rules of each corner
CORNERS = {
    "slow": ("ss_100C_1v60", "max"),
    "fast": ("ff_n40C_1v95", "min"),
    "typical": ("tt_025C_1v80", "nom"),
}


class FlowError(RuntimeError):
    pass


def run(command, log, cwd, env):
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowError(f"{command[0]} exited with {done.returncode}, see {log}")


def environment():
    # the flow's own make must not join the job slots of a make that started this script
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    if not env.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    return env


def flow(work, env):
    folders = {name: work / name for name in ("results", "logs", "reports", "objects")}
    for folder in folders.values():
        shutil.rmtree(folder, ignore_errors=True)

    command = ["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={HERE / 'config.mk'}",
               "VERILOG_FILES=" + " ".join(map(str, SOURCES)), f"NUM_CORES={THREADS}", f"WORK_HOME={work}",
               f"RESULTS_DIR={folders['results']}", f"LOG_DIR={folders['logs']}",
               f"REPORTS_DIR={folders['reports']}", f"OBJECTS_DIR={folders['objects']}", "finish"]
    run(command, work / "flow.log", work, env)
    return folders


def timing(work, folders, corner, env):
    lib, rules = CORNERS[corner]
    pdk = Path(env["PDK_ROOT"]) / "sky130A"
    env = env | {
        "CORNER": corner,
        "ROUTED_ODB": str(folders["results"] / "6_final.odb"),
        "CORNER_LIB": str(pdk / f"libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{lib}.lib"),
        "CORNER_RCX": str(pdk / f"libs.tech/openlane/rules.openrcx.sky130A.{rules}.calibre"),
        "CORNER_SPEF": str(work / f"{corner}.spef"),
        "CTRL_SDC": str(HERE / "aubclk_ctrl.sdc"),
    }
    log = work / f"sta_{corner}.log"
    run(["openroad", "-no_init", "-threads", str(THREADS), "-exit", str(HERE / "sta.tcl")], log, work, env)
    text = log.read_text()
    measure.annotation(text)
    return text


def describe(path):
    return (f"{path.slack_ns:.4f} ns at the {path.corner} corner, {path.check} on {path.clock}, "
            f"from {path.start} to {path.end}")


def main():
    env = environment()
    work = Path(env["SIGNOFF_DIR"]) if env.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    if not env.get("SIGNOFF_DIR"):
        shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    folders = flow(work, env)
    texts = {corner: timing(work, folders, corner, env) for corner in CORNERS}

    # violations
    drc = measure.drc_violations((folders["reports"] / "5_route_drc.rpt").read_text(),
                                 (folders["logs"] / "5_2_route.log").read_text())
    antenna = measure.antenna_violations((folders["logs"] / "5_2_route.log").read_text())
    print(f"routing violations {drc}, antenna violations {antenna}")
    figure("violations", drc + antenna)

    # slack at the slow and fast corners
    paths = measure.corner_paths(texts["slow"]) + measure.corner_paths(texts["fast"])
    for side in ("setup", "hold"):
        for corner in ("slow", "fast"):
            own = measure.worst([path for path in paths if path.corner == corner], side)
            figure(f"{side}_slack_{corner}_ns", own.slack_ns)
        chosen = measure.worst(paths, side)
        print(f"worst {side}: {describe(chosen)}")
        figure(f"{side}_slack_ns", chosen.slack_ns)

    # datasheet figures at the typical corner
    for key, value in measure.design(texts["typical"]).items():
        figure(key, value, digits=6)
    print("power at the typical corner, clocks at their constraint periods, inputs toggling 0.1 times a ref2 cycle")
    figure("power_mw", measure.power_mw(texts["typical"]))
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (FlowError, measure.MeasureError, OSError) as failure:
        print(f"flow failed: {failure}", file=sys.stderr)
        sys.exit(1)
