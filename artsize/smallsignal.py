import numpy as np

GROUND = "0"
SOURCE = "in"
TERMINALS = "GDSB"


class Network:
    """A linear network of conductances, capacitances and transconductances, solved by nodal
    analysis at many points and frequencies at once. Node "0" is ground and node "in" is a
    unit voltage source."""

    def __init__(self, nodes, points):
        self.index = {name: k for k, name in enumerate(nodes)}
        size = len(nodes)
        self.conductance_matrix = np.zeros((points, size, size))
        self.capacitance_matrix = np.zeros((points, size, size))
        self.conductance_drive = np.zeros((points, size))
        self.capacitance_drive = np.zeros((points, size))

    def _stamp(self, row, column, value, capacitive):
        """Add value to the row's equation for the column's voltage."""
        if row in (GROUND, SOURCE):
            return
        matrix, drive = (
            (self.capacitance_matrix, self.capacitance_drive) if capacitive else (self.conductance_matrix, self.conductance_drive)
        )
        r = self.index[row]
        if column == SOURCE:
            drive[:, r] -= value
        elif column != GROUND:
            matrix[:, r, self.index[column]] += value

    def admittance(self, a, b, value, capacitive=False):
        for row, column, sign in ((a, a, 1), (a, b, -1), (b, b, 1), (b, a, -1)):
            self._stamp(row, column, sign * value, capacitive)

    def conductance(self, a, b, value):
        self.admittance(a, b, value)

    def capacitance(self, a, b, value):
        self.admittance(a, b, value, capacitive=True)

    def inverted_capacitance(self, a, b, value):
        """A capacitance from node a to the mirror image -v(b) of node b, as a differential
        half circuit sees a capacitor that crosses to the other side."""
        self._stamp(a, a, value, True)
        self._stamp(a, b, value, True)

    def transconductance(self, out_from, out_to, control_plus, control_minus, value):
        """A current value * (v(control_plus) - v(control_minus)) leaving out_from into out_to."""
        for row, sign in ((out_from, 1), (out_to, -1)):
            self._stamp(row, control_plus, sign * value, False)
            self._stamp(row, control_minus, -sign * value, False)

    def estimate(self, drain, gate, source, body, point, control=None):
        """The sizing's first-order MOS, which chooses the currents: reciprocal capacitances
        from cgs, cgd and cdd alone, and a source junction taken equal to the drain's."""
        junction = np.maximum(point["CDD"] - point["CGD"], 0.0)
        capacitors = {
            "GS": point["CGS"], "GD": point["CGD"], "GB": np.maximum(point["CGG"] - point["CGS"] - point["CGD"], 0.0),
            "DB": junction, "SB": junction,
        }
        capacitance = {x + y: 0 * junction for x in TERMINALS for y in TERMINALS}
        for (a, b), value in capacitors.items():
            for pair, sign in ((a + a, 1), (b + b, 1), (a + b, -1), (b + a, -1)):
                capacitance[pair] = capacitance[pair] + sign * value
        self._matrices(drain, gate, source, body, point, control, capacitance)

    def device(self, drain, gate, source, body, point, control=None, scale=1.0):
        """A MOS device as its four-terminal conductance and capacitance matrices, with its
        drain and source junctions, from table quantities at its own operating point. The
        capacitance matrix is BSIM4's, dQX/dVY, which is not symmetric. The stamp is the same
        for either polarity. control, where given, is the node whose voltage the conductances
        see in place of the gate's, which opens a loop at the device's transconductance."""
        capacitance = {x + y: point[f"C{x}{y}"] for x in TERMINALS for y in TERMINALS}
        capacitance["GS"], capacitance["GD"] = -point["CGS"], -point["CGD"]
        for side, junction in (("D", point["CAPBD"]), ("S", point["CAPBS"])):
            for pair, sign in ((side + side, 1), ("BB", 1), (side + "B", -1), ("B" + side, -1)):
                capacitance[pair] = capacitance[pair] + sign * junction
        self._matrices(drain, gate, source, body, point, control, capacitance, scale)

    def _matrices(self, drain, gate, source, body, point, control, capacitance, scale=1.0):
        nodes = {"G": gate, "D": drain, "S": source, "B": body}
        controls = dict(nodes, G=control or gate)
        gm, gds, gmb = point["GM"], point["GDS"], point["GMB"]
        drained = {"G": gm, "D": gds, "S": -(gm + gmb + gds), "B": gmb}
        conductance = {f"D{y}": value for y, value in drained.items()}
        conductance.update({f"S{y}": -value for y, value in drained.items()})
        for (x, y), value in conductance.items():
            self._mirrored(nodes[x], controls[y], scale * value, False)
        for (x, y), value in capacitance.items():
            self._mirrored(nodes[x], nodes[y], scale * value, True)

    def _mirrored(self, row, column, value, capacitive):
        """Stamp where a node written -NAME is the mirror image of NAME and one written ~NAME is
        the other half's copy of NAME at the same voltage, as in the common mode. Such a node's
        own equation is the other half's, so its row is left out."""
        if row.startswith(("-", "~")):
            return
        if column.startswith("-"):
            column, value = column[1:], -value
        elif column.startswith("~"):
            column = column[1:]
        self._stamp(row, column, value, capacitive)

    def solve(self, frequencies):
        """Node voltages, shaped (point, frequency, node), for the unit source."""
        s = 2j * np.pi * np.asarray(frequencies)[None, :, None, None]
        matrix = self.conductance_matrix[:, None] + s * self.capacitance_matrix[:, None]
        drive = self.conductance_drive[:, None, :] + s[..., 0] * self.capacitance_drive[:, None, :]
        return np.linalg.solve(matrix, drive[..., None])[..., 0]

    def step(self, interval, count):
        """Node voltages, shaped (point, time, node), after a unit step of the source at time 0
        from rest, by the trapezoidal rule at count steps of interval."""
        forward = np.linalg.inv(self.capacitance_matrix / interval + self.conductance_matrix / 2)
        backward = self.capacitance_matrix / interval - self.conductance_matrix / 2
        voltages = np.zeros(self.conductance_drive.shape)
        found = np.empty((voltages.shape[0], count, voltages.shape[1]))
        for k in range(count):
            # In the first interval the source rises from 0 to 1, which its capacitive drive sees
            # once and its conductive drive by the mean of the two ends.
            drive = self.conductance_drive / 2 + self.capacitance_drive / interval if k == 0 else self.conductance_drive
            right = np.einsum("pij,pj->pi", backward, voltages) + drive
            voltages = np.einsum("pij,pj->pi", forward, right)
            found[:, k] = voltages
        return found

    def voltage(self, solution, node):
        return solution[..., self.index[node]]


def crossing(frequencies, response):
    """The first frequency at which |response| falls through 1, by interpolation in log-log,
    and the unwrapped phase there in degrees, for each point. NaN where it never crosses."""
    magnitude = np.abs(response)
    phase = np.degrees(np.unwrap(np.angle(response), axis=1))
    logs = np.log10(frequencies)
    found = np.full(len(response), np.nan)
    angle = np.full(len(response), np.nan)
    for p in range(len(response)):
        below = np.flatnonzero((magnitude[p, :-1] >= 1) & (magnitude[p, 1:] < 1))
        if not below.size:
            continue
        k = below[0]
        a, b = np.log10(magnitude[p, k]), np.log10(magnitude[p, k + 1])
        fraction = a / (a - b)
        found[p] = 10 ** (logs[k] + fraction * (logs[k + 1] - logs[k]))
        angle[p] = phase[p, k] + fraction * (phase[p, k + 1] - phase[p, k])
    return found, angle
