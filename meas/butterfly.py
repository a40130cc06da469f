import sys

import numpy as np

from meas.waves import read_matrix


class ButterflyError(Exception):
    pass


def read_curves(path):
    # columns: forced q, qb, forced qb, q
    data = read_matrix(path, 4, 10, ButterflyError)
    return data[:, 0], data[:, 1], data[:, 3], data[:, 2]


# The largest square in a lobe has its diagonal at 45 degrees, so its side is the
# widest gap between the curves along that diagonal divided by sqrt(2).
def rotate(x, y):
    u = (x - y) / np.sqrt(2)
    v = (x + y) / np.sqrt(2)
    order = np.argsort(u)
    return u[order], v[order]


def lobe_squares(q_in, qb_out, q_out, qb_in, points=4001):
    """Largest square side in each lobe, (upper left, lower right), in volts.

    The first curve is qb = f(q), the second q = g(qb), both drawn in the (q, qb) plane.
    A lobe that does not exist gives a negative side, the gap by which it is missing.
    """
    u_a, v_a = rotate(np.asarray(q_in, float), np.asarray(qb_out, float))
    u_b, v_b = rotate(np.asarray(q_out, float), np.asarray(qb_in, float))
    low = max(u_a[0], u_b[0])
    high = min(u_a[-1], u_b[-1])
    if not high > low:
        raise ButterflyError("the two curves do not overlap")
    u = np.linspace(low, high, points)
    gap = np.interp(u, u_a, v_a) - np.interp(u, u_b, v_b)

    # split the lobes at the metastable crossing, the sign change nearest the diagonal;
    # the upper left lobe lies below it in u, where curve f is above and right of g
    changes = np.nonzero(np.diff(np.sign(gap)) != 0)[0]
    middle = u[changes[np.argmin(np.abs(u[changes]))]] if changes.size else 0.0
    upper_left = np.max(gap[u <= middle], initial=-np.inf)
    lower_right = np.max(-gap[u > middle], initial=-np.inf)
    if not (np.isfinite(upper_left) and np.isfinite(lower_right)):
        raise ButterflyError("the curves do not span both lobes")
    return upper_left / np.sqrt(2), lower_right / np.sqrt(2)


def read_snm(q_in, qb_out, q_out, qb_in):
    return min(lobe_squares(q_in, qb_out, q_out, qb_in))


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m meas.butterfly BUTTERFLY_FILE", file=sys.stderr)
        return 2
    try:
        snm = read_snm(*read_curves(argv[1]))
    except ButterflyError as error:
        print(f"butterfly: {error}", file=sys.stderr)
        return 1
    print(f"rsnm_mv = {snm * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
