"""Noisy two-ports in chain (ABCD) form, cascaded through scikit-rf."""

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
T0 = 290.0
Z0 = 50.0


class TwoPort:
    """ABCD matrices and their noise correlation, both shaped (frequencies, 2, 2).

    The noise is the chain form's pair of input sources (v, i), one-sided, so a
    resistor R in series gives 4kTR in the voltage term.
    """

    def __init__(self, frequency, abcd, noise=None):
        self.frequency = np.asarray(frequency, dtype=float)
        self.abcd = np.asarray(abcd, dtype=complex)
        if self.abcd.shape != (len(self.frequency), 2, 2):
            raise ValueError(f"ABCD shape {self.abcd.shape} does not fit {len(self.frequency)} frequencies")
        self.noise = np.zeros_like(self.abcd) if noise is None else np.asarray(noise, dtype=complex)

    @property
    def network(self):
        frequency = skrf.Frequency.from_f(self.frequency, unit="hz")
        return skrf.Network(frequency=frequency, s=skrf.network.a2s(self.abcd, Z0), z0=Z0)

    def __pow__(self, other):
        """Cascade: S through scikit-rf, noise by C = C1 + A1 C2 A1^H."""
        if not np.array_equal(self.frequency, other.frequency):
            raise ValueError("cascaded two-ports must share their frequencies")
        joined = self.network ** other.network
        abcd = skrf.network.s2a(joined.s, Z0)
        noise = self.noise + self.abcd @ other.noise @ _hermitian(self.abcd)
        return TwoPort(self.frequency, abcd, noise)

    @property
    def s(self):
        return skrf.network.a2s(self.abcd, Z0)

    def noise_figure_db(self, source_ohms=Z0):
        """NF with a source at T0, from the input-referred sources: F = 1 + <|v + Zs i|^2> / 4kT0 Rs."""
        vector = np.array([1.0, source_ohms], dtype=complex)
        excess = np.einsum("i,fij,j->f", vector, self.noise, vector.conj()).real
        return 10 * np.log10(1 + excess / (4 * BOLTZMANN * T0 * source_ohms))


def _hermitian(matrix):
    return np.conj(np.swapaxes(matrix, -1, -2))


def _omega(frequency):
    return 2 * np.pi * np.asarray(frequency, dtype=float)


def series(frequency, impedance, temperature=None):
    """A series impedance; its real part is noisy at the given temperature in K."""
    impedance = np.broadcast_to(np.asarray(impedance, dtype=complex), (len(frequency),))
    abcd = np.zeros((len(frequency), 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 0, 1] = impedance
    noise = np.zeros_like(abcd)
    if temperature is not None:
        noise[:, 0, 0] = 4 * BOLTZMANN * temperature * impedance.real
    return TwoPort(frequency, abcd, noise)


def shunt(frequency, admittance, temperature=None):
    """A shunt admittance to ground; its real part is noisy at the given temperature in K."""
    admittance = np.broadcast_to(np.asarray(admittance, dtype=complex), (len(frequency),))
    abcd = np.zeros((len(frequency), 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 1, 0] = admittance
    noise = np.zeros_like(abcd)
    if temperature is not None:
        noise[:, 1, 1] = 4 * BOLTZMANN * temperature * admittance.real
    return TwoPort(frequency, abcd, noise)


def from_admittance(frequency, y, noise_y):
    """A two-port from its Y matrix and the correlation of its short-circuit noise currents."""
    y = np.asarray(y, dtype=complex)
    y21 = y[:, 1, 0]
    if np.any(np.abs(y21) == 0):
        raise ValueError("a two-port with Y21 = 0 has no chain form")
    abcd = np.empty_like(y)
    abcd[:, 0, 0] = -y[:, 1, 1] / y21
    abcd[:, 0, 1] = -1 / y21
    abcd[:, 1, 0] = -(y[:, 0, 0] * y[:, 1, 1] - y[:, 0, 1] * y21) / y21
    abcd[:, 1, 1] = -y[:, 0, 0] / y21
    # input-referred sources: v = -i2 / y21, i = i1 - y11 i2 / y21
    transform = np.zeros_like(y)
    transform[:, 0, 1] = -1 / y21
    transform[:, 1, 0] = 1
    transform[:, 1, 1] = -y[:, 0, 0] / y21
    noise = transform @ np.asarray(noise_y, dtype=complex) @ _hermitian(transform)
    return TwoPort(frequency, abcd, noise)


def reduce_nodes(y, noise, keep):
    """Eliminate every node not in keep (Schur complement), noise currents with it."""
    size = y.shape[-1]
    drop = [node for node in range(size) if node not in keep]
    if not drop:
        return y[..., keep, :][..., :, keep], noise[..., keep, :][..., :, keep]
    y_kk = y[..., keep, :][..., :, keep]
    y_kd = y[..., keep, :][..., :, drop]
    y_dk = y[..., drop, :][..., :, keep]
    y_dd = y[..., drop, :][..., :, drop]
    gain = y_kd @ np.linalg.inv(y_dd)
    reduced = y_kk - gain @ y_dk
    mapping = np.zeros(y.shape[:-2] + (len(keep), size), dtype=complex)
    for row, node in enumerate(keep):
        mapping[..., row, node] = 1
    for column, node in enumerate(drop):
        mapping[..., :, node] = -gain[..., :, column]
    return reduced, mapping @ noise @ _hermitian(mapping)


class Nodal:
    """A small nodal admittance matrix over frequency, with noise current sources."""

    def __init__(self, frequency, nodes):
        self.frequency = np.asarray(frequency, dtype=float)
        self.nodes = list(nodes)
        size = len(self.nodes)
        self.y = np.zeros((len(self.frequency), size, size), dtype=complex)
        self.noise = np.zeros_like(self.y)

    def index(self, node):
        return None if node == "gnd" else self.nodes.index(node)

    def admittance(self, first, second, value, temperature=None):
        """An admittance between two nodes ("gnd" for ground), noisy if a temperature is given."""
        value = np.broadcast_to(np.asarray(value, dtype=complex), (len(self.frequency),))
        a, b = self.index(first), self.index(second)
        for p, q, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if p is not None and q is not None:
                self.y[:, p, q] += sign * value
        if temperature is not None:
            self.current_noise(first, second, 4 * BOLTZMANN * temperature * value.real)

    def transconductance(self, out_plus, out_minus, in_plus, in_minus, value):
        """Current value * v(in_plus, in_minus) driven from out_plus through the device to out_minus."""
        value = np.broadcast_to(np.asarray(value, dtype=complex), (len(self.frequency),))
        for out, out_sign in ((out_plus, 1), (out_minus, -1)):
            for node, in_sign in ((in_plus, 1), (in_minus, -1)):
                p, q = self.index(out), self.index(node)
                if p is not None and q is not None:
                    self.y[:, p, q] += out_sign * in_sign * value

    def current_noise(self, first, second, density):
        """An uncorrelated noise current between two nodes, density in A^2/Hz (one-sided)."""
        density = np.broadcast_to(np.asarray(density, dtype=float), (len(self.frequency),))
        vector = np.zeros(len(self.nodes))
        for node, sign in ((first, 1), (second, -1)):
            if node != "gnd":
                vector[self.index(node)] = sign
        self.noise += density[:, None, None] * np.outer(vector, vector)[None]

    def reduce(self, keep):
        return reduce_nodes(self.y, self.noise, [self.index(node) for node in keep])
