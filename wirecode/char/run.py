import itertools
import multiprocessing
import os
from pathlib import Path

from .. import cells, logic
from . import sim
from .corners import CORNERS
from .errors import CharFailure


class CharError(CharFailure):
    pass


def _state_name(state):
    return "_".join(f"{name}{level}" for name, level in sorted(state.items())) or "alone"


def jobs_for(cell, corner, build_dir, extracted_dir):
    netlist = Path(extracted_dir).resolve() / f"{cell.name}.spice"
    if not netlist.is_file():
        raise CharError(f"{netlist}: no extracted netlist; run 'signoff extract signoff/wirecode.toml {cell.name}'")
    base = Path(build_dir).resolve() / "char" / corner.name / cell.name
    arcs = []
    for output in cell.outputs:
        for pin in cell.inputs:
            for state, sense in logic.sensitizing_states(cell.functions[output], pin, cell.inputs):
                folder = base / f"{pin}_{output}_{_state_name(state)}"
                arcs.append(sim.Arc(cell, corner, pin, output, state, sense, folder, netlist))
    states = [dict(zip(cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(cell.inputs))]
    leakage = sim.Leakage(cell, corner, base / "leakage", netlist, states if cell.inputs else [])
    return arcs, leakage


def _run(job):
    if isinstance(job, sim.Arc):
        return sim.run_arc(job)
    return sim.run_leakage(job)


def characterise(names, corner_names, build_dir, extracted_dir, workers=None):
    """Every table of every named cell at every named corner, one ngspice session per job."""
    plan = []
    for corner_name in corner_names:
        if corner_name not in CORNERS:
            raise CharError(f"no corner '{corner_name}'; the corners are {', '.join(CORNERS)}")
        for name in names:
            cell = cells.cell(name)
            arcs, leakage = jobs_for(cell, CORNERS[corner_name], build_dir, extracted_dir)
            plan.append((corner_name, cell, arcs, leakage))
    jobs = [job for _, _, arcs, leakage in plan for job in arcs + [leakage]]
    workers = workers or os.cpu_count() or 1
    with multiprocessing.Pool(processes=max(1, min(workers, len(jobs)))) as pool:
        outcomes = pool.map(_run, jobs, chunksize=1)
    results = dict(zip((id(job) for job in jobs), outcomes))
    out = {}
    for corner_name, cell, arcs, leakage in plan:
        out.setdefault(corner_name, []).append({
            "cell": cell,
            "arcs": [(arc, results[id(arc)]) for arc in arcs],
            "leakage": list(zip(leakage.states, results[id(leakage)])),
        })
    return out
