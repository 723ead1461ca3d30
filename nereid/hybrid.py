import math
import sys
from typing import NamedTuple

import numpy as np


class Design(NamedTuple):
    ze: float  # ohm
    zo: float  # ohm
    ce: float  # F
    cs: float  # F


class Response(NamedTuple):
    coupling_db: float  # line 2 near end (loq)
    through_db: float  # line 2 far end (loi)
    phase_deg: float  # near end minus far end
    s11_db: float
    isolation_db: float


def design(cells, coupling_db, theta_deg, frequency, z0):
    """Ze, Zo, Ce and Cs from equations (1) to (4) of "Design of CMOS Quadrature VCO
    Using On-Chip Trans-Directional Couplers", Section 2."""
    k = 10 ** (coupling_db / 20)
    t = math.radians(theta_deg) / cells
    s, c = math.sin(t), math.cos(t)

    def loading(angle):
        d = c - math.cos(angle)
        return (s + (c - 1) * d / s) / (s + (c + 1) * d / s)

    even = loading(math.pi / (2 * cells))
    odd = loading(3 * math.pi / (2 * cells))
    if even <= 0 or odd <= 0:
        raise ValueError("no physical solution for these arguments")
    ze = z0 * math.sqrt((1 + k) / (1 - k)) / math.sqrt(even)
    zo = z0 * math.sqrt((1 - k) / (1 + k)) / math.sqrt(odd)
    w = 2 * math.pi * frequency
    ce = 2 * (c - math.cos(math.pi / (2 * cells))) / (w * ze * s)
    cs = (2 * (c - math.cos(3 * math.pi / (2 * cells))) / (w * zo * s) - ce) / 2
    if ce < 0 or cs < 0:
        raise ValueError("no physical solution for these arguments")
    return Design(ze, zo, ce, cs)


def coil_pair(ze, zo, cells, theta_deg, frequency):
    """Self and mutual inductance of one cell of coupled line."""
    t = math.radians(theta_deg) / cells
    w = 2 * math.pi * frequency
    even, odd = ze * t / w, zo * t / w
    return (even + odd) / 2, (even - odd) / 2


def line_capacitance(ze, zo, cells, theta_deg, frequency):
    """The line's own capacitance in one cell: to ground in the even mode, and between lines."""
    t = math.radians(theta_deg) / cells
    w = 2 * math.pi * frequency
    even, odd = t / (w * ze), t / (w * zo)
    return even, (odd - even) / 2


def ladder(values, cells, theta_deg, frequency, z0, centre=True, q=None, cs_cells=None, ce_cells=None):
    """Lossless (or Q-limited) lumped ladder of coupled coils at `frequency`.

    Centre loading puts the cap groups at the middle of each cell, so the coils
    run L/2, L, ..., L, L/2. End loading puts them at the cell ends (C/2, C, ...,
    C, C/2) with whole coils between. Each group holds Ce plus the line's own
    even-mode capacitance to ground, and Cs plus the line coupling between lines.
    cs_cells and ce_cells give each cell of a centre-loaded ladder a Cs and a Ce of
    its own (a trim bank) in place of those in values.
    """
    ze, zo, ce, cs = values
    w = 2 * math.pi * frequency
    self_l, mutual = coil_pair(ze, zo, cells, theta_deg, frequency)
    line_even, coupling = line_capacitance(ze, zo, cells, theta_deg, frequency)

    for name, given in (("Cs", cs_cells), ("Ce", ce_cells)):
        if given is not None and not centre:
            raise ValueError(f"a {name} for each cell needs the centre-loaded ladder")
        if given is not None and len(given) != cells:
            raise ValueError(f"expected {cells} values of {name}, got {len(given)}")
    cs_cells = [cs] * cells if cs_cells is None else list(cs_cells)
    ce_cells = [ce] * cells if ce_cells is None else list(ce_cells)

    if centre:
        coils = [0.5] + [1.0] * (cells - 1) + [0.5]
        groups = [(j, 1.0, line_even + ce_cells[j - 1], coupling + cs_cells[j - 1])
                  for j in range(1, cells + 1)]
    else:
        coils = [1.0] * cells
        groups = [(j, 0.5 if j in (0, cells) else 1.0, line_even + ce, coupling + cs)
                  for j in range(cells + 1)]

    junctions = len(coils) + 1
    y = np.zeros((2 * junctions, 2 * junctions), complex)

    # COILS
    for i, scale in enumerate(coils):
        z = 1j * w * scale * np.array([[self_l, mutual], [mutual, self_l]])
        if q:
            z += np.eye(2) * w * scale * self_l / q
        branch = np.linalg.inv(z)
        ends = [(i, i + 1), (junctions + i, junctions + i + 1)]
        for a in range(2):
            for b in range(2):
                for node_a, sign_a in ((ends[a][0], 1), (ends[a][1], -1)):
                    for node_b, sign_b in ((ends[b][0], 1), (ends[b][1], -1)):
                        y[node_a, node_b] += sign_a * sign_b * branch[a, b]

    # CAPACITOR GROUPS
    for j, scale, shunt, between in groups:
        one, two = j, junctions + j
        y[one, one] += 1j * w * scale * shunt
        y[two, two] += 1j * w * scale * shunt
        yc = 1j * w * scale * between
        y[one, one] += yc
        y[two, two] += yc
        y[one, two] -= yc
        y[two, one] -= yc

    # PORTS
    inp, iso, near, far = 0, junctions - 1, junctions, 2 * junctions - 1
    for port in (inp, iso, near, far):
        y[port, port] += 1 / z0
    current = np.zeros(2 * junctions, complex)
    current[inp] = 2 / z0
    v = np.linalg.solve(y, current)

    def db(x):
        return 20 * math.log10(abs(x))

    return Response(
        coupling_db=db(v[near]),
        through_db=db(v[far]),
        phase_deg=math.degrees(np.angle(v[near] / v[far])),
        s11_db=db(v[inp] - 1),
        isolation_db=db(v[iso]),
    )


def parse(arguments):
    if len(arguments) != 5:
        raise ValueError("expected 5 arguments: N K THETA F Z0")
    try:
        numbers = [float(a) for a in arguments]
    except ValueError:
        raise ValueError("every argument must be a number") from None
    if not all(math.isfinite(x) for x in numbers):
        raise ValueError("every argument must be a finite number")
    cells, coupling_db, theta_deg, frequency, z0 = numbers
    if cells < 1 or cells != int(cells):
        raise ValueError("N must be a positive integer")
    if coupling_db >= 0:
        raise ValueError("K must be negative (coupling in dB)")
    if not 0 < theta_deg < 180:
        raise ValueError("THETA must lie between 0 and 180 degrees")
    if frequency <= 0:
        raise ValueError("F must be positive")
    if z0 <= 0:
        raise ValueError("Z0 must be positive")
    return int(cells), coupling_db, theta_deg, frequency, z0


def main(arguments):
    try:
        result = design(*parse(arguments))
    except ValueError as error:
        print(f"hybrid: {error}", file=sys.stderr)
        return 2
    print(f"Ze = {result.ze:.1f} ohm")
    print(f"Zo = {result.zo:.1f} ohm")
    print(f"Ce = {result.ce * 1e15:.1f} fF")
    print(f"Cs = {result.cs * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
