import numpy as np

from artsize import passives
from artsize.circuit import HEADROOM
from artsize.cli import InputError
from artsize.operating import PER_FINGER, OperatingError, fingers, solve
from artsize.ota.topology import NOT_SATURATED, topology

SWEEPS = 40
SETTLED = 5e-5
NO_ROOM = 0.005


class SizingError(InputError, RuntimeError):
    pass


class HeadroomError(SizingError):
    """A device left with no room between drain and source, so that it cannot be solved."""

    def __init__(self, device, message):
        self.device = device
        super().__init__(message)


class Operating:
    """Node voltages and device operating points of the OTA at many points at once."""

    def __init__(self, design, sizes, points, folder=None, start=None):
        self.design = design
        self.sizes = sizes
        self.points = list(points)
        self.folder = folder
        self.pairs = [(p.process, p.temp) for p in self.points]
        self.vdd = np.array([p.vdd for p in self.points])
        self.nodes = {}
        self.bias = {}
        self.devices = {}
        self.raw_vds = {}
        self.guesses = {}
        self.damping = {}
        self.roles = {device.name: device.role for device in topology(design)}
        self.start = start if start is not None and start.points[0] == self.points[0] else None
        if self.start is not None:
            self.guesses = {name: self._from_start(value) for name, value in self.start.guesses.items()}
        self._solve()

    def _from_start(self, values):
        """A value of the earlier solve as a first guess here: the same point's where the
        point lists match, and the first point's everywhere else."""
        values = np.asarray(values, dtype=float)
        if len(values) == len(self.points) and self.start.points == self.points:
            return values.copy()
        return np.full(len(self.points), values[0])

    def _guess(self, node, default):
        if self.start is None or node not in self.start.nodes:
            return default + 0 * self.vdd
        return self._from_start(self.start.nodes[node])

    # devices
    def finger(self, name):
        size = self.sizes[name]
        return fingers(size.type, size.l, self.pairs, self.folder)

    def _room(self, name, vds):
        vds = np.asarray(vds, dtype=float) + 0 * self.vdd
        if np.any(vds < NO_ROOM):
            p = int(np.argmin(vds))
            raise HeadroomError(
                name,
                f"{name} ({self.roles[name]}) has {vds[p] * 1000:.0f} mV between drain and source at "
                f"{self.points[p].name}, far under the {HEADROOM * 1000:.0f} mV margin"
            )

    def current(self, name, vgs, vds, vsb, check=True):
        if check:
            self._room(name, vds)
        size = self.sizes[name]
        return size.count * self.finger(name).current(vgs, _clamp(vds), vsb)[0]

    def vgs(self, name, current, vds, vsb, diode=False, check=True):
        if check:
            self._room(name, vds)
        size = self.sizes[name]
        finger = self.finger(name)
        value = finger.vgs(current / size.count, _clamp(vds), vsb, diode=diode, guess=self.guesses.get(name))
        self.guesses[name] = value
        slopes = finger.slopes
        self.damping[name] = 1 + (slopes["GMB"] + slopes["GDS"]) / slopes["GM"]
        return value

    def resistance(self, name):
        size = self.sizes[name]
        kind = size.type.rsplit("_", 1)[0]
        return np.array([passives.resistance(kind, size.w, size.l, p.process, p.rc, p.temp) for p in self.points])

    def capacitance(self, name):
        size = self.sizes[name]
        return np.array([size.m * passives.capacitance(size.w, size.l, p.process, p.rc, p.temp) for p in self.points])

    def record(self, name, vgs, vds, vsb):
        self.raw_vds[name] = np.asarray(vds, dtype=float) + 0 * self.vdd
        size = self.sizes[name]
        point = self.finger(name).at(vgs, _clamp(vds), vsb)
        for key in point:
            if key not in PER_FINGER:
                point[key] = point[key] * size.count
        point["VGS"] = np.asarray(vgs, dtype=float) + 0 * self.vdd
        point["VDS"] = self.raw_vds[name]
        point["VSB"] = np.asarray(vsb, dtype=float) + 0 * self.vdd
        point["MARGIN"] = point["VDS"] - point["VDSAT"]
        self.devices[name] = point

    # solve
    def _solve(self):
        design = self.design
        self.bias.update(
            Rz=self.resistance("Rz"), Cc=self.capacitance("Cc"), RS=self.resistance("RS1"), CS=self.capacitance("CS1")
        )
        self._reference()
        self._cascode_biases()
        vcmo = design["conditions"]["vcmo"]
        if design["first_stage"]["topology"] == "folded_cascode":
            self._folded()
        else:
            self._telescopic()
        self._cmfb()
        self._switches(vcmo)
        self._startup()
        self.supply_current = self._supply_current()

    def _reference(self):
        vdd = self.vdd
        resistor = self.resistance("RB")
        self.bias["RB"] = resistor
        one = self.sizes["MB1"].count

        # The bracket's ends are far from the operating point, so headroom is checked only there.
        def branches(va):
            ia = self.current("MB1", va, va, 0.0, check=False)
            vsg = self.vgs("MB3", ia, vdd - va, 0.0, check=False)
            ib = self.current("MB4", vsg, vsg, 0.0, check=False)
            drop = ib * resistor
            i2 = self.current("MB2", np.maximum(va - drop, 0.0), vdd - vsg - drop, np.minimum(drop, 1.6), check=False)
            return ia, vsg, ib, drop, i2

        target = self.design["bias"]["reference_ua"] * 1e-6
        middle = self.finger("MB1").vgs(target / one + 0 * vdd, 0.5, 0.0, diode=True)
        self._room("MB1", middle)

        def residual(va):
            _, _, ib, _, i2 = branches(va)
            return np.log(np.maximum(i2, 1e-30) / ib)

        # Search near the earlier solve or the design current first, then over 1/20 to 20 times it.
        va = None
        brackets = [] if self.start is None else [(self._guess("VA", 0) - 0.005, self._guess("VA", 0) + 0.005)]
        for spread in (1.5, 20):
            brackets.append((
                self.finger("MB1").vgs(target / spread / one + 0 * vdd, middle, 0.0, diode=True),
                self.finger("MB1").vgs(target * spread / one + 0 * vdd, middle, 0.0, diode=True),
            ))
        for low, high in brackets:
            try:
                va = solve(residual, low, high, tolerance=1e-6, what="beta-multiplier reference")
                break
            except OperatingError as error:
                reason = error
        if va is None:
            raise SizingError(f"the reference has no operating point between 1/20 and 20 times its current: {reason}")
        ia, vsg, ib, drop, _ = branches(va)
        for name, vds in (("MB1", va), ("MB2", vdd - vsg - drop), ("MB3", vdd - va), ("MB4", vsg)):
            self._room(name, vds)
        self.nodes.update(VA=va, VP=vdd - vsg, VR=drop)
        self.bias.update(reference=ia, reference_b=ib, vsg=vsg)
        self.record("MB1", va, va, 0.0)
        self.record("MB2", va - drop, vdd - vsg - drop, drop)
        self.record("MB3", vsg, vdd - va, 0.0)
        self.record("MB4", vsg, vsg, 0.0)

    def _cascode_bias(self, feed, triode, replica, drop, feed_vgs, feed_drain):
        """A replica diode over a triode device that carries the feed's current. Newton steps
        on the triode device's drop, whose gate and drain both move with it."""
        bottom = self.finger(triode)
        count = self.sizes[triode].count
        gate = drop + self._guess(f"{replica}_VGS", 0.5)
        for _ in range(SWEEPS):
            current = self.current(feed, feed_vgs, feed_drain(gate, drop), 0.0)
            vgs = self.vgs(replica, current, gate - drop, drop, diode=True)
            found, gm, gds, _ = bottom.current(drop + vgs, drop, 0.0)
            step = (current / count - found) / (gm + gds)
            drop = np.clip(drop + np.clip(step, -0.1, 0.1), 0.002, 1.59 - vgs)
            gate = drop + vgs
            if np.all(np.abs(step) < SETTLED):
                break
        else:
            raise SizingError(f"the cascode bias of {replica} did not settle")
        self.nodes[f"{replica}_VGS"] = vgs
        return drop, vgs, current

    def _cascode_biases(self):
        vdd, va, vsg = self.vdd, self.nodes["VA"], self.bias["vsg"]
        # PMOS: MB5 sinks from VBPC; MB7 is a diode from ZP; MB6 in triode sets VDD - ZP.
        drop, replica, current = self._cascode_bias(
            "MB5", "MB6", "MB7", vdd - self._guess("ZP", vdd[0] - self.design["first_stage"]["pmos_drop_v"]),
            va, lambda gate, drop: vdd - gate,
        )
        vbpc = vdd - drop - replica
        self.nodes.update(VBPC=vbpc, ZP=vdd - drop)
        self.bias["pmos_bias"] = current
        self.record("MB5", va, vbpc, 0.0)
        self.record("MB6", vdd - vbpc, drop, 0.0)
        self.record("MB7", replica, replica, drop)
        # NMOS: MB8 sources into VBNC; MB9 is a diode down to ZN; MB10 in triode sets ZN.
        drop, replica, current = self._cascode_bias(
            "MB8", "MB10", "MB9", self._guess("ZN", self.design["first_stage"]["nmos_drop_v"]), vsg, lambda gate, drop: vdd - gate,
        )
        vbnc = drop + replica
        self.nodes.update(VBNC=vbnc, ZN=drop)
        self.bias["nmos_bias"] = current
        self.record("MB8", vsg, vdd - vbnc, 0.0)
        self.record("MB9", replica, replica, drop)
        self.record("MB10", vbnc, drop, 0.0)

    def _second_stage(self):
        vdd, va, vcmo = self.vdd, self.nodes["VA"], self.design["conditions"]["vcmo"]
        vpo = self._guess("VPO", 0) if self.start is not None else vdd - 0.6
        for _ in range(SWEEPS):
            sink = self.current("MB11", va, vpo, 0.0)
            vsg = self.vgs("MB12", sink, vdd - vpo, 0.0, diode=True)
            following = vdd - vsg
            if np.all(np.abs(following - vpo) < SETTLED):
                break
            vpo = following
        else:
            raise SizingError("the second-stage source bias did not settle")
        self.nodes["VPO"] = vpo
        self.bias.update(vsg_output=vsg, output_bias=sink)
        self.record("MB11", va, vpo, 0.0)
        self.record("MB12", vsg, vsg, 0.0)
        second = self.current("M14", vsg, vdd - vcmo, 0.0)
        first_output = self.vgs("M12", second, vcmo, 0.0)
        return second, first_output

    def _lower_branch(self, branch, first_output, y):
        vbnc = self.nodes["VBNC"]
        for _ in range(SWEEPS):
            vgs8 = self.vgs("M8", branch, first_output - y, y)
            following = y + (vbnc - vgs8 - y) / self.damping["M8"]
            if np.all(np.abs(following - y) < SETTLED):
                break
            y = following
        control = self.vgs("M10", branch, y, 0.0)
        return vgs8, following, control

    def _folded(self):
        vdd, va, vsg = self.vdd, self.nodes["VA"], self.bias["vsg"]
        vcmi, vcmo = self.design["conditions"]["vcmi"], self.design["conditions"]["vcmo"]
        tail = self._guess("T", vcmi - 0.7)
        fold = self._guess("X", 0) if self.start is not None else vdd - 0.3
        y = self._guess("Y", 0.3)
        second, first_output = self._second_stage()
        previous = None
        for _ in range(SWEEPS):
            tail_current = self.current("M3", va, tail, 0.0)
            vgs1 = self.vgs("M1", tail_current / 2, fold - tail, tail)
            tail = tail + (vcmi - vgs1 - tail) / self.damping["M1"]
            source = self.current("M4", vsg, vdd - fold, 0.0)
            branch = source - tail_current / 2
            if np.any(branch <= 0):
                p = int(np.argmax(branch <= 0))
                raise SizingError(f"at {self.points[p].name} the fold sources carry less than the input devices")
            vsg6 = self.vgs("M6", branch, fold - first_output, vdd - fold)
            fold = fold + (self.nodes["VBPC"] + vsg6 - fold) / self.damping["M6"]
            vgs8, y, control = self._lower_branch(branch, first_output, y)
            state = np.concatenate([tail, fold, y])
            if previous is not None and np.all(np.abs(state - previous) < SETTLED):
                break
            previous = state
        else:
            raise SizingError("the first stage's node voltages did not settle")
        self.nodes.update(T=tail, X=fold, O1=first_output, Y=y, VCMFB_NEEDED=control, OUT=vcmo + 0 * vdd)
        self.bias.update(tail=tail_current, input=tail_current / 2, branch=branch, fold=source, second=second)
        self.record("M1", vgs1, fold - tail, tail)
        self.record("M3", va, tail, 0.0)
        self.record("M4", vsg, vdd - fold, 0.0)
        self.record("M6", vsg6, fold - first_output, vdd - fold)
        self.record("M8", vgs8, first_output - y, y)
        self.record("M12", first_output, vcmo, 0.0)
        self.record("M14", self.bias["vsg_output"], vdd - vcmo, 0.0)

    def _telescopic(self):
        """The PMOS-input telescopic stage, with the cascode gate put where the input device and
        the PMOS cascode get equal margins, which is the most any cascode bias can give both."""
        vdd, vsg = self.vdd, self.bias["vsg"]
        vcmi, vcmo = self.design["conditions"]["vcmi"], self.design["conditions"]["vcmo"]
        tail = vcmi + 0.7 + 0 * vdd
        middle = vcmi + 0 * vdd
        y = 0.3 + 0 * vdd
        second, first_output = self._second_stage()
        previous = None
        for _ in range(SWEEPS):
            tail_current = self.current("M3", vsg, vdd - tail, 0.0)
            branch = tail_current / 2
            vsg1 = self.vgs("M1", branch, tail - middle, vdd - tail)
            tail = vcmi + vsg1
            vsg6 = self.vgs("M6", branch, middle - first_output, vdd - middle)
            saturation1 = self.finger("M1").at(vsg1, _clamp(tail - middle), vdd - tail)["VDSAT"]
            saturation6 = self.finger("M6").at(vsg6, _clamp(middle - first_output), vdd - middle)["VDSAT"]
            middle = (tail + first_output + saturation6 - saturation1) / 2
            vgs8, y, control = self._lower_branch(branch, first_output, y)
            state = np.concatenate([tail, middle, y])
            if previous is not None and np.all(np.abs(state - previous) < SETTLED):
                break
            previous = state
        else:
            raise SizingError("the telescopic stage's node voltages did not settle")
        self.nodes.update(T=tail, X=middle, O1=first_output, Y=y, VCMFB_NEEDED=control, OUT=vcmo + 0 * vdd)
        self.bias.update(tail=tail_current, input=branch, branch=branch, fold=0 * vdd, second=second)
        self.record("M1", vsg1, tail - middle, vdd - tail)
        self.record("M3", vsg, vdd - tail, 0.0)
        self.record("M6", vsg6, middle - first_output, vdd - middle)
        self.record("M8", vgs8, first_output - y, y)
        self.record("M12", first_output, vcmo, 0.0)
        self.record("M14", self.bias["vsg_output"], vdd - vcmo, 0.0)

    def _cmfb(self):
        vdd, va, vsg = self.vdd, self.nodes["VA"], self.bias["vsg"]
        vcmo = self.design["conditions"]["vcmo"]
        source = self._guess("S", vcmo - 0.1)
        drain = self._guess("D", 0) if self.start is not None else vdd - 0.3
        control = self.nodes["VCMFB_NEEDED"]
        folded = self.design["cmfb"]["load"] == "folded"
        previous = None
        for _ in range(SWEEPS):
            pair_tail = self.current("MC3", va, source, 0.0)
            vgs_pair = self.vgs("MC1", pair_tail / 2, drain - source, source)
            source = source + (vcmo - vgs_pair - source) / self.damping["MC1"]
            if folded:
                load = self.current("MC4", vsg, vdd - drain, 0.0)
                folded_current = load - pair_tail / 2
                if np.any(folded_current <= 0):
                    p = int(np.argmax(folded_current <= 0))
                    raise SizingError(f"at {self.points[p].name} the CMFB loads carry less than the pair")
                control = self.vgs("MC8", folded_current, control, 0.0, diode=True)
                vsg6 = self.vgs("MC6", folded_current, drain - control, vdd - drain)
                drain = drain + (self.nodes["VBPC"] + vsg6 - drain) / self.damping["MC6"]
            else:
                vsg_load = self.vgs("MC4", pair_tail / 2, 0.6, 0.0, diode=True)
                drain = vdd - vsg_load
            state = np.concatenate([source, drain])
            if previous is not None and np.all(np.abs(state - previous) < SETTLED):
                break
            previous = state
        else:
            raise SizingError("the CMFB node voltages did not settle")
        self.nodes.update(S=source, D=drain)
        self.bias["cmfb_tail"] = pair_tail
        self.record("MC1", vgs_pair, drain - source, source)
        self.record("MC3", va, source, 0.0)
        if folded:
            y = self.nodes["Y"]
            self.nodes["VCMFB"] = control
            self.bias.update(cmfb_load=load, cmfb_folded=folded_current)
            self.record("MC4", vsg, vdd - drain, 0.0)
            self.record("MC6", vsg6, drain - control, vdd - drain)
            self.record("MC8", control, control, 0.0)
            self.record("M10", control, y, 0.0)
            self.offset_current = self.devices["M10"]["ID"] - self.bias["branch"]
        else:
            self.nodes["VCMFB"] = self.nodes["VCMFB_NEEDED"]
            self.bias.update(cmfb_load=pair_tail / 2, cmfb_folded=0 * vdd)
            self.record("MC4", vsg_load, vsg_load, 0.0)
            self.record("M10", self.nodes["VCMFB"], self.nodes["Y"], 0.0)
            self.offset_current = 0 * vdd

    def refit_switches(self, sizes, vcmo):
        """Take new sizes and solve the reset switches again, which no other branch reads."""
        self.sizes = sizes
        self._switches(vcmo)

    def _switches(self, vcmo):
        vdd = self.vdd
        self.switch_resistance = {}
        for label, level in (("outputs", vcmo + 0 * vdd), ("first-stage outputs", self.nodes["O1"])):
            n, p = ("MR1N", "MR1P") if label == "outputs" else ("MR2N", "MR2P")
            self.record(n, vdd - level, 0.0, level)
            self.record(p, level, 0.0, vdd - level)
            self.switch_resistance[label] = 1 / (self.devices[n]["GDS"] + self.devices[p]["GDS"])

    def _startup(self):
        vdd, va = self.vdd, self.nodes["VA"]
        pullup = self.resistance("RU")
        sense = self.finger("MS1")
        count = self.sizes["MS1"].count
        node = solve(
            lambda v: np.log(count * sense.current(va, v, 0.0)[0] / ((vdd - v) / pullup)),
            np.full(len(vdd), 1e-5), vdd - 0.05, what="start-up sense node",
        )
        self.nodes["SU"] = node
        self.bias["pullup"] = (vdd - node) / pullup
        self.record("MS1", va, node, 0.0)
        self.record("MS2", node, self.nodes["VP"], 0.0)
        self.startup_fraction = self.devices["MS2"]["ID"] / self.bias["reference"]

    def _supply_current(self):
        total = self.bias["reference"] + self.bias["reference_b"] + self.bias["pmos_bias"] + self.bias["nmos_bias"]
        total = total + 2 * self.bias["fold"] + 2 * self.bias["second"] + 2 * self.bias["cmfb_load"] + self.bias["pullup"]
        total = total + self.bias["output_bias"]
        if self.design["first_stage"]["topology"] == "telescopic":
            total = total + self.bias["tail"]
        return total

    def margins(self):
        """Each saturated device's least Vds - Vdsat and the index of its point."""
        result = {}
        for name, point in self.devices.items():
            if name in NOT_SATURATED:
                continue
            index = int(np.argmin(point["MARGIN"]))
            result[name] = (float(point["MARGIN"][index]), index)
        return result


def _clamp(vds):
    return np.clip(np.asarray(vds, dtype=float), 0.0, 1.6)
