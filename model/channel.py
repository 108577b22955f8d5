"""Coupled board channel: four microstrips over one ground plane.

The per-unit-length matrices come from a finite-volume solution of Laplace's
equation on the cross-section. L follows from the air-filled capacitance,
the skin resistance from Wheeler's incremental-inductance rule, and the
dielectric from a wideband Debye (Djordjevic-Sarkar) permittivity.
"""

from dataclasses import dataclass, field

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as sparse_linalg
from scipy.optimize import brentq, lsq_linear, nnls

MU0 = 4e-7 * np.pi
EPS0 = 8.8541878128e-12
LIGHT = 1.0 / np.sqrt(MU0 * EPS0)
COPPER = 1.72e-8

# board stack-up
HEIGHT = 50e-6
THICKNESS = 15e-6
EPS_R = 4.2
EPS_FREQ = 1e9
LENGTH = 0.15
SPACINGS = (1.0, 2.0, 1.0)
ROUGHNESS = 1.0e-6
GROUND_THICKNESS = 17.5e-6
DEBYE_LOW = 1e4
DEBYE_HIGH = 1e12

LOSS_FREQ = 8e9
LOSS_TARGET_DB = 14.1
LOSS_TOLERANCE_DB = 0.02


# cross-section solver

def graded_lines(edges, low, high, finest, coarsest, growth=1.25):
    """Grid lines through every edge, finest at the edges, growing away from them."""
    edges = sorted(set([low, high] + list(edges)))
    lines = [low]
    for start, stop in zip(edges[:-1], edges[1:]):
        span = stop - start
        steps = [finest]
        while sum(steps) < span / 2:
            steps.append(min(steps[-1] * growth, coarsest))
        half = np.cumsum(steps)
        half = half[half < span / 2]
        inner = np.concatenate([start + half, stop - half[::-1]])
        for position in inner:
            if position - lines[-1] > finest * 0.2:
                lines.append(position)
        if stop - lines[-1] < finest * 0.2:
            lines[-1] = stop
        else:
            lines.append(stop)
    return np.array(lines)


@dataclass
class CrossSection:
    width: float
    height: float = HEIGHT
    thickness: float = THICKNESS
    spacings: tuple = SPACINGS
    count: int = 4

    def strips(self, recede=0.0):
        """Rectangles (x0, x1, y0, y1) of the strips, every face receded by recede."""
        rectangles = []
        x = 0.0
        for index in range(self.count):
            rectangles.append((x + recede, x + self.width - recede,
                               self.height + recede, self.height + self.thickness - recede))
            if index < self.count - 1:
                x += self.width * (1 + self.spacings[index])
        centre = x / 2 + self.width / 2
        return [(x0 - centre, x1 - centre, y0, y1) for x0, x1, y0, y1 in rectangles]


