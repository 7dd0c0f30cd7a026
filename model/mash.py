"""Flam's MASH 1-1-1 on a scaled variable modulus, in exact integers."""

FULL_SCALE = 1 << 20
SEED = (1, 0, 0)
N_RESET = 16

# Outputs after a load before y is periodic (the carry lines still hold zeros)
FILL = 3

# Rising edges from the one that samples apply to the one that shows sequence()[0]
# in rtl/flam_mash.sv, and to the first d with the new N
LATENCY = 5
N_LATENCY = 2


def check_setting(n, k, m):
    if not 16 <= n <= 24:
        raise ValueError(f"N = {n} is outside 16..24")
    if not 2 <= m <= FULL_SCALE:
        raise ValueError(f"M = {m} is outside 2..2^20")
    if not 0 <= k < m:
        raise ValueError(f"K = {k} is outside 0..M-1 (M = {m})")


def scale_shift(m):
    """Largest s with M 2^s <= 2^20."""
    if not 2 <= m <= FULL_SCALE:
        raise ValueError(f"M = {m} is outside 2..2^20")
    s = 0
    while m << (s + 1) <= FULL_SCALE:
        s += 1
    return s


def scaled(k, m):
    """K' and M', both times 2^s."""
    s = scale_shift(m)
    return k << s, m << s


def quantize(acc, x, modulus):
    """Variable-modulus quantizer: add, and take off the modulus once the sum reaches it."""
    total = acc + x
    if total >= modulus:
        return total - modulus, 1
    return total, 0


def step(state, k_scaled, m_scaled):
    """One clock of the three stages, each adding the residue the stage before held."""
    acc1, acc2, acc3 = state
    acc1_next, c1 = quantize(acc1, k_scaled, m_scaled)
    acc2_next, c2 = quantize(acc2, acc1, m_scaled)
    acc3_next, c3 = quantize(acc3, acc2, m_scaled)
    return (acc1_next, acc2_next, acc3_next), (c1, c2, c3)


def offsets(k, m, count):
    """y[j] = c1[j-2] + c2[j-1] - c2[j-2] + c3[j] - 2 c3[j-1] + c3[j-2], from the seed on.

    c[j] are the carries of step j, and c[j] = 0 for j <= 0, as the cleared registers hold.
    """
    k_scaled, m_scaled = scaled(k, m)
    acc1, acc2, acc3 = SEED
    c1 = c1_z1 = c1_z2 = 0
    c2 = c2_z1 = c2_z2 = 0
    c3 = c3_z1 = c3_z2 = 0
    values = []
    for _ in range(count):
        values.append(c1_z2 + c2_z1 - c2_z2 + c3 - 2 * c3_z1 + c3_z2)
        (acc1, new1), (acc2, new2), (acc3, new3) = (quantize(acc1, k_scaled, m_scaled),
                                                     quantize(acc2, acc1, m_scaled),
                                                     quantize(acc3, acc2, m_scaled))
        c1_z2, c1_z1, c1 = c1_z1, c1, new1
        c2_z2, c2_z1, c2 = c2_z1, c2, new2
        c3_z2, c3_z1, c3 = c3_z1, c3, new3
    return values


def sequence(n, k, m, count, frac=True):
    """The divide ratios d = N + y from a load on (integer mode holds d = N)."""
    check_setting(n, k, m)
    if not frac:
        return [n] * count
    return [n + y for y in offsets(k, m, count)]


def _returns(cycles, k_scaled, m_scaled):
    # Closed forms from the seed (1, 0, 0):
    #   acc1[j] = 1 + K' j, acc2[j] = j + K' C(j,2), acc3[j] = C(j,2) + K' C(j,3)   (mod M')
    j = cycles
    pairs = j * (j - 1) // 2
    triples = j * (j - 1) * (j - 2) // 6
    return (k_scaled * j % m_scaled == 0
            and (j + k_scaled * pairs) % m_scaled == 0
            and (pairs + k_scaled * triples) % m_scaled == 0)


