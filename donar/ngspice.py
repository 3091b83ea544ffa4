# =============================================================================
# ngspice.py  batch ngspice runs for the command benches
# =============================================================================

import os
import re
import resource
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|timestep too small|"
                     r"simulation\(s\) aborted|no such vector|measure .* failed", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner's header, cell netlist, work folder and supply, from signoff's environment."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))


def run(deck, folder, name):
    """Write a deck, run it in batch mode and return its output; any error raises.

    ngspice must find signoff's start-up file (SPICE_USERINIT_DIR), which sets the PDK's
    compatibility mode, so no .spiceinit is written beside the deck.
    """
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    lines = [line for line in (result.stdout + result.stderr).splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or lines:
        raise SimulationError(f"{name}: ngspice failed ({result.returncode}): "
                              + "; ".join(lines[:3]) + f"; see {log}")
    return result.stdout


def figures(output):
    """Every 'name = number' line of a run's output."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def band_alters(code, vdd):
    """alter lines that set the six band sources, vband0 to vband5, to a code."""
    return [f"alter vband{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(6)]


def pwl(points, per_line=6, value_format=".4g"):
    """A PWL source's points, per_line to a line."""
    # 10 digits keep a femtosecond at 10 us, so that source corners keep their place against
    # ngspice's step lattice (loop.EDGE)
    text = [f"{t:.9e} {value:{value_format}}" for t, value in points]
    lines = [" ".join(text[i:i + per_line]) for i in range(0, len(text), per_line)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def print_figures(pairs):
    """Each (name, value) pair as a figure line that signoff reads."""
    for name, value in pairs:
        print(f"{name} = {value:.6g}")


def cpu_seconds():
    """CPU time of this process and its finished children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
