import dataclasses
import itertools
import multiprocessing
import os
from pathlib import Path

from .. import cells, logic
from . import sequential, sim, threestate
from .corners import CORNERS
from .errors import CharFailure


class CharError(CharFailure):
    pass


def _state_name(state):
    return "_".join(f"{name}{level}" for name, level in sorted(state.items())) or "alone"


def _place(cell, corner, build_dir, extracted_dir):
    netlist = Path(extracted_dir).resolve() / f"{cell.name}.spice"
    if not netlist.is_file():
        raise CharError(f"{netlist}: no extracted netlist; run 'signoff extract signoff/wirecode.toml {cell.name}'")
    return Path(build_dir).resolve() / "char" / corner.name / cell.name, netlist


def jobs_for(cell, corner, build_dir, extracted_dir, runs=None):
    base, netlist = _place(cell, corner, build_dir, extracted_dir)
    if cell.latch:
        return [], sequential.jobs(cell, corner, base, netlist, runs)
    complements = cell.complements or {}
    # outputs that one control releases at one level share their enable and disable runs
    groups = {}
    for output in cell.outputs:
        if cell.functions.get(f"{output}.three_state"):
            groups.setdefault(threestate.control(cell, output, complements), []).append(output)
    arcs, others = [], []
    for output in cell.outputs:
        released = cell.functions.get(f"{output}.three_state")
        controls = set()
        if released:
            enable, off = threestate.control(cell, output, complements)
            controls = {enable} | {c for c, source in complements.items() if source == enable}
            shared = groups[(enable, off)]
            kinds = ("enable", "disable", "capacitance") if output == shared[0] else ("capacitance",)
            others += [threestate.ThreeStateJob(cell, corner, output, kind, base / f"{output}_{kind}", netlist,
                                                complements, others=tuple(shared[1:]) if kind != "capacitance" else ())
                       for kind in kinds]
        for pin in cell.inputs:
            if pin in controls or pin in complements:
                continue
            # A complement switches with its pin, so it is no side input of the pin's arcs. Side
            # inputs outside the function are held at one legal state rather than walked.
            followers = tuple(c for c, source in complements.items() if source == pin)
            support = logic.names(logic.parse(cell.functions[output]))
            sides = [p for p in cell.inputs if p not in followers and p in support]
            held = {p: 0 for p in cell.inputs if p not in followers and p not in support and p != pin}
            for state, sense in logic.sensitizing_states(cell.functions[output], pin, sides):
                state = _with_complements(state | held, complements)
                if not _legal(state, complements, released):
                    continue
                folder = base / f"{pin}_{output}_{_state_name(state)}"
                arcs.append(sim.Arc(cell, corner, pin, output, state, sense, folder, netlist, followers=followers))
    arcs = merged(arcs)
    states = [dict(zip(cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(cell.inputs))]
    states = [state for state in states if _legal(state, complements, None)]
    leakage = sim.Leakage(cell, corner, base / "leakage", netlist, states if cell.inputs else [])
    # an input that no arc, enable or follower moves (a switch cell's Z) gets a run of its own
    moved = {pin for arc in arcs for pin in (arc.pin, *arc.followers)}
    moved |= {threestate.control(cell, job.output, complements)[0] for job in others}
    for pin in cell.inputs:
        if pin in moved or pin in complements:
            continue
        followers = tuple(c for c, source in complements.items() if source == pin)
        held = {p: 0 for p in cell.inputs if p != pin and p not in followers}
        others.append(sim.Charge(cell, corner, pin, held, base / f"{pin}_capacitance", netlist, followers))
    return arcs, [leakage] + others


def merged(arcs):
    """One run for the arcs that share a pin, a side state and followers, each output measured in it."""
    runs = {}
    for arc in arcs:
        key = (arc.pin, tuple(sorted(arc.state.items())), arc.followers)
        if key in runs:
            runs[key].others[arc.output] = arc.sense
        else:
            runs[key] = dataclasses.replace(arc, others={})
    return list(runs.values())


def expanded(arc, outcome):
    """(arc, points) for each output that a run measured."""
    senses = {arc.output: arc.sense} | arc.others
    return [(dataclasses.replace(arc, output=name, sense=senses[name], others={}), points)
            for name, points in outcome.items()]


def _with_complements(state, complements):
    """Each complement pin at the inverse of its source, where the state holds both."""
    return {pin: (1 - state[complements[pin]] if pin in complements and complements[pin] in state else level)
            for pin, level in state.items()}


def _legal(state, complements, released):
    """Complementary pins at opposite levels, and the output driven where it can be released."""
    for pin, source in complements.items():
        if pin in state and source in state and state[pin] == state[source]:
            return False
    if released and logic.evaluate(logic.parse(released), state):
        return False
    return True


def _run(job):
    if isinstance(job, sim.Arc):
        return sim.run_arc(job)
    if isinstance(job, sequential.LatchJob):
        return sequential.run(job)
    if isinstance(job, threestate.ThreeStateJob):
        return threestate.run(job)
    if isinstance(job, sim.Charge):
        return sim.run_charge(job)
    return sim.run_leakage(job)


def _pool(jobs, workers):
    """{id(job): outcome}, the longest runs first so that the pool ends together."""
    if not jobs:
        return {}
    order = sorted(range(len(jobs)), key=lambda k: getattr(jobs[k], "kind", "") not in ("setup", "hold", "open_setup", "pulse"))
    with multiprocessing.Pool(processes=max(1, min(workers, len(jobs)))) as pool:
        outcomes = pool.map(_run, [jobs[k] for k in order], chunksize=1)
    return {id(jobs[k]): outcome for k, outcome in zip(order, outcomes)}


def characterise(names, corner_names, build_dir, extracted_dir, workers=None):
    """Every table of every named cell at every named corner, one ngspice session per job."""
    for corner_name in corner_names:
        if corner_name not in CORNERS:
            raise CharError(f"no corner '{corner_name}'; the corners are {', '.join(CORNERS)}")
    workers = workers or os.cpu_count() or 1

    # a latch cell's runs are tried at the table's ends first, and only the slow side states are run whole
    scans = {}
    for corner_name in corner_names:
        for name in names:
            cell = cells.cell(name)
            if cell.latch:
                base, netlist = _place(cell, CORNERS[corner_name], build_dir, extracted_dir)
                scans[(corner_name, name)] = sequential.scans(cell, CORNERS[corner_name], base, netlist)
    tried = _pool([job for found in scans.values() for job in found], workers)

    plan = []
    for corner_name in corner_names:
        for name in names:
            cell = cells.cell(name)
            runs = None
            if cell.latch:
                runs = sequential.chosen([(job, tried[id(job)]) for job in scans[(corner_name, name)]])
            arcs, others = jobs_for(cell, CORNERS[corner_name], build_dir, extracted_dir, runs)
            plan.append((corner_name, cell, arcs, others))
    results = _pool([job for _, _, arcs, others in plan for job in arcs + others], workers)
    out = {}
    for corner_name, cell, arcs, others in plan:
        entry = {"cell": cell, "arcs": [pair for arc in arcs for pair in expanded(arc, results[id(arc)])]}
        if cell.latch:
            latch = entry["latch"] = {"arcs": [], "constraints": {}}
            for job in others:
                if job.kind == "arc":
                    latch["arcs"].append((job.runs[0], results[id(job)]))
                elif job.pin:
                    latch["constraints"][(job.kind, job.pin)] = results[id(job)]
                else:
                    latch[job.kind] = results[id(job)]
            entry["leakage"] = latch["leakage"]
        else:
            entry["leakage"] = list(zip(others[0].states, results[id(others[0])]))
            for job in others[1:]:
                outcome = results[id(job)]
                if isinstance(job, sim.Charge):
                    for pin, edges in outcome.items():
                        for edge, charge in edges.items():
                            entry.setdefault("charges", {}).setdefault(pin, {}).setdefault(edge, []).append(charge)
                    continue
                measured = {job.output: outcome} if job.kind == "capacitance" else outcome
                for output, found in measured.items():
                    entry.setdefault("three_state", {}).setdefault(output, {})[job.kind] = found
        out.setdefault(corner_name, []).append(entry)
    return out