def _prime_factors(value):
    factors = []
    p = 2
    while p * p <= value:
        while value % p == 0:
            factors.append(p)
            value //= p
        p += 1
    if value > 1:
        factors.append(value)
    return factors


def period(k, m):
    """Cycles until the stages return to the seed, so d repeats with this period after FILL.

    The state returns after 6 M' cycles whatever K is, so the period is the least divisor of
    6 M' at which it returns.
    """
    k_scaled, m_scaled = scaled(k, m)
    cycles = 6 * m_scaled
    if not _returns(cycles, k_scaled, m_scaled):
        raise AssertionError(f"K = {k}, M = {m}: no return after 6 M' cycles")
    for p in _prime_factors(cycles):
        if _returns(cycles // p, k_scaled, m_scaled):
            cycles //= p
    return cycles


def stepped_period(k, m, limit):
    """The same period found by stepping the stages until they return to the seed."""
    k_scaled, m_scaled = scaled(k, m)
    state = SEED
    for cycles in range(1, limit + 1):
        state, _ = step(state, k_scaled, m_scaled)
        if state == SEED:
            return cycles
    raise ValueError(f"K = {k}, M = {m}: no return to the seed within {limit} cycles")


def mean_is_exact(values, n, k, m):
    """Sum(d) M == count (N M + K), that is, the mean of d is exactly N + K/M."""
    return sum(values) * m == len(values) * (n * m + k)


class Registers:
    """The registers of rtl/flam_mash.sv, one rising edge per call of edge()."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.pending = 0
        self.taken = (0, N_RESET, 0, FULL_SCALE)
        self.frac_now = 0
        self.n_now = N_RESET
        self.k_scaled = 0
        self.m_scaled = FULL_SCALE
        self.k_less_m = -FULL_SCALE
        self.starting = 0
        self._seed()
        self.d = N_RESET

    def _seed(self):
        self.acc = list(SEED)
        self.inputs = [0, 0]
        self.inputs_less_m = [-FULL_SCALE, -FULL_SCALE]
        self.c1 = [0] * 5
        self.c2 = [0] * 4
        self.c3 = [0] * 3

    def y(self):
        c1, c2, c3 = self.c1, self.c2, self.c3
        return c1[4] + c2[2] - c2[3] + c3[0] - 2 * c3[1] + c3[2]

    def edge(self, apply=False, frac=0, n=0, k=0, m=0):
        """Clock once with these inputs and return d after the edge."""
        d_next = self.n_now + self.y() if self.frac_now else self.n_now
        k_less_m_next = self.k_scaled - self.m_scaled
        run = self.frac_now and not self.starting

        # Stage step, each wrap from the registered input and input less M'
        if self.pending:
            self._seed()
        elif run:
            acc1, acc2, acc3 = self.acc
            wraps = [(acc1, self.k_scaled, self.k_less_m),
                     (acc2, self.inputs[0], self.inputs_less_m[0]),
                     (acc3, self.inputs[1], self.inputs_less_m[1])]
            results = [(acc + x_less_m, 1) if acc + x_less_m >= 0 else (acc + x, 0)
                       for acc, x, x_less_m in wraps]
            self.inputs = [acc1, acc2]
            self.inputs_less_m = [acc1 - self.m_scaled, acc2 - self.m_scaled]
            self.acc = [residue for residue, _ in results]
            self.c1 = [results[0][1]] + self.c1[:4]
            self.c2 = [results[1][1]] + self.c2[:3]
            self.c3 = [results[2][1]] + self.c3[:2]

        # Setting: load what the last apply took, then take the new one
        if self.pending:
            frac_taken, n_taken, k_taken, m_taken = self.taken
            self.frac_now = frac_taken
            self.n_now = n_taken
            self.k_scaled, self.m_scaled = scaled(k_taken, m_taken)
        self.starting = self.pending
        self.pending = 1 if apply else 0
        if apply:
            self.taken = (1 if frac else 0, n, k, m)
        self.k_less_m = k_less_m_next
        self.d = d_next
        return self.d
