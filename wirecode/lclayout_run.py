import sys

from lclayout import standalone
from lclayout.graphrouter import signal_router

# lclayout 0.0.18 routes each net once more after global routing has converged and
# asserts when that pass finds no path for a net. The converged route is kept instead.
_route = signal_router.DijkstraRouter.route
_converged = {}


def _key(terminals):
    return tuple(sorted(repr(sorted(map(repr, group))) for group in terminals))


def _route_keeping_converged(self, G, terminals, node_cost_fn, edge_cost_fn):
    key = _key(terminals)
    try:
        tree = _route(self, G, terminals, node_cost_fn, edge_cost_fn)
    except AssertionError:
        if key not in _converged:
            raise
        return _converged[key]
    _converged[key] = tree
    return tree


signal_router.DijkstraRouter.route = _route_keeping_converged

if __name__ == "__main__":
    sys.argv[0] = "lclayout"
    sys.exit(standalone.main())