def capacitance_matrix(section, eps_r, recede=0.0, finest=0.5e-6):
    """Maxwell capacitance matrix per metre. recede moves every metal face back
    (the strips shrink and the ground plane drops), for the incremental-inductance rule."""
    rectangles = section.strips(recede)
    margin = 12 * section.height
    x_edges = [edge for rect in rectangles for edge in rect[:2]]
    x_edges += [edge for rect in section.strips(0.0) for edge in rect[:2]]
    left = min(x_edges) - margin
    right = max(x_edges) + margin
    ground = -recede
    y_edges = [section.height, section.height + section.thickness]
    y_edges += [edge for rect in rectangles for edge in rect[2:]]
    top = section.height + 15 * section.height
    xs = graded_lines(x_edges, left, right, finest, 6 * finest * 10)
    ys = graded_lines(y_edges + [0.0], ground, top, finest, 6 * finest * 10)

    nx, ny = len(xs), len(ys)
    dx = np.diff(xs)
    dy = np.diff(ys)
    cell_x = (xs[:-1] + xs[1:]) / 2
    cell_y = (ys[:-1] + ys[1:]) / 2
    cell_eps = np.where(cell_y[None, :] < section.height, eps_r, 1.0) * np.ones((nx - 1, 1))

    def index(i, j):
        return i * ny + j

    owner = -np.ones((nx, ny), dtype=int)
    for number, (x0, x1, y0, y1) in enumerate(rectangles):
        inside_x = (xs >= x0 - 1e-12) & (xs <= x1 + 1e-12)
        inside_y = (ys >= y0 - 1e-12) & (ys <= y1 + 1e-12)
        owner[np.ix_(inside_x, inside_y)] = number
    fixed = np.zeros((nx, ny), dtype=bool)
    fixed[0, :] = fixed[-1, :] = True
    fixed[:, 0] = fixed[:, -1] = True
    fixed |= owner >= 0

    rows, cols, values = [], [], []
    edges = []
    # horizontal edges (i, j) - (i + 1, j)
    for i in range(nx - 1):
        below = np.concatenate([[0.0], cell_eps[i, :] * dy])
        above = np.concatenate([cell_eps[i, :] * dy, [0.0]])
        conductance = (below + above) / 2 / dx[i]
        for j in range(ny):
            edges.append((index(i, j), index(i + 1, j), conductance[j]))
    # vertical edges (i, j) - (i, j + 1)
    for j in range(ny - 1):
        left_part = np.concatenate([[0.0], cell_eps[:, j] * dx])
        right_part = np.concatenate([cell_eps[:, j] * dx, [0.0]])
        conductance = (left_part + right_part) / 2 / dy[j]
        for i in range(nx):
            edges.append((index(i, j), index(i, j + 1), conductance[i]))
    edges = np.array(edges)
    a = edges[:, 0].astype(int)
    b = edges[:, 1].astype(int)
    g = edges[:, 2]
    size = nx * ny
    matrix = sparse.coo_matrix(
        (np.concatenate([g, g, -g, -g]), (np.concatenate([a, b, a, b]), np.concatenate([a, b, b, a]))),
        shape=(size, size)).tocsr()

    free = ~fixed.ravel()
    free_index = np.flatnonzero(free)
    fixed_index = np.flatnonzero(~free)
    solver = sparse_linalg.splu(matrix[free_index][:, free_index].tocsc())
    coupling = matrix[free_index][:, fixed_index]
    owners = owner.ravel()

    count = len(rectangles)
    result = np.zeros((count, count))
    for driven in range(count):
        potential = np.zeros(size)
        potential[owners == driven] = 1.0
        potential[free_index] = solver.solve(-coupling @ potential[fixed_index])
        charge = matrix @ potential
        for sensed in range(count):
            result[sensed, driven] = EPS0 * charge[owners == sensed].sum()
    return (result + result.T) / 2


def line_impedance(section, eps_r=EPS_R):
    """Characteristic impedance of one isolated strip."""
    single = CrossSection(section.width, section.height, section.thickness, (), 1)
    loaded = capacitance_matrix(single, eps_r)[0, 0]
    empty = capacitance_matrix(single, 1.0)[0, 0]
    return 1.0 / (LIGHT * np.sqrt(loaded * empty))


def solve_width(target=50.0):
    def error(width):
        return line_impedance(CrossSection(width)) - target
    return brentq(error, 40e-6, 160e-6, xtol=0.05e-6)


# material models

