"""Lint, synthesis read and Icarus runs of the logic."""

import os
import re
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

from tb import record
from tb.harness import PARAMS_ENV

ROOT = Path(__file__).resolve().parent.parent
TOP = "aubclk_ctrl"
SOURCES = [ROOT / "rtl" / name for name in (
    "aubclk_ctrl_pkg.sv",
    "aubclk_gray_counter.sv",
    "aubclk_sync.sv",
    "aubclk_reset_sync.sv",
    "aubclk_watchdog.sv",
    "aubclk_regs.sv",
    "aubclk_sequencer.sv",
    "aubclk_ctrl.sv",
)]
TIMESCALE = ("1ns", "1fs")

# the runner hands sys.path to the simulator's Python, whose working folder is the run's own
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

# the simulations are bounded in cycles, so this only catches a hung simulator
HANG_S = 1800

YOSYS_COMPLAINT = re.compile(r"^(Warning|ERROR)\b|: (warning|error):", re.IGNORECASE)
ICARUS_COMPLAINT = re.compile(r"(warning|error|sorry)", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def _tool(command, log, cwd=ROOT):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=HANG_S)
    except FileNotFoundError:
        raise SimulationError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{command[0]} did not finish") from None
    Path(log).write_text(result.stdout + result.stderr)
    return result


def lint(work):
    """Verilator's complaints about the logic, one line each."""
    result = _tool(["verilator", "--lint-only", "-Wall", "--top-module", TOP, *map(str, SOURCES)],
                   Path(work) / "verilator.log")
    complaints = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("%")]
    if result.returncode and not complaints:
        complaints.append(f"verilator exited with {result.returncode}")
    return complaints


def read(work):
    """Complaints of Yosys reading the logic through slang and elaborating it."""
    sources = " ".join(map(str, SOURCES))
    script = f"read_slang {sources} --top {TOP}; hierarchy -check -top {TOP}; proc; check -assert; synth -top {TOP}; stat"
    result = _tool(["yosys", "-p", script], Path(work) / "yosys.log")
    complaints = [line for line in (result.stdout + result.stderr).splitlines()
                  if YOSYS_COMPLAINT.search(line) and not line.startswith("ABC:")]
    if result.returncode:
        complaints.append(f"yosys exited with {result.returncode}")
    return complaints


def compile_check(work):
    """Icarus complaints, from a compile of its own."""
    result = _tool(["iverilog", "-g2012", "-Wall", "-o", str(Path(work) / "check.vvp"), "-s", TOP, *map(str, SOURCES)],
                   Path(work) / "iverilog.log")
    complaints = [line for line in (result.stdout + result.stderr).splitlines() if ICARUS_COMPLAINT.search(line)]
    if result.returncode and not complaints:
        complaints.append(f"iverilog exited with {result.returncode}")
    return complaints


def build(work):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=Path(work).resolve() / "sim", timescale=TIMESCALE,
                     always=True, log_file=Path(work) / "build.log")
    except (RuntimeError, SystemExit, subprocess.CalledProcessError) as error:
        raise SimulationError(f"Icarus build failed: {error}") from None
    return runner


def run(runner, work, module, cases, name, params=None, extra_env=None):
    """One simulator process for cases of module; returns {case: passed} from its results and the records."""
    work = Path(work).resolve()
    records = work / f"{name}.jsonl"
    results = work / f"{name}.xml"
    for path in (records, results):
        path.unlink(missing_ok=True)
    env = {record.RECORD_ENV: str(records), **({"COCOTB_ENABLE_PROFILING": "1"} if os.environ.get("LOGIC_PROFILE") else {})}
    if params is not None:
        env[PARAMS_ENV] = str(Path(params).resolve())
    env.update(extra_env or {})
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, testcase=list(cases), extra_env=env,
                    build_dir=work / "sim", test_dir=work, results_xml=str(results.resolve()),
                    log_file=work / f"{name}.log", timescale=TIMESCALE)
    except (RuntimeError, SystemExit, subprocess.CalledProcessError):
        pass
    return outcomes(results, cases), record.read(records)


def outcomes(path, cases):
    """Pass or fail of each expected case from a results file; a case missing from it failed."""
    found = {}
    if Path(path).exists():
        try:
            tree = ElementTree.parse(path)
        except ElementTree.ParseError:
            tree = None
        if tree is not None:
            for case in tree.iter("testcase"):
                name = case.get("name")
                found[name] = case.find("failure") is None and case.find("error") is None and case.find("skipped") is None
    return {case: found.get(case, False) for case in cases}


def cpu_seconds():
    """CPU time of this process and its finished children."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system
