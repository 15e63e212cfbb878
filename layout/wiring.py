import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve

# SHEETS AND CUTS
# The kit's typical wiring figures (res_typical__cap_typical.spice): ohm a square, ohm a cut
SHEET = {"li1": 12.2, "met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047, "met5": 0.0285}
CUT = {"mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}


class Network:
    """Wire and cut resistances between named points, and resistor bodies between their heads."""

    def __init__(self):
        self.edges = []  # (start, end, ohms, kind, owner)

    def strap(self, layer, start, end, length, width):
        if length < 0 or width <= 0:
            raise ValueError(f"{layer} strap {start} to {end}: length {length}, width {width}")
        self.edges.append((start, end, SHEET[layer] * length / width, layer, None))

    def cuts(self, layer, lower, upper, count):
        if count < 1:
            raise ValueError(f"{layer} from {lower} to {upper} has no cut")
        self.edges.append((lower, upper, CUT[layer] / count, layer, None))

    def body(self, start, end, ohms, owner):
        self.edges.append((start, end, ohms, "body", owner))

    def solve(self, injections, owners, merge_metal=False):
        """Node voltages for currents injected at nodes (positive in), with only the bodies of
        `owners` present, and every metal join shorted if merge_metal. The last node of
        `injections` is the reference."""
        parent = {}

        def root(node):
            while parent.get(node, node) != node:
                node = parent[node]
            return node

        edges = []
        for a, b, ohms, kind, owner in self.edges:
            if kind == "body":
                if owner in owners:
                    edges.append((a, b, ohms))
            elif merge_metal:
                parent[root(a)] = root(b)
            else:
                edges.append((a, b, ohms))
        edges = [(root(a), root(b), ohms) for a, b, ohms in edges]
        injected = {}
        for node, amps in injections.items():
            injected[root(node)] = injected.get(root(node), 0.0) + amps
        reference = root(list(injections)[-1])

        reach, frontier = {reference}, [reference]
        neighbours = {}
        for a, b, _ in edges:
            neighbours.setdefault(a, []).append(b)
            neighbours.setdefault(b, []).append(a)
        while frontier:
            node = frontier.pop()
            for other in neighbours.get(node, []):
                if other not in reach:
                    reach.add(other)
                    frontier.append(other)
        missing = [node for node in injections if root(node) not in reach]
        if missing:
            raise ValueError(f"not connected to {list(injections)[-1]}: {', '.join(map(str, missing))}")
        if abs(sum(injections.values())) > 1e-12:
            raise ValueError("injected currents do not sum to zero")

        index = {node: k for k, node in enumerate(sorted(reach - {reference}, key=str))}
        rows, columns, values = [], [], []
        for a, b, ohms in edges:
            if a not in reach or a == b:
                continue
            if ohms <= 0:
                raise ValueError(f"resistance {ohms} between {a} and {b}")
            g = 1.0 / ohms
            for node, other in ((a, b), (b, a)):
                if node in index:
                    rows.append(index[node])
                    columns.append(index[node])
                    values.append(g)
                    if other in index:
                        rows.append(index[node])
                        columns.append(index[other])
                        values.append(-g)
        conductance = coo_matrix((values, (rows, columns)), shape=(len(index), len(index))).tocsc()
        current = np.zeros(len(index))
        for node, amps in injected.items():
            if node in index:
                current[index[node]] += amps
        voltage = np.atleast_1d(spsolve(conductance, current))
        result = {node: voltage[k] for node, k in index.items()}
        result[reference] = 0.0
        nodes = set(parent) | set(result) | set(injections)
        return {node: result[root(node)] for node in nodes if root(node) in result}

    def drop(self, sources, sinks, owners, start, end):
        """Metal and via resistance between two points, with the bodies of `owners` carrying one
        unit of current from the sources to the sinks (each a {node: share}): the drop from start
        to end, less the same drop with every metal join shorted."""
        injections = dict(sources)
        for node, share in sinks.items():
            injections[node] = injections.get(node, 0.0) - share
        last = list(sinks)[-1]
        injections[last] = injections.pop(last)  # the reference
        figures = []
        for merge in (False, True):
            voltage = self.solve(injections, owners, merge)
            figures.append(average(voltage, start) - average(voltage, end))
        return figures[0] - figures[1]


def average(voltage, points):
    if isinstance(points, dict):
        return sum(share * voltage[node] for node, share in points.items()) / sum(points.values())
    return voltage[points]
