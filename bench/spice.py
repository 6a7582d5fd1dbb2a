"""Write, run and read plain ngspice decks inside a signoff run folder."""

import copy
import os
import re
import resource
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PARENTS = {name: ROOT / "spice" / f"{name}.sp" for name in ("vco", "divider", "pll")}


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner that signoff hands to a command bench through its environment."""

    def __init__(self, env=None):
        env = os.environ if env is None else env
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                                   "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
                   if not env.get(key)]
        if missing:
            raise SimulationError("not started by signoff, missing " + " ".join(missing))
        self.name = env["SIGNOFF_CORNER"]
        self.process = env.get("SIGNOFF_PROCESS", self.name)
        self.vdd = float(env["SIGNOFF_VDD"])
        self.temp = float(env["SIGNOFF_TEMP"])
        self.seed = env.get("SIGNOFF_SEED", "")
        self.dir = Path(env["SIGNOFF_DIR"])
        self.header = Path(env["SIGNOFF_HEADER"])
        self.netlist = Path(env["SIGNOFF_NETLIST"])


def in_folder(corner, name):
    """The corner with its runs moved to a folder of their own inside the corner's folder."""
    moved = copy.copy(corner)
    moved.dir = corner.dir / name
    moved.dir.mkdir(exist_ok=True)
    return moved


def side_by_side(jobs, workers):
    """Results of independent jobs, each running its decks in its own folder, at most workers at once."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


# ngspice's KLU solver takes the same time points as its default sparse solver and agrees with it to about 1e-5
# of a swing, in 15 to 20 % less CPU on the tank and whole-pll decks (a tuning deck at tt, 78 against 92 s, and the
# loop bench's pre-run, 43 against 54 s, run side by side). ngspice 45 refuses a noise analysis with KLU, so a deck
# that has one keeps the sparse solver
NOISE_ANALYSIS = re.compile(r"^\s*noise\b", re.IGNORECASE | re.MULTILINE)


def solver(control):
    """The linear solver for a control block: sparse where it runs a noise analysis, KLU otherwise."""
    return "sparse" if NOISE_ANALYSIS.search(control) else "klu"


def deck(corner, title, body, control, parents=()):
    """A whole deck: the corner's models and cells, the parents asked for, the body and a control block."""
    lines = [f"* {title}",
             f".include {corner.header}",
             f".include {corner.netlist}"]
    lines += [f".include {PARENTS[name]}" for name in parents]
    lines += [f".options method=trap {solver(control)}",
              body.strip(),
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              control.strip(),
              "quit",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def run(corner, name, text):
    """Run one deck in the corner's folder; any ngspice error or missing quit is a failure."""
    path = corner.dir / f"{name}.sp"
    log = corner.dir / f"{name}.log"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.dir,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    bad = [line for line in result.stdout.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line
           or "timestep too small" in line.lower() or "no such vector" in line.lower()
           or "could not find a valid modelname" in line.lower()]
    if result.returncode != 0 or bad:
        tail = "\n".join(bad[:5] or result.stdout.splitlines()[-20:])
        raise SimulationError(f"ngspice failed on {path}:\n{tail}")
    return result.stdout


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no data file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.size == 0 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {data.shape[1] if data.size else 0} columns for {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def cpu_seconds():
    """CPU time of this process and of every child process it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def figure(name, value, digits=4):
    """Print one figure as signoff reads it; a value that is not finite stops the bench."""
    value = float(value)
    if not np.isfinite(value):
        raise SimulationError(f"{name} is not a number")
    print(f"{name} = {value:.{digits}g}", flush=True)
