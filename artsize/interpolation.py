import numpy as np


OFFSETS = np.arange(-1, 3)


class Axis:
    """One table axis, with the denominators of its local cubic Lagrange weights computed
    once. Each value takes the four nodes round its interval, or three at the ends of the
    axis, where the fourth weight is zero."""

    def __init__(self, nodes):
        self.nodes = np.asarray(nodes, dtype=float)
        count = len(self.nodes)
        self.count = count
        index = np.arange(count - 1)[:, None] + OFFSETS
        self.valid = (index >= 0) & (index < count)
        self.index = np.minimum(np.maximum(index, 0), count - 1)
        points = self.nodes[self.index]
        inverse = np.zeros(index.shape)
        for k in range(4):
            product = np.ones(count - 1)
            for m in range(4):
                if m != k:
                    product *= np.where(self.valid[:, m], points[:, k] - points[:, m], 1.0)
            inverse[:, k] = np.where(self.valid[:, k], 1 / np.where(self.valid[:, k], product, 1.0), 0.0)
        self.inverse = inverse

    def weights(self, x):
        interval = np.minimum(np.maximum(np.searchsorted(self.nodes, x, side="right") - 1, 0), self.count - 2)
        index = self.index[interval]
        offset = np.where(self.valid[interval], x[:, None] - self.nodes[index], 1.0)
        d0, d1, d2, d3 = offset.T
        products = np.stack((d1 * d2 * d3, d0 * d2 * d3, d0 * d1 * d3, d0 * d1 * d2), axis=1)
        return index, products * self.inverse[interval]


class Axes:
    """Several axes searched as one, so that the weights of Vsb, Vgs and Vds at every point
    take one pass of array operations. Axis k's nodes are shifted by SHIFT times k."""

    SHIFT = 100.0

    def __init__(self, axes):
        parts = [Axis(nodes) for nodes in axes]
        self.counts = np.array([part.count for part in parts])
        self.node_start = np.concatenate([[0], np.cumsum(self.counts)[:-1]])
        self.row_start = np.concatenate([[0], np.cumsum(self.counts - 1)[:-1]])
        self.nodes = np.concatenate([part.nodes + k * self.SHIFT for k, part in enumerate(parts)])
        self.local = np.concatenate([part.nodes for part in parts])
        self.index = np.concatenate([part.index for part in parts])
        self.valid = np.concatenate([part.valid for part in parts])
        self.inverse = np.concatenate([part.inverse for part in parts])

    def weights(self, values, which):
        """Local node indices and weights of each value on the axis that which names."""
        position = np.searchsorted(self.nodes, values + which * self.SHIFT, side="right") - 1
        local = np.minimum(np.maximum(position - self.node_start[which], 0), self.counts[which] - 2)
        row = self.row_start[which] + local
        index = self.index[row]
        offset = np.where(self.valid[row], values[:, None] - self.local[index + self.node_start[which][:, None]], 1.0)
        d0, d1, d2, d3 = offset.T
        products = np.stack((d1 * d2 * d3, d0 * d2 * d3, d0 * d1 * d3, d0 * d1 * d2), axis=1)
        return index, products * self.inverse[row]


_axes = {}


def axis(nodes):
    """The Axis of these nodes, built once for each set of nodes."""
    nodes = np.asarray(nodes, dtype=float)
    key = nodes.tobytes()
    if key not in _axes:
        _axes[key] = Axis(nodes)
    return _axes[key]


def point_weights(nodes, x, raw_nodes, raw_x, on_node):
    """Node indices and weights of one value on an axis, exact at every node: a value within
    on_node of a node, by the raw coordinates, takes that node alone."""
    hits = np.flatnonzero(np.abs(raw_nodes - raw_x) <= on_node * max(1.0, abs(raw_x)))
    if hits.size:
        return np.array([hits[0]]), np.array([1.0])
    index, weights = axis(nodes).weights(np.array([x], dtype=float))
    keep = weights[0] != 0
    return index[0][keep], weights[0][keep]