def surface_impedance(freq, rms=ROUGHNESS):
    """Rough copper: sqrt(j w mu0 rho) times a causal roughness factor that rises
    from 1 to 2 (Hammerstad's limit) where the skin depth falls to the rms height."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    corner = 2 * np.pi * COPPER / (np.pi * MU0 * (1.18 * rms) ** 2)
    return np.sqrt(s * MU0 * COPPER) * (1 + s / (s + corner))


def debye_permittivity(freq, eps_r, tan_delta, at=EPS_FREQ):
    """Wideband Debye permittivity with eps_r and tan_delta met exactly at the frequency at."""
    span = np.log10(DEBYE_HIGH / DEBYE_LOW)

    def shape(f):
        return np.log10((DEBYE_HIGH + 1j * f) / (DEBYE_LOW + 1j * f)) / span

    reference = shape(at)
    delta = -tan_delta * eps_r / reference.imag
    infinity = eps_r - delta * reference.real
    return infinity + delta * shape(np.asarray(freq, dtype=float)), infinity, delta


# the coupled channel

@dataclass
class Channel:
    width: float
    tan_delta: float
    section: CrossSection = None
    length: float = LENGTH
    c_empty: np.ndarray = None
    c_loaded: np.ndarray = None
    inductance: np.ndarray = None
    skin: np.ndarray = None
    r_dc: np.ndarray = None
    extra: dict = field(default_factory=dict)

    @classmethod
    def build(cls, width=None, tan_delta=0.02):
        width = width if width is not None else solve_width()
        section = CrossSection(width)
        channel = cls(width=width, tan_delta=tan_delta, section=section)
        channel.c_empty = capacitance_matrix(section, 1.0)
        channel.c_loaded = capacitance_matrix(section, EPS_R)
        channel.inductance = MU0 * EPS0 * np.linalg.inv(channel.c_empty)

        # Wheeler: R = Rs / mu0 * dL/dn. Only the diagonal is kept: the ladder has no
        # element for the mutual resistance of the shared ground return.
        recede = 0.25e-6
        receded = MU0 * EPS0 * np.linalg.inv(capacitance_matrix(section, 1.0, recede))
        wheeler = (receded - channel.inductance) / recede / MU0
        channel.skin = np.diag(np.diag(wheeler))
        channel.extra["ground_return_skin"] = wheeler - channel.skin

        ground = COPPER / (GROUND_THICKNESS * 20 * HEIGHT)
        channel.r_dc = np.diag(np.full(4, COPPER / (width * THICKNESS) + ground))
        return channel

    @property
    def c_dielectric(self):
        """Capacitance per unit of (eps_r - 1), linear about the nominal eps_r."""
        return (self.c_loaded - self.c_empty) / (EPS_R - 1)

    def permittivity(self, freq):
        return debye_permittivity(freq, EPS_R, self.tan_delta)

    def series_impedance(self, freq):
        """Z per metre, shape (frequencies, 4, 4)."""
        freq = np.atleast_1d(np.asarray(freq, dtype=float))
        omega = 2 * np.pi * freq
        internal = surface_impedance(freq)[:, None, None] * self.skin
        return self.r_dc + internal + 1j * omega[:, None, None] * self.inductance

    def shunt_admittance(self, freq):
        freq = np.atleast_1d(np.asarray(freq, dtype=float))
        omega = 2 * np.pi * freq
        eps, _, _ = self.permittivity(freq)
        capacitance = self.c_empty + (eps - 1)[:, None, None] * self.c_dielectric
        return 1j * omega[:, None, None] * capacitance

    def chain(self, freq):
        """ABCD blocks of the whole length: V(l) = A V0 + B I0, I(l) = C V0 + D I0."""
        z = self.series_impedance(freq)
        y = self.shunt_admittance(freq)
        values, vectors = np.linalg.eig(z @ y)
        gamma = np.sqrt(values)
        gamma = np.where(gamma.real < 0, -gamma, gamma)
        inverse = np.linalg.inv(vectors)

        def function(values_of_gamma):
            return vectors @ (values_of_gamma[..., :, None] * inverse)

        cosh = function(np.cosh(gamma * self.length))
        sinh_over = function(np.sinh(gamma * self.length) / gamma)
        gamma_sinh = function(gamma * np.sinh(gamma * self.length))
        a = cosh
        b = -sinh_over @ z
        c = -np.linalg.solve(z, gamma_sinh)
        d = np.linalg.solve(z, cosh @ z)
        return a, b, c, d

    def far_end(self, freq, source=50.0, load=50.0, near_cap=0.0, far_cap=0.0):
        """Far-end voltage of every line for a unit open-circuit source on each line.
        Returns H with H[f, sensed, driven]."""
        freq = np.atleast_1d(np.asarray(freq, dtype=float))
        omega = 2 * np.pi * freq
        a, b, c, d = self.chain(freq)
        eye = np.eye(4)
        near = (1 / source)[..., None, None] * eye if np.ndim(source) else eye / source
        far = (1 / load)[..., None, None] * eye if np.ndim(load) else eye / load
        near_admittance = near + 1j * omega[:, None, None] * near_cap * eye
        far_admittance = far + 1j * omega[:, None, None] * far_cap * eye
        # I0 = near (Vs - V0) - jw Cn V0 = near Vs - Yn V0 ; I(l) = Yf V(l)
        # V(l) = A V0 + B I0 ; Yf V(l) = C V0 + D I0
        lhs_v = far_admittance @ (a - b @ near_admittance) - (c - d @ near_admittance)
        rhs = (d - far_admittance @ b) @ np.broadcast_to(near, (len(freq), 4, 4))
        v0 = np.linalg.solve(lhs_v, rhs)
        i0 = near - near_admittance @ v0
        return a @ v0 + b @ i0

    def loss_db(self, freq=LOSS_FREQ, victim=1):
        """Insertion loss of one matched line: the share of its launched power that
        reaches the far-end loads of all four lines. The direct path alone is far
        lower near 8 GHz, where the coupled modes beat against each other."""
        transfer = self.far_end(freq)[0, :, victim]
        return -10 * np.log10(np.sum(np.abs(2 * transfer) ** 2))

    def direct_loss_db(self, freq, victim=1):
        transfer = self.far_end(freq)[:, victim, victim]
        return -20 * np.log10(np.abs(2 * transfer))

    def modal_delays(self):
        high = self.c_empty + (self.permittivity(1e11)[1] - 1) * self.c_dielectric
        return np.sort(np.sqrt(np.linalg.eigvals(self.inductance @ high).real)) * self.length

    def fext_ps(self, victim=1, aggressor=0, freq=0.5e9):
        """Far-end coupling coefficient beta: crosstalk = -j w beta times the through path."""
        transfer = self.far_end(freq)[0]
        ratio = transfer[victim, aggressor] / transfer[aggressor, aggressor]
        return -ratio.imag / (2 * np.pi * freq) * 1e12


def fit_tan_delta(channel, target_db=LOSS_TARGET_DB):
    def error(tan_delta):
        channel.tan_delta = tan_delta
        return channel.loss_db() - target_db
    channel.tan_delta = brentq(error, 1e-4, 0.1, xtol=1e-6)
    return channel


# SPICE ladder

BULK_MARGIN = 40e-12
SECTION_DELAY = 5e-12
SERIES_POLES = np.logspace(np.log10(2 * np.pi * 10e6), np.log10(2 * np.pi * 1e12), 6)
SHUNT_POLES = np.logspace(np.log10(2 * np.pi * 10e6), np.log10(2 * np.pi * 300e9), 6)
FIT_FREQS = np.logspace(np.log10(10e6), np.log10(100e9), 200)
MUTUAL_FLOOR = 0.02
COUPLING_LIMIT = 0.6


def matrix_function(matrix, function):
    values, vectors = np.linalg.eig(matrix)
    return (vectors @ np.diag(function(values)) @ np.linalg.inv(vectors)).real


def fit_branches(target, poles, high_pass=True, freqs=FIT_FREQS):
    """Non-negative weights w so that sum w_k b_k(jw) fits target(jw), with
    b_k = (jw/p_k)/(1 + jw/p_k) for high_pass, else 1/(1 + jw/p_k)."""
    s = 2j * np.pi * freqs[:, None]
    basis = (s / poles) / (1 + s / poles) if high_pass else 1 / (1 + s / poles)
    scale = np.abs(target)
    rows = np.vstack([(basis.real / scale[:, None]), (basis.imag / scale[:, None])])
    goal = np.concatenate([target.real / scale, target.imag / scale])
    weights, _ = nnls(rows, goal)
    return weights


def maxwell_elements(matrix, floor=0.0):
    """Ground and mutual capacitances of a Maxwell matrix: {(i, None): c, (i, j): c}.
    A mutual element may come out negative for the shortened ladder; the network stays
    passive as long as the matrix is positive definite."""
    if np.linalg.eigvalsh((matrix + matrix.T) / 2).min() <= 0:
        raise ValueError("capacitance matrix of the ladder is not positive definite")
    elements = {}
    count = len(matrix)
    for i in range(count):
        elements[(i, None)] = matrix[i].sum()
        for j in range(i + 1, count):
            elements[(i, j)] = -matrix[i, j]
    for i in range(count):
        if elements[(i, None)] <= 0:
            raise ValueError(f"ground capacitance of line {i + 1} is not positive")
    return {key: value for key, value in elements.items() if abs(value) > floor}


@dataclass
class Ladder:
    """T lines carry the bulk delay; a short coupled ladder carries the rest.

    Taking a delay tb out of a line at its own impedance leaves
    Z' = Z - jw tb Zc and Y' = Y - jw tb Yc, whose modes keep their impedance
    and lose exactly tb of delay. The ladder holds the constant high-frequency
    parts of Z' and Y' as L, K and C elements, and the rest of each line's own
    terms (skin, roughness and the dispersion that the shortening moves into
    the series path) as R||L and series RC branches fitted to Z'_ii and to the
    ground element of Y'."""

    channel: Channel
    bulk_delay: float
    sections: int
    inductance: np.ndarray
    capacitance: np.ndarray
    series_weights: list
    shunt_weights: dict
    reference_impedance: float = 50.0

    @classmethod
    def synthesise(cls, channel, section_delay=SECTION_DELAY, margin=BULK_MARGIN):
        length = channel.length
        _, infinity, _ = channel.permittivity(1e9)
        inductance = channel.inductance * length
        capacitance = (channel.c_empty + (infinity - 1) * channel.c_dielectric) * length
        product = inductance @ capacitance
        delays = np.sqrt(np.linalg.eigvals(product).real)
        bulk = np.floor((delays.min() - margin) * 1e12) * 1e-12

        impedance = matrix_function(product, lambda v: 1 / np.sqrt(v)) @ inductance
        short_l = inductance - bulk * impedance
        short_c = capacitance - bulk * np.linalg.inv(impedance)
        if np.linalg.eigvalsh((short_l + short_l.T) / 2).min() <= 0:
            raise ValueError("ladder inductance is not positive definite")
        short_delays = np.sqrt(np.linalg.eigvals(short_l @ short_c).real)
        sections = int(np.ceil(short_delays.max() / section_delay))

        s = 2j * np.pi * FIT_FREQS[:, None, None]
        z = channel.series_impedance(FIT_FREQS) * length
        y = channel.shunt_admittance(FIT_FREQS) * length
        values, vectors = np.linalg.eig(z @ y)
        gamma = np.sqrt(values)
        gamma = np.where(gamma.real < 0, -gamma, gamma)
        z_c = (vectors @ ((1 / gamma)[..., :, None] * np.linalg.inv(vectors))) @ z
        z_short = z - s * bulk * z_c
        y_short = y - s * bulk * np.linalg.inv(z_c)

        series_weights = []
        for line in range(4):
            series = (z_short[:, line, line] - s[:, 0, 0] * short_l[line, line]
                      - channel.r_dc[line, line] * length)
            series_weights.append(fit_branches(series, SERIES_POLES))

        # the mutual part of the series dispersion, as couplings between the
        # inductors of each line's branches at one pole
        couplings = {}
        for i in range(4):
            for j in range(i + 1, 4):
                target = z_short[:, i, j] - s[:, 0, 0] * short_l[i, j]
                both = [index for index in range(len(SERIES_POLES))
                        if series_weights[i][index] > 0 and series_weights[j][index] > 0]
                if not both:
                    continue
                basis = np.array([s[:, 0, 0] * np.sqrt(series_weights[i][index] * series_weights[j][index])
                                  / SERIES_POLES[index] / (1 + s[:, 0, 0] / SERIES_POLES[index]) ** 2
                                  for index in both]).T
                scale = np.abs(target) + 1e-3 * np.abs(target).max()
                rows = np.vstack([basis.real / scale[:, None], basis.imag / scale[:, None]])
                goal = np.concatenate([target.real / scale, target.imag / scale])
                solution = lsq_linear(rows, goal, bounds=(-COUPLING_LIMIT, COUPLING_LIMIT)).x
                couplings[(i, j)] = {index: value for index, value in zip(both, solution)}

        # ground elements take the whole dispersive part of Y'; the mutual elements
        # keep the dielectric's own dispersion, which decides the far-end coupling
        dispersive = y_short / s - short_c
        eps, _, _ = channel.permittivity(FIT_FREQS)
        debye = fit_branches(eps - infinity, SHUNT_POLES, high_pass=False)
        dielectric = channel.c_dielectric * length
        shunt_weights = {}
        for i in range(4):
            shunt_weights[(i, None)] = fit_branches(dispersive[:, i, :].sum(axis=1), SHUNT_POLES, high_pass=False)
            for j in range(i + 1, 4):
                if -dielectric[i, j] > MUTUAL_FLOOR * dielectric[i, i]:
                    shunt_weights[(i, j)] = debye * -dielectric[i, j]

        ladder = cls(channel, bulk, sections, short_l, short_c, series_weights, shunt_weights)
        ladder.couplings = couplings
        for index in range(len(SERIES_POLES)):
            matrix = ladder.branch_inductance(index)
            if matrix is not None and np.linalg.eigvalsh(matrix[1]).min() <= 0:
                raise ValueError(f"branch inductances at pole {index} are not positive definite")
        ladder.modal_delays = delays
        return ladder

    def branch_inductance(self, index):
        """Lines with a branch at this pole and the inductance matrix of those branches."""
        pole = SERIES_POLES[index]
        lines = [line for line in range(4) if self.series_weights[line][index] > 0]
        if not lines:
            return None
        inductance = np.diag([self.series_weights[line][index] / pole for line in lines])
        for a, i in enumerate(lines):
            for b, j in enumerate(lines):
                if a < b:
                    coupling = self.couplings.get((i, j), {}).get(index, 0.0)
                    inductance[a, b] = inductance[b, a] = coupling * np.sqrt(inductance[a, a] * inductance[b, b])
        return lines, inductance

    def section_matrices(self, freq):
        n = self.sections
        s = 2j * np.pi * freq
        series = s * self.inductance / n + np.diag(np.diag(self.channel.r_dc)) * self.channel.length / n
        shunt = s * self.capacitance / n + 0j
        for index in range(len(SERIES_POLES)):
            found = self.branch_inductance(index)
            if found is None:
                continue
            lines, inductance = found
            conductance = np.diag([1 / self.series_weights[line][index] for line in lines])
            branch = np.linalg.inv(conductance + np.linalg.inv(s * inductance)) / n
            series[np.ix_(lines, lines)] += branch
        for (i, j), weights in self.shunt_weights.items():
            branch = s * sum(weight / (1 + s / pole) for weight, pole in zip(weights, SHUNT_POLES)) / n
            shunt[i, i] += branch
            if j is not None:
                shunt[j, j] += branch
                shunt[i, j] -= branch
                shunt[j, i] -= branch
        return series, shunt

    def far_end(self, freqs, source=50.0, load=50.0):
        """Far-end voltages of the ladder with its T lines, as Channel.far_end."""
        result = []
        eye = np.eye(4)
        zero = np.zeros((4, 4))
        for freq in np.atleast_1d(freqs):
            series, shunt = self.section_matrices(freq)
            section = np.block([[eye, series], [zero, eye]]) @ np.block([[eye, zero], [shunt, eye]])
            total = np.linalg.matrix_power(section, self.sections)
            phase = 2 * np.pi * freq * self.bulk_delay
            z0 = self.reference_impedance
            bulk = np.block([[np.cos(phase) * eye, 1j * z0 * np.sin(phase) * eye],
                             [1j / z0 * np.sin(phase) * eye, np.cos(phase) * eye]])
            chain = bulk @ total
            a, b, c, d = chain[:4, :4], chain[:4, 4:], chain[4:, :4], chain[4:, 4:]
            result.append(np.linalg.solve(a + b / load + source * (c + d / load), eye))
        return np.array(result)

    def spice(self, name="channel"):
        """Subcircuit: near ends n1..n4, far ends f1..f4, reference node 0."""
        count = 4
        n = self.sections
        length = self.channel.length
        lines = ["* coupled board channel, generated by model/channel.py",
                 f"* strip width {self.channel.width * 1e6:.2f} um, tan delta {self.channel.tan_delta:.5f}, "
                 f"bulk delay {self.bulk_delay * 1e12:.0f} ps, {n} sections",
                 f".subckt {name} n1 n2 n3 n4 f1 f2 f3 f4",
                 "* bulk delay"]
        for line in range(count):
            lines.append(f"t{line + 1} n{line + 1} 0 s{line + 1}_0 0 z0={self.reference_impedance:g} "
                         f"td={self.bulk_delay:.6e} rel=10")

        l_section = self.inductance / n
        c_section = maxwell_elements(self.capacitance / n, floor=1e-19)

        def node(line, index):
            return f"s{line + 1}_{index}"

        for k in range(n):
            lines.append(f"* section {k + 1}")
            for line in range(count):
                inner = f"r{line + 1}_{k}_0"
                lines.append(f"rdc{line + 1}_{k} {node(line, k)} {inner} "
                             f"{self.channel.r_dc[line, line] * length / n:.6e}")
                for index, (weight, pole) in enumerate(zip(self.series_weights[line], SERIES_POLES)):
                    if weight <= 0:
                        continue
                    following = f"r{line + 1}_{k}_{index + 1}"
                    lines.append(f"rs{line + 1}_{k}_{index} {inner} {following} {weight / n:.6e}")
                    lines.append(f"ls{line + 1}_{k}_{index} {inner} {following} {weight / n / pole:.6e}")
                    inner = following
                lines.append(f"l{line + 1}_{k} {inner} {node(line, k + 1)} {l_section[line, line]:.6e}")
            for i in range(count):
                for j in range(i + 1, count):
                    coupling = l_section[i, j] / np.sqrt(l_section[i, i] * l_section[j, j])
                    if abs(coupling) > 1e-4:
                        lines.append(f"k{i + 1}{j + 1}_{k} l{i + 1}_{k} l{j + 1}_{k} {coupling:.6f}")
                    for index, coupling in self.couplings.get((i, j), {}).items():
                        if abs(coupling) > 1e-4:
                            lines.append(f"ks{i + 1}{j + 1}_{k}_{index} ls{i + 1}_{k}_{index} "
                                         f"ls{j + 1}_{k}_{index} {coupling:.6f}")
            for (i, j), value in c_section.items():
                other = "0" if j is None else node(j, k + 1)
                tag = f"{i + 1}{'g' if j is None else j + 1}_{k}"
                lines.append(f"c{tag} {node(i, k + 1)} {other} {value:.6e}")
            for (i, j), weights in self.shunt_weights.items():
                other = "0" if j is None else node(j, k + 1)
                tag = f"{i + 1}{'g' if j is None else j + 1}_{k}"
                for index, (weight, pole) in enumerate(zip(weights, SHUNT_POLES)):
                    if weight <= 0:
                        continue
                    branch = weight / n
                    lines.append(f"cd{tag}_{index} {node(i, k + 1)} d{tag}_{index} {branch:.6e}")
                    lines.append(f"rd{tag}_{index} d{tag}_{index} {other} {1 / (pole * branch):.6e}")
        for line in range(count):
            lines.append(f"rf{line + 1} {node(line, n)} f{line + 1} 1e-6")
        lines.append(f".ends {name}")
        return "\n".join(lines) + "\n"
