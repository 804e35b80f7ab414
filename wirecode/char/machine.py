import collections
import itertools
from dataclasses import dataclass

from .. import logic
from .errors import CharFailure

STATE = "IQ"                    # the stored value, as the output functions name it


class MachineError(CharFailure):
    pass


@dataclass(frozen=True)
class State:
    levels: tuple               # input levels in the cell's input order
    stored: int

    def vector(self, inputs):
        return dict(zip(inputs, self.levels))


@dataclass(frozen=True)
class Event:
    pin: str
    before: State
    after: State
    changes: dict               # output: edge ("rise" or "fall") of each output that switches

    @property
    def edge(self):
        return "rise" if self.after.levels > self.before.levels else "fall"


class Machine:
    """A latch cell as its catalogue describes it: enable, data_in, preset and clear expressions
    over the input pins, and output functions of the pins and IQ."""

    def __init__(self, cell):
        if not cell.latch:
            raise MachineError(f"{cell.name}: no latch description in the catalogue")
        self.cell = cell
        self.inputs = list(cell.inputs)
        self.complements = dict(cell.complements or {})
        description = cell.latch
        for key in ("enable", "data_in"):
            if key not in description:
                raise MachineError(f"{cell.name}: the latch description lacks '{key}'")
        try:
            self.enable = logic.parse(description["enable"])
            self.data = logic.parse(description["data_in"])
            self.preset = logic.parse(description.get("preset", "0"))
            self.clear = logic.parse(description.get("clear", "0"))
            self.functions = {output: logic.parse(cell.functions[output]) for output in cell.outputs}
        except (logic.LogicError, KeyError) as error:
            raise MachineError(f"{cell.name}: {error}") from None
        known = set(self.inputs)
        for name, tree in (("enable", self.enable), ("data_in", self.data), ("preset", self.preset),
                           ("clear", self.clear)):
            if logic.names(tree) - known:
                raise MachineError(f"{cell.name}: the latch's {name} names {sorted(logic.names(tree) - known)}, "
                                   f"which are no input pins")
        for output, tree in self.functions.items():
            if logic.names(tree) - known - {STATE}:
                raise MachineError(f"{cell.name}: {output} names {sorted(logic.names(tree) - known - {STATE})}")
        enables = logic.names(self.enable)
        if len(enables) != 1:
            raise MachineError(f"{cell.name}: the latch's enable must be one pin, not {sorted(enables)}")
        self.enable_pin = next(iter(enables))
        self.data_pins = [pin for pin in self.inputs if pin in logic.names(self.data)]

    # FUNCTION
    def stored(self, vector, old):
        """IQ once the inputs have settled at vector, from old."""
        if logic.evaluate(self.preset, vector):
            return 1
        if logic.evaluate(self.clear, vector):
            return 0
        if logic.evaluate(self.enable, vector):
            return logic.evaluate(self.data, vector)
        return old

    def forced(self, vector):
        """The stored value that the vector sets whatever came before, or None where it holds."""
        zero, one = self.stored(vector, 0), self.stored(vector, 1)
        return zero if zero == one else None

    def outputs(self, state):
        values = state.vector(self.inputs) | {STATE: state.stored}
        return {output: logic.evaluate(tree, values) for output, tree in self.functions.items()}

    def legal(self, levels):
        vector = dict(zip(self.inputs, levels))
        return all(vector[pin] != vector[source] for pin, source in self.complements.items())

    def states(self):
        """Every settled state: each legal vector with each value it can hold."""
        found = []
        for levels in itertools.product((0, 1), repeat=len(self.inputs)):
            if not self.legal(levels):
                continue
            vector = dict(zip(self.inputs, levels))
            for stored in (0, 1):
                if self.stored(vector, stored) == stored:
                    found.append(State(levels, stored))
        return found

    # MOVES
    def flipped(self, levels, pin):
        """The vector after pin switches, with any complement of it switching too."""
        moving = {pin} | {other for other, source in self.complements.items() if source == pin}
        return tuple(1 - level if name in moving else level for name, level in zip(self.inputs, levels))

    def step(self, state, pin):
        levels = self.flipped(state.levels, pin)
        after = State(levels, self.stored(dict(zip(self.inputs, levels)), state.stored))
        before, now = self.outputs(state), self.outputs(after)
        changes = {output: ("rise" if now[output] else "fall") for output in before if before[output] != now[output]}
        return Event(pin, state, after, changes)

    def movers(self):
        """Pins that are switched on their own; a complement switches with its source."""
        return [pin for pin in self.inputs if pin not in self.complements]

    def path(self, target):
        """Vectors from one that forces the target's stored value to the target, one pin switching per
        step, along which the stored value stays put."""
        starts = [levels for levels in itertools.product((0, 1), repeat=len(self.inputs))
                  if self.legal(levels) and self.forced(dict(zip(self.inputs, levels))) == target.stored]
        if not starts:
            raise MachineError(f"{self.cell.name}: no input vector sets IQ = {target.stored}")
        previous = {levels: None for levels in starts}
        queue = collections.deque(starts)
        while queue:
            levels = queue.popleft()
            if levels == target.levels:
                route = []
                while levels is not None:
                    route.append(levels)
                    levels = previous[levels]
                return route[::-1]
            for pin in self.movers():
                following = self.flipped(levels, pin)
                vector = dict(zip(self.inputs, following))
                if following in previous or not self.legal(following):
                    continue
                if self.stored(vector, target.stored) != target.stored:
                    continue
                previous[following] = levels
                queue.append(following)
        raise MachineError(f"{self.cell.name}: no way to {target} that keeps IQ = {target.stored}")

    # RUNS
    def pulses(self):
        """(first event, second event) for each settled state and pin: the pin switches and switches
        back. A pair that returns to its start is kept once, from its lower start."""
        runs, seen = [], set()
        for state in self.states():
            for pin in self.movers():
                first = self.step(state, pin)
                second = self.step(first.after, pin)
                if not first.changes and not second.changes:
                    continue
                if second.after == state:
                    key = (pin, frozenset((state, first.after)))
                    if key in seen:
                        continue
                    seen.add(key)
                    if state.levels[self.inputs.index(pin)] == 1:
                        first, second = self.step(first.after, pin), self.step(state, pin)
                runs.append((first, second))
        return runs

    def quiet(self, pin):
        """A settled state from which pin can switch both ways with no output moving, preferring one
        whose quiet does not depend on IQ, then one with preset and clear released, then one with the
        other control pins at their released levels; None if there is none."""
        candidates = []
        for state in self.states():
            first = self.step(state, pin)
            second = self.step(first.after, pin)
            if first.changes or second.changes or second.after != state:
                continue
            # quiet whatever IQ holds, where the vector sets IQ or the other value is quiet too
            other = State(state.levels, 1 - state.stored)
            either = self.forced(state.vector(self.inputs)) is not None or (
                self.stored(other.vector(self.inputs), other.stored) == other.stored
                and not self.step(other, pin).changes and not self.step(self.step(other, pin).after, pin).changes)
            low = state.levels[self.inputs.index(pin)] == 0
            vector = state.vector(self.inputs)
            controlled = logic.evaluate(self.preset, vector) or logic.evaluate(self.clear, vector)
            asserting = sum(vector[name] != level for name, level in self.released().items() if name != pin)
            candidates.append((not either, controlled, asserting, not low, state.levels, state.stored, state))
        return min(candidates)[-1] if candidates else None

    def released(self):
        """{pin: level} of the pins outside data and enable, each at the level under which preset or
        clear holds for fewer vectors (RN = 1, say)."""
        levels = {}
        for pin in self.inputs:
            if pin in self.data_pins or pin == self.enable_pin:
                continue
            counts = [0, 0]
            for vector in itertools.product((0, 1), repeat=len(self.inputs)):
                values = dict(zip(self.inputs, vector))
                counts[values[pin]] += logic.evaluate(self.preset, values) or logic.evaluate(self.clear, values)
            levels[pin] = 0 if counts[0] < counts[1] else 1
        return levels

    def races(self, pin, edge, enable_edge, first):
        """Settled states where pin's `edge` and the enable's `enable_edge` give different outputs in the
        two orders. `first` is "pin" or "enable", the order whose outcome the limit protects. Returns
        (start, outputs after the protected order, outputs after the other)."""
        found = []
        for state in self.states():
            levels = state.vector(self.inputs)
            if levels[pin] != (0 if edge == "rise" else 1):
                continue
            if levels[self.enable_pin] != (0 if enable_edge == "rise" else 1):
                continue
            pin_first = self.step(self.step(state, pin).after, self.enable_pin).after
            enable_first = self.step(self.step(state, self.enable_pin).after, pin).after
            kept, lost = (pin_first, enable_first) if first == "pin" else (enable_first, pin_first)
            if self.outputs(kept) != self.outputs(lost):
                found.append((state, self.outputs(kept), self.outputs(lost)))
        return found

    def liberty_form(self):
        """'latch' where the data pins stay out of preset and clear, else 'statetable', since a data pin
        that also sets or clears would be read as an asynchronous control (C3)."""
        controls = logic.names(self.preset) | logic.names(self.clear)
        return "statetable" if controls & set(self.data_pins) else "latch"

    def statetable(self):
        """(input names, rows) of a Liberty statetable for IQ, one row per input vector."""
        rows = []
        for levels in itertools.product((0, 1), repeat=len(self.inputs)):
            vector = dict(zip(self.inputs, levels))
            forced = self.forced(vector)
            words = " ".join("H" if level else "L" for level in levels)
            rows.append(f"{words} : - : {'N' if forced is None else 'HL'[1 - forced]}")
        return " ".join(self.inputs), rows
