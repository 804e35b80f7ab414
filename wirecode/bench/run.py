import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from ..char.corners import SPICEINIT


class BenchError(Exception):
    pass


def environment(bench):
    """(folder, vdd, header, netlist) of a signoff run, from SIGNOFF_DIR, _VDD, _HEADER and _NETLIST;
    None, with the reason on stderr, where signoff did not set them."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
                os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except (KeyError, ValueError) as error:
        print(f"{bench} bench: signoff's environment lacks {error}", file=sys.stderr)
        return None


def ngspice(folder, text, name="deck"):
    """One batch run on one thread in the folder; any error line or exit status fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    errors = [line for line in output.splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE) and "error(s)" not in line.lower()]
    if result.returncode != 0 or errors:
        raise BenchError(f"{folder}: ngspice failed: {' | '.join(errors[:3]) or result.returncode}")
    return output


def parse_echoes(output, word, names, source):
    """{name: value} of the 'word name value' lines; a missing or garbled line fails."""
    found = {}
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != word:
            continue
        if len(words) != 3:
            raise BenchError(f"{source}: garbled line '{line.strip()}'")
        try:
            found[words[1]] = float(words[2])
        except ValueError:
            raise BenchError(f"{source}: garbled line '{line.strip()}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: no {word} printed for {', '.join(missing)}")
    return found


def copy_lines(cell, name, vdd, volts, supply="vvdd"):
    """One copy of the cell on its own supply `supply`_name, each named pin held at its volts; a pin's
    node and source are named after the pin and the copy."""
    nodes = ["0" if pin == "VSS" else f"{pin.lower()}_{name}" for pin in cell.port_order]
    lines = [f"x{name} " + " ".join(nodes) + f" {cell.name}", f"{supply}_{name} vdd_{name} 0 {vdd:g}"]
    return lines + [f"v{pin.lower()}_{name} {pin.lower()}_{name} 0 {level:g}" for pin, level in volts.items()]


def main_for(bench, measure):
    """A bench's entry under signoff: measure(folder, vdd, header, netlist) gives the figures, printed
    one per line; exit 2 without signoff's environment and 1 on a BenchError."""
    if (run := environment(bench)) is None:
        return 2
    folder, vdd, header, netlist = run
    try:
        values = measure(folder / bench, vdd, header, netlist)
    except BenchError as error:
        print(f"{bench} bench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6e}")
    return 0
