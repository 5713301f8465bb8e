"""Field solve of the coupled Metal2 pair across the kit's layer stack, in two dimensions by finite differences."""

import argparse
import pathlib
import sys
import tempfile

import numpy as np
import scipy.sparse as sparse
from scipy.sparse.linalg import splu

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from aquit.structures import (EPSILON_0, LAYER_STACK, conductor, coupled_hand_values,  # noqa: E402
                              coupled_lines, magic_values, read_layer_stack)
from aquit.tech import load  # noqa: E402

# lines along the third axis; the box is closed by the substrate below and by zero normal
# field at its sides and top, each far from the pair
SIDE = 30.0
GROWTH = 1.08
SNAP = 1e-9


def axis(low, high, fine_low, fine_high, step, edges):
    """Grid lines at step across the fine span, growing geometrically outside it, and on
    every edge."""
    points = set(np.round(np.arange(fine_low, fine_high + step / 2, step), 6))
    for start, sign, limit in ((fine_high, 1, high), (fine_low, -1, low)):
        position, spacing = start, step
        while sign * (limit - position) > 0:
            spacing *= GROWTH
            position += sign * spacing
            points.add(round(min(position, limit) if sign > 0 else max(position, limit), 6))
    points |= {round(edge, 6) for edge in edges if low <= edge <= high}
    return np.array(sorted(points))


def solve(dielectrics, bottom, width, space, thickness, step, substrate=True):
    """Coupling between the lines and each line's capacitance to substrate in aF/um, from the
    field energy; dielectrics are (bottom, top, relative permittivity) from the substrate up."""
    top = dielectrics[-1][1]
    left, right = space / 2 + width, space / 2
    xs = axis(-SIDE, SIDE, -2 * left, 2 * left, step, [-left, -right, right, left])
    zs = axis(0, top, bottom - 0.3, bottom + thickness + 0.3, step,
              [edge for layer in dielectrics for edge in layer[:2]] + [bottom, bottom + thickness])
    count_x, count_z = xs.size, zs.size
    dx, dz = np.diff(xs), np.diff(zs)
    centres = (zs[:-1] + zs[1:]) / 2
    permittivity = np.array([next(er for low, high, er in dielectrics if low <= z <= high) for z in centres])

    # conductance of every grid edge over its dual face
    index = np.arange(count_x * count_z).reshape(count_z, count_x)
    weight = np.zeros(count_z)
    weight[1:] += permittivity * dz / 2
    weight[:-1] += permittivity * dz / 2
    horizontal = weight[:, None] / dx[None, :]
    span = np.zeros(count_x)
    span[1:] += dx / 2
    span[:-1] += dx / 2
    vertical = (permittivity / dz)[:, None] * span[None, :]
    first = np.concatenate([index[:, :-1].ravel(), index[:-1, :].ravel()])
    second = np.concatenate([index[:, 1:].ravel(), index[1:, :].ravel()])
    conductance = EPSILON_0 * np.concatenate([horizontal.ravel(), vertical.ravel()])

    size = index.size
    laplace = sparse.coo_matrix((np.concatenate([-conductance, -conductance]),
                                 (np.concatenate([first, second]), np.concatenate([second, first]))),
                                shape=(size, size)).tocsr()
    laplace = laplace + sparse.diags(-np.asarray(laplace.sum(axis=1)).ravel())

    x, z = (grid.ravel() for grid in np.meshgrid(xs, zs))
    inside = (z >= bottom - SNAP) & (z <= bottom + thickness + SNAP)
    line_a = inside & (x >= -left - SNAP) & (x <= -right + SNAP)
    line_b = inside & (x >= right - SNAP) & (x <= left + SNAP)
    fixed = line_a | line_b | (z < SNAP if substrate else np.zeros(size, bool))
    free = ~fixed
    factor = splu(laplace[free][:, free].tocsc())
    coupled = laplace[free][:, fixed]

    def energy(volts_a, volts_b):
        potential = np.zeros(size)
        potential[line_a], potential[line_b] = volts_a, volts_b
        potential[free] = factor.solve(-(coupled @ potential[fixed]))
        return 0.5 * np.sum(conductance * (potential[first] - potential[second]) ** 2)

    # with the lines at (1, 0) and (1, 1): W10 = C_aa / 2 and W11 = C_aa + C_ab
    if not substrate:
        return 2 * energy(1, 0), None
    apart, together = energy(1, 0), energy(1, 1)
    return 2 * apart - together, together


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step", type=float, default=0.005, help="finest grid step in um (default 0.005)")
    parser.add_argument("--spaces", type=float, nargs="+", metavar="UM",
                        help="also Magic, hand and field figures of the pair at these spaces")
    args = parser.parse_args(argv)

    tech = load()
    width, space = tech.rule("Mn.a"), tech.rule("Mn.b")
    layers = read_layer_stack(LAYER_STACK)
    metal = conductor(layers, "Metal2")
    stack = [(layer.bottom, layer.top, layer.permittivity) for layer in layers if layer.kind == "DIELECTRIC"]
    around = next(er for low, high, er in stack if low <= metal.bottom + metal.thickness / 2 <= high)
    uniform = [(0.0, stack[-1][1], around)]
    geometry = (metal.bottom, width, space, metal.thickness, args.step)

    coupling, to_substrate = solve(stack, *geometry)
    print(f"field.stack_af_per_um = {coupling:.2f}")
    print(f"field.stack_substrate_af_per_um = {to_substrate:.2f}")
    print(f"field.uniform_af_per_um = {solve(uniform, *geometry)[0]:.2f}")
    print(f"field.free_af_per_um = {solve(uniform, *geometry, substrate=False)[0]:.2f}")

    for space in args.spaces or []:
        field = solve(stack, metal.bottom, width, space, metal.thickness, args.step)[0]
        hand = coupled_hand_values(width, space).coupling
        with tempfile.TemporaryDirectory(prefix="coupled_m2.") as folder:
            magic = magic_values(coupled_lines(space=space), folder).coupling
        for name, value in (("field", field), ("hand", hand), ("magic", magic)):
            print(f"space_{space:.2f}.{name}_af_per_um = {value:.2f}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
