import math
import multiprocessing
import os
import subprocess
import warnings
from concurrent.futures import ProcessPoolExecutor
from typing import NamedTuple, Optional

import pytest
from scipy import integrate, optimize, special
from scipy.stats import chi2, norm

QUAD = dict(epsabs=1e-12, epsrel=1e-12, limit=1000)
INNER = dict(epsabs=1e-14, epsrel=1e-11, limit=1000)
ACCEPT = 1e-10  # largest error estimate taken from one quad piece
NORMAL_GRID = (-8.0, -4.0, -2.0, -1.0, 0.0, 1.0, 2.0, 4.0, 8.0)
SQRT_2PI = math.sqrt(2.0 * math.pi)


class Triplet(NamedTuple):
    dd: float
    wds: tuple  # (least, greatest)
    wdr: tuple


# NORMAL AND TRUNCATED DISTRIBUTION
# The integrands call scipy.special directly: these are the functions that scipy.stats.norm and
# chi2 evaluate, without the 0.1 ms that each frozen-distribution call costs. test_special_matches_stats
# holds the two together.

def density(z):
    return math.exp(-0.5 * z * z) / SQRT_2PI


def log_cdf(y, k_t=None):
    if k_t is None:
        if y > 0.0:
            return math.log1p(-float(special.ndtr(-y)))
        return float(special.log_ndtr(y))
    if y >= k_t:
        return 0.0
    if y <= -k_t:
        return -math.inf
    mass = float(special.erf(k_t / math.sqrt(2.0)))
    if y > 0.0:
        return math.log1p(-(float(special.ndtr(-y)) - float(special.ndtr(-k_t))) / mass)
    return math.log((float(special.ndtr(y)) - float(special.ndtr(-k_t))) / mass)


def cdf_power(y, n, k_t=None):
    value = log_cdf(y, k_t)
    return 0.0 if value == -math.inf else math.exp(n * value)


def chi2_density(q, p):
    if q <= 0.0:
        return 0.0 if p > 2 else (0.5 if p == 2 else math.inf)
    half = 0.5 * p
    return math.exp((half - 1.0) * math.log(q) - 0.5 * q - half * math.log(2.0) - math.lgamma(half))


def chi2_cdf(q, p):
    return float(special.chdtr(p, q))


# Φⁿ falls from 0.98 to 1e-14 between these arguments, so each integral is cut there.
def step_levels(n, k_t=None):
    result = []
    for share in (1.0 / 64.0, 1.0, 32.0):
        tail = share / n
        if tail >= 0.5:
            continue
        if k_t is not None:
            tail = float(special.ndtr(-k_t)) + float(special.erf(k_t / math.sqrt(2.0))) * tail
        result.append(-float(special.ndtri(tail)))
    return result


def levels(n, k_t):
    return [0.0] + step_levels(n, k_t) + ([k_t, -k_t] if k_t is not None else [])


# QUADRATURE

def pieces(lo, hi, cuts):
    edges = [lo] + sorted(c for c in set(cuts) if lo < c < hi) + [hi]
    return list(zip(edges[:-1], edges[1:]))


def quad(f, lo, hi, **options):
    # quad's warnings are judged by its own error estimate, four orders below the comparison tolerance
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", integrate.IntegrationWarning)
        value, error, _, *message = integrate.quad(f, lo, hi, full_output=1, **options)
    if not (math.isfinite(value) and error <= ACCEPT):
        raise ArithmeticError(f"quad on [{lo}, {hi}] gave {value} with error {error}: {message}")
    return value


def quad_sum(f, lo, hi, cuts, **extra):
    options = dict(QUAD, **extra)
    return sum(quad(f, a, b, **options) for a, b in pieces(lo, hi, cuts))


def normal_expect(g, cuts=(), lo=-math.inf, hi=math.inf, **extra):
    # the fixed grid keeps the bulk of φ out of the infinite pieces, where quad can step over it
    return quad_sum(lambda z: g(z) * density(z), lo, hi, list(cuts) + list(NORMAL_GRID), **extra)


def chi2_expect(g, p, cuts, **extra):
    # the first piece carries q^(p/2 - 1) as an algebraic weight, so the pole at p = 1 is exact
    half = 0.5 * p
    scale = math.exp(-half * math.log(2.0) - math.lgamma(half))
    spread = math.sqrt(2.0 * p)
    options = dict(QUAD, **extra)
    edges = pieces(0.0, math.inf, list(cuts) + [1.0, p, p + 4.0 * spread, p + 12.0 * spread])
    head_lo, head_hi = edges[0]
    total = quad(lambda q: g(q) * math.exp(-0.5 * q) * scale, head_lo, head_hi,
                 weight="alg", wvar=(half - 1.0, 0.0), **options)
    for lo, hi in edges[1:]:
        total += quad(lambda q: g(q) * chi2_density(q, p), lo, hi, **options)
    return total


# BOUNDS ON A GENERAL TRIPLET

def within_die_18_19(a, triplet, n, k_t):
    def integrand(z):
        spread = triplet.wds[1] if z >= 0.0 else triplet.wds[0]
        excess = a - spread * z
        random = triplet.wdr[1] if excess >= 0.0 else triplet.wdr[0]
        return cdf_power(excess / random, n, k_t)

    cuts = [0.0]
    for spread, side in ((triplet.wds[0], -1.0), (triplet.wds[1], 1.0)):
        for random in triplet.wdr:
            for level in levels(n, k_t):
                z = (a - random * level) / spread
                if z * side >= 0.0:
                    cuts.append(z)
    return normal_expect(integrand, cuts)


def die_cuts(x, triplet, n, k_t):
    return [(x - random * level) / triplet.dd for random in triplet.wdr for level in levels(n, k_t)]


def eq18_19(x, triplet, n, k_t=None):
    return normal_expect(lambda z: within_die_18_19(x - triplet.dd * z, triplet, n, k_t),
                         die_cuts(x, triplet, n, k_t))


def within_die_33_34(a, triplet, n, p, k_t):
    spread = triplet.wds[1]

    def integrand(q):
        excess = a - spread * math.sqrt(q)
        random = triplet.wdr[1] if excess >= 0.0 else triplet.wdr[0]
        return cdf_power(excess / random, n, k_t)

    cuts = []
    for random in triplet.wdr:
        for level in levels(n, k_t):
            root = (a - random * level) / spread
            if root >= 0.0:
                cuts.append(root * root)
    return chi2_expect(integrand, p, cuts)


def eq33_34(x, triplet, n, p, k_t=None):
    return normal_expect(lambda z: within_die_33_34(x - triplet.dd * z, triplet, n, p, k_t),
                         die_cuts(x, triplet, n, k_t))


def eq37_triplet(x, triplet, k_t):
    def integrand(z):
        c = x - triplet.dd * z - k_t * triplet.wdr[1]
        return float(special.ndtr(c / (triplet.wds[1] if c >= 0.0 else triplet.wds[0])))
    return normal_expect(integrand, [(x - k_t * triplet.wdr[1]) / triplet.dd])


def eq38_triplet(x, triplet, p, k_t):
    def integrand(z):
        c = x - triplet.dd * z - k_t * triplet.wdr[1]
        return chi2_cdf((c / triplet.wds[1]) ** 2, p)
    return normal_expect(integrand, hi=(x - k_t * triplet.wdr[1]) / triplet.dd)


# EQUAL-σ FORMS, IN x/σ

def eq21_22(b, n, k_t=None):
    # (22) over u and v. Each is split at 1/2 and its upper half written as 1 - w: u close to 1
    # cannot be held in a double, while w close to 0 can, so the tails keep their precision.
    edges = sorted(set(step_levels(n, k_t) + ([k_t, -k_t] if k_t is not None else [])
                       + [-4.0, -2.0, 0.0, 2.0, 4.0, 6.0, 8.0]))
    outer = [float(special.ndtr(g)) for g in NORMAL_GRID if g < 0.0]
    total = 0.0
    for sign_u in (1.0, -1.0):
        for sign_v in (1.0, -1.0):
            def integrand(w_u, w_v, sign_u=sign_u, sign_v=sign_v):
                return cdf_power(b - sign_u * float(special.ndtri(w_u)) - sign_v * float(special.ndtri(w_v)), n, k_t)

            def limit(level, sign_u=sign_u, sign_v=sign_v):
                def at(w_v):
                    z_u = b - sign_v * float(special.ndtri(w_v)) - level
                    return min(max(float(special.ndtr(sign_u * z_u)), 0.0), 0.5)
                return at

            inner = ([lambda w_v: 0.0] + [limit(level) for level in sorted(edges, reverse=sign_u > 0.0)]
                     + [lambda w_v: 0.5])
            # an inner limit has a kink in w_v where it reaches 1/2
            kinks = [float(special.ndtr(sign_v * (b - level))) for level in edges]
            for v_lo, v_hi in pieces(0.0, 0.5, outer + kinks):
                # the integrand lies in [0, 1], so a strip this thin adds less than 1e-15
                if 0.5 * (v_hi - v_lo) < 1e-15:
                    continue
                for u_lo, u_hi in zip(inner[:-1], inner[1:]):
                    total += quad(lambda w_v, lo=u_lo, hi=u_hi, f=integrand:
                                  quad(lambda w_u: f(w_u, w_v), lo(w_v), hi(w_v), **INNER),
                                  v_lo, v_hi, **dict(QUAD, epsrel=1e-10))
    return total


def eq21_single(b, n, k_t=None):
    root = math.sqrt(2.0)
    return normal_expect(lambda z: cdf_power(b - root * z, n, k_t), [(b - level) / root for level in levels(n, k_t)])


def eq36(b, n, p, k_t=None):
    def inner(c):
        return normal_expect(lambda z: cdf_power(c - z, n, k_t), [c - level for level in levels(n, k_t)])
    cuts = [max(b - level, 0.0) ** 2 for level in levels(n, k_t)]
    return chi2_expect(lambda q: inner(b - math.sqrt(q)), p, cuts)


def eq37(b, k_t):
    return normal_expect(lambda z: float(special.ndtr(b - k_t - z)))


def eq38(b, p, k_t):
    c = b - k_t
    return normal_expect(lambda z: chi2_cdf((c - z) ** 2, p), hi=c)


# SECTION 6 FORMS

def unit_cuts(top):
    return [float(special.ndtr(g)) for g in NORMAL_GRID] + [top]


def eq52(tau, sigma, m, k_t):
    b = tau / sigma - k_t / math.sqrt(m)
    return quad_sum(lambda u: float(special.ndtr(b - float(special.ndtri(u)))), 0.0, 1.0, unit_cuts(float(special.ndtr(b))))


def eq53(tau, sigma, m, k_t, p):
    b = tau / sigma - k_t / math.sqrt(m)
    top = float(special.ndtr(b))
    return quad_sum(lambda u: chi2_cdf((b - float(special.ndtri(u))) ** 2, p), 0.0, top, unit_cuts(top))


def root(name, args, target, lo, hi):
    bound = REFERENCE[name]
    return optimize.brentq(lambda tau: bound(tau, *args) - target, lo, hi, xtol=1e-10, rtol=1e-14, maxiter=200)


REFERENCE = dict(eq18_19=eq18_19, eq33_34=eq33_34, eq37_triplet=eq37_triplet, eq38_triplet=eq38_triplet,
                 eq21_22=eq21_22, eq21_single=eq21_single, eq36=eq36, eq37=eq37, eq38=eq38,
                 eq52=eq52, eq53=eq53, root=root)


def evaluate(job):
    name, args = job
    return REFERENCE[name](*args)


# PARAMETRIC CASES

class Parametric(NamedTuple):
    name: str
    sigma_dd: float
    sigma_wds: object
    sigma_wdr: object
    p: int
    n: float
    k_t: Optional[float]
    points: tuple
    keys: tuple

    def toml(self):
        def value(v):
            return f"[{float(v[0])!r}, {float(v[1])!r}]" if isinstance(v, tuple) else repr(float(v))
        lines = ["[parameter]", f"sigma_dd = {value(self.sigma_dd)}", f"sigma_wds = {value(self.sigma_wds)}",
                 f"sigma_wdr = {value(self.sigma_wdr)}", f"p = {self.p}", f"n = {float(self.n)!r}"]
        if self.k_t is not None:
            lines.append(f"k_t = {float(self.k_t)!r}")
        lines.append("points = [" + ", ".join(repr(float(x)) for x in self.points) + "]")
        return "\n".join(lines) + "\n"

    def triplet(self):
        def ends(v):
            return (min(v), max(v)) if isinstance(v, tuple) else (float(v), float(v))
        return Triplet(float(self.sigma_dd), ends(self.sigma_wds), ends(self.sigma_wdr))

    def sigma(self):
        t = self.triplet()
        flat = {t.dd, *t.wds, *t.wdr}
        return flat.pop() if len(flat) == 1 else None

    def job(self, key, x):
        sigma = self.sigma()
        if sigma is not None:
            b = x / sigma
            if key in ("eq18_19", "eq21_22"):
                return "eq21_22", (b, self.n, self.k_t)
            if key in ("eq33_34", "eq36"):
                return "eq36", (b, self.n, self.p, self.k_t)
            if key in ("eq37", "eq37_triplet"):
                return "eq37", (b, self.k_t)
            return "eq38", (b, self.p, self.k_t)
        t = self.triplet()
        if key == "eq18_19":
            return "eq18_19", (x, t, self.n, self.k_t)
        if key == "eq33_34":
            return "eq33_34", (x, t, self.n, self.p, self.k_t)
        if key == "eq37_triplet":
            return "eq37_triplet", (x, t, self.k_t)
        return "eq38_triplet", (x, t, self.p, self.k_t)

    def reversed(self):
        def swap(v):
            return (v[1], v[0]) if isinstance(v, tuple) else v
        return self._replace(name=self.name + "_reversed", sigma_wds=swap(self.sigma_wds), sigma_wdr=swap(self.sigma_wdr))


SPREAD = dict(sigma_dd=1.0, sigma_wds=(0.5, 0.9), sigma_wdr=(0.8, 0.4))
EQUAL = dict(sigma_dd=1.5, sigma_wds=1.5, sigma_wdr=1.5)
ALL_EQUAL = ("eq18_19", "eq21_22", "eq33_34", "eq36")
EQUAL_TRUNCATED = ("eq33_34", "eq36", "eq38", "eq38_triplet")

PARAMETRIC = [
    Parametric("spread_p1", **SPREAD, p=1, n=4, k_t=None, points=(-1.7, -0.15, 1.0, 2.1, 3.8),
               keys=("eq18_19", "eq33_34")),
    Parametric("spread_p4", **SPREAD, p=4, n=1e4, k_t=None, points=(2.4, 3.8, 4.8, 5.8, 7.3), keys=("eq33_34",)),
    Parametric("spread_truncated_p1", **SPREAD, p=1, n=1e6, k_t=3.0, points=(0.1, 1.5, 2.5, 3.6, 4.5, 5.5),
               keys=("eq18_19", "eq33_34", "eq37_triplet", "eq38_triplet")),
    Parametric("spread_truncated_p4", **SPREAD, p=4, n=1e6, k_t=3.0, points=(1.7, 3.1, 4.1, 5.1, 6.5),
               keys=("eq33_34", "eq38_triplet")),
    Parametric("spread_n1e12_p4", **SPREAD, p=4, n=1e12, k_t=None, points=(6.4, 7.4, 8.4), keys=("eq33_34",)),
    Parametric("equal_n1e3", **EQUAL, p=1, n=1e3, k_t=None, points=(0.4, 3.0, 4.9, 6.7, 9.4), keys=ALL_EQUAL),
    Parametric("equal_n1e6", **EQUAL, p=1, n=1e6, k_t=None, points=(2.9, 5.5, 7.3, 9.1, 11.7), keys=ALL_EQUAL),
    Parametric("equal_n1e9", **EQUAL, p=1, n=1e9, k_t=None, points=(4.7, 7.3, 9.1, 10.9, 13.5), keys=ALL_EQUAL),
    Parametric("equal_n1e12", **EQUAL, p=1, n=1e12, k_t=None, points=(8.9, 10.7, 12.5), keys=ALL_EQUAL),
    # at x = -1.5 the mass of (38) lies beyond 4σ of Z_dd, where a quadrature without cuts can find nothing
    Parametric("equal_truncated_p1", **EQUAL, p=1, n=1e6, k_t=3.0, points=(-1.5, 0.2, 2.2, 4.2, 5.7, 7.2, 9.4),
               keys=ALL_EQUAL + ("eq37", "eq37_triplet", "eq38", "eq38_triplet")),
    Parametric("equal_p2", **EQUAL, p=2, n=1e6, k_t=None, points=(5.5, 7.6, 9.1, 10.7, 13.0), keys=("eq33_34", "eq36")),
    Parametric("equal_truncated_p2", **EQUAL, p=2, n=1e6, k_t=3.0, points=(2.8, 4.9, 6.3, 7.9, 10.2),
               keys=EQUAL_TRUNCATED),
    Parametric("equal_p4", **EQUAL, p=4, n=1e6, k_t=None, points=(6.4, 8.5, 10.1, 11.7, 14.0), keys=("eq33_34", "eq36")),
    Parametric("equal_truncated_p4", **EQUAL, p=4, n=1e6, k_t=3.0, points=(3.7, 5.8, 7.3, 8.8, 11.1),
               keys=EQUAL_TRUNCATED),
]
PARAMETRIC_BY_NAME = {case.name: case for case in PARAMETRIC}
REVERSIBLE = [case.name for case in PARAMETRIC if isinstance(case.sigma_wds, tuple)]


# TIMING CASES

class Timing(NamedTuple):
    name: str
    length: tuple  # sigma_dd, sigma_wds, sigma_wdr (nm)
    threshold: tuple  # the same (mV)
    alpha: float
    beta: float
    p: int
    m: int
    n: Optional[float]
    k_t: Optional[float]
    target: float
    points: tuple
    keys: tuple

    def toml(self):
        def value(v):
            return f"[{float(v[0])!r}, {float(v[1])!r}]" if isinstance(v, tuple) else repr(float(v))
        lines = []
        for table, sigmas in (("length", self.length), ("threshold", self.threshold)):
            lines += [f"[{table}]", f"sigma_dd = {value(sigmas[0])}", f"sigma_wds = {value(sigmas[1])}",
                      f"sigma_wdr = {value(sigmas[2])}", ""]
        lines += ["[stage]", f"alpha = {self.alpha!r}", f"beta = {self.beta!r}", "", "[path]", f"p = {self.p}",
                  f"m = {self.m}"]
        if self.n is not None:
            lines.append(f"n = {float(self.n)!r}")
        if self.k_t is not None:
            lines.append(f"k_t = {float(self.k_t)!r}")
        lines += [f"target = {self.target!r}", "points = [" + ", ".join(repr(float(x)) for x in self.points) + "]"]
        return "\n".join(lines) + "\n"

    def ends(self, sigmas, part):
        v = sigmas[part]
        return (min(v), max(v)) if isinstance(v, tuple) else (float(v), float(v))

    def stage(self):
        def mix(length, threshold):
            return math.hypot(self.alpha * length, self.beta * threshold)
        parts = [tuple(mix(lo_hi[0], lo_hi[1]) for lo_hi in zip(self.ends(self.length, part), self.ends(self.threshold, part)))
                 for part in range(3)]
        return Triplet(parts[0][0], parts[1], parts[2])

    def path(self):
        stage = self.stage()
        root_m = math.sqrt(self.m)
        return Triplet(self.m * stage.dd, tuple(self.m * s for s in stage.wds), tuple(root_m * s for s in stage.wdr))

    def total(self, sigmas):
        return math.sqrt(self.ends(sigmas, 0)[1] ** 2 + self.ends(sigmas, 1)[1] ** 2 + self.ends(sigmas, 2)[1] ** 2)

    def section6_sigma(self):
        # the paper's σ = m σ_D / √3, from the totals of an equal three-way split
        stage = math.hypot(self.alpha * self.total(self.length), self.beta * self.total(self.threshold))
        return self.m * stage / math.sqrt(3.0)

    def job(self, key, tau):
        path = self.path()
        if key == "eq18_19":
            return "eq18_19", (tau, path, self.n, self.k_t)
        if key == "eq33_34":
            return "eq33_34", (tau, path, self.n, self.p, self.k_t)
        if key == "eq37_triplet":
            return "eq37_triplet", (tau, path, self.k_t)
        if key == "eq38_triplet":
            return "eq38_triplet", (tau, path, self.p, self.k_t)
        if key == "eq52":
            return "eq52", (tau, self.section6_sigma(), self.m, self.k_t)
        return "eq53", (tau, self.section6_sigma(), self.m, self.k_t, self.p)

    def equal_split(self):
        return all(not isinstance(v, tuple) and v == sigmas[0] for sigmas in (self.length, self.threshold) for v in sigmas)

    def tau_job(self):
        path = self.path()
        top = 10.0 * math.sqrt(path.dd ** 2 + path.wds[1] ** 2 + path.wdr[1] ** 2)
        if self.k_t is None:
            name, args = ("eq18_19", (path, self.n, None)) if self.p == 1 else ("eq33_34", (path, self.n, self.p, None))
        elif self.equal_split():
            name, args = ("eq52", (self.section6_sigma(), self.m, self.k_t)) if self.p == 1 else \
                ("eq53", (self.section6_sigma(), self.m, self.k_t, self.p))
        else:
            name, args = ("eq37_triplet", (path, self.k_t)) if self.p == 1 else ("eq38_triplet", (path, self.p, self.k_t))
        return "root", (name, args, self.target, 0.0, top)

    def reversed(self):
        def swap(sigmas):
            return tuple((v[1], v[0]) if isinstance(v, tuple) else v for v in sigmas)
        return self._replace(name=self.name + "_reversed", length=swap(self.length), threshold=swap(self.threshold))


THIRD = 1.0 / math.sqrt(3.0)

TIMING = [
    Timing("section6", (THIRD, THIRD, THIRD), (THIRD, THIRD, THIRD), alpha=1.0, beta=1.0, p=6, m=9, n=None, k_t=3.0,
           target=0.90, points=(6.6, 17.1, 24.5, 32.1, 36.1, 43.2), keys=("eq38_triplet", "eq53")),
    Timing("equal_split_p1", (1.0, 1.0, 1.0), (2.0, 2.0, 2.0), alpha=1.0, beta=0.3, p=1, m=4, n=None, k_t=3.0,
           target=0.90, points=(-6.5, 0.0, 7.0, 14.0, 20.5), keys=("eq37_triplet", "eq38_triplet", "eq52", "eq53")),
    Timing("paths_given_p2", (1.5, (1.0, 0.6), (0.8, 1.1)), (10.0, (6.0, 9.0), (12.0, 7.0)), alpha=0.9, beta=0.12,
           p=2, m=8, n=1e5, k_t=None, target=0.95, points=(2.9, 22.0, 35.6, 49.4, 69.7), keys=("eq33_34",)),
    Timing("paths_truncated_p2", (1.5, (1.0, 0.6), (0.8, 1.1)), (10.0, (6.0, 9.0), (12.0, 7.0)), alpha=0.9, beta=0.12,
           p=2, m=8, n=1e5, k_t=3.0, target=0.95, points=(-3.9, 15.2, 28.8, 42.5, 62.8), keys=("eq33_34", "eq38_triplet")),
]
TIMING_BY_NAME = {case.name: case for case in TIMING}


# REFERENCE JOBS

def self_checks():
    equal = Triplet(1.5, (1.5, 1.5), (1.5, 1.5))
    return [
        (("eq18_19", (3.0, equal, 1e6, 3.0)), ("eq21_22", (2.0, 1e6, 3.0))),
        (("eq33_34", (9.0, equal, 1e6, 4, 3.0)), ("eq36", (6.0, 1e6, 4, 3.0))),
        (("eq21_22", (8.0, 1e9, None)), ("eq21_single", (8.0, 1e9, None))),
        (("eq21_22", (3.0, 1e6, 3.0)), ("eq21_single", (3.0, 1e6, 3.0))),
    ]


def all_jobs():
    jobs = [case.tau_job() for case in TIMING]
    jobs += [case.job(key, x) for case in PARAMETRIC for key in case.keys for x in case.points]
    jobs += [case.job(key, tau) for case in TIMING for key in case.keys for tau in case.points]
    jobs += [job for pair in self_checks() for job in pair]
    return list(dict.fromkeys(jobs))


@pytest.fixture(scope="session")
def references():
    # every reference runs at once in its own process, so the suite takes as long as the slowest few
    jobs = all_jobs()
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=min(len(jobs), len(os.sched_getaffinity(0))), mp_context=context) as pool:
        yield {job: pool.submit(evaluate, job) for job in jobs}


@pytest.fixture(scope="session")
def launched(runner, references):
    for case in PARAMETRIC + [PARAMETRIC_BY_NAME[name].reversed() for name in REVERSIBLE] + TIMING + [TIMING_BY_NAME["paths_given_p2"].reversed()]:
        runner.start(case.name, case.toml())
    return runner


# PARAMETRIC TESTS

@pytest.mark.parametrize("name", [case.name for case in PARAMETRIC])
def test_parametric_report(launched, name):
    case = PARAMETRIC_BY_NAME[name]
    report = launched.report(name, case.toml())["parametric"]
    triplet = case.triplet()
    assert report["triplet"]["dd"] == triplet.dd
    assert (report["triplet"]["wds"]["least"], report["triplet"]["wds"]["greatest"]) == triplet.wds
    assert (report["triplet"]["wdr"]["least"], report["triplet"]["wdr"]["greatest"]) == triplet.wdr
    assert (report["p"], report["n"], report["k_t"]) == (case.p, case.n, case.k_t)
    assert [point["at"] for point in report["points"]] == list(case.points)
    for point in report["points"]:
        assert sorted(point["values"]) == sorted(case.keys), f"keys at {point['at']}"


@pytest.mark.parametrize("name,key,x", [(case.name, key, x) for case in PARAMETRIC for key in case.keys for x in case.points],
                         ids=lambda v: f"{v:g}" if isinstance(v, float) else str(v))
def test_parametric_value(launched, references, check, name, key, x):
    case = PARAMETRIC_BY_NAME[name]
    report = launched.report(name, case.toml())["parametric"]
    point = next(point for point in report["points"] if point["at"] == x)
    check(key, f"{name} x={x:g}", point["values"][key], references[case.job(key, x)].result())


@pytest.mark.parametrize("name", REVERSIBLE)
def test_spread_order(launched, name):
    case = PARAMETRIC_BY_NAME[name]
    forward = launched.report(name, case.toml())["parametric"]
    backward = launched.report(case.reversed().name, case.reversed().toml())["parametric"]
    assert backward == forward


# TIMING TESTS

@pytest.mark.parametrize("name", [case.name for case in TIMING])
def test_timing_triplets(launched, check, name):
    case = TIMING_BY_NAME[name]
    setting = launched.report(name, case.toml())["timing"]["setting"]
    for part, ours in (("stage", case.stage()), ("path", case.path())):
        triplet = setting[part]
        check("triplet", f"{name} {part} dd", triplet["dd"], ours.dd)
        for spread in ("wds", "wdr"):
            for end, index in (("least", 0), ("greatest", 1)):
                check("triplet", f"{name} {part} {spread} {end}", triplet[spread][end], getattr(ours, spread)[index])


@pytest.mark.parametrize("name", [case.name for case in TIMING])
def test_timing_setting(launched, references, check, name):
    case = TIMING_BY_NAME[name]
    timing = launched.report(name, case.toml())["timing"]
    setting = timing["setting"]
    assert (timing["p"], timing["m"], timing["n"], timing["k_t"], timing["target"]) == (case.p, case.m, case.n, case.k_t, case.target)
    tau = references[case.tau_job()].result()
    sigma_length = case.total(case.length)
    sigma_threshold = case.total(case.threshold)
    k = tau / (case.m * (abs(case.alpha) * sigma_length + abs(case.beta) * sigma_threshold))
    check("tau", name, setting["tau"], tau)
    check("tau/sigma_dd", name, setting["tau_over_sigma_dd"], tau / case.path().dd)
    check("k", name, setting["k"], k)
    check("sigma_L,V", f"{name} length", setting["sigma_length"], sigma_length)
    check("sigma_L,V", f"{name} threshold", setting["sigma_threshold"], sigma_threshold)
    check("delta", f"{name} length", setting["delta_length"], k * sigma_length)
    check("delta", f"{name} threshold", setting["delta_threshold"], k * sigma_threshold)


@pytest.mark.parametrize("name", [case.name for case in TIMING])
def test_timing_keys(launched, name):
    case = TIMING_BY_NAME[name]
    timing = launched.report(name, case.toml())["timing"]
    assert [point["at"] for point in timing["points"]] == list(case.points)
    for point in timing["points"]:
        assert sorted(point["values"]) == sorted(case.keys), f"keys at {point['at']}"


@pytest.mark.parametrize("name,key,tau", [(case.name, key, tau) for case in TIMING for key in case.keys for tau in case.points],
                         ids=lambda v: f"{v:g}" if isinstance(v, float) else str(v))
def test_timing_value(launched, references, check, name, key, tau):
    case = TIMING_BY_NAME[name]
    timing = launched.report(name, case.toml())["timing"]
    point = next(point for point in timing["points"] if point["at"] == tau)
    check(key, f"{name} tau={tau:g}", point["values"][key], references[case.job(key, tau)].result())


def test_timing_order(launched):
    case = TIMING_BY_NAME["paths_given_p2"]
    forward = launched.report(case.name, case.toml())["timing"]
    backward = launched.report(case.reversed().name, case.reversed().toml())["timing"]
    assert backward == forward


# REFERENCE SELF-CHECKS

def test_special_matches_stats():
    for y in (-40.0, -12.0, -3.0, -0.5, 0.0, 0.7, 3.0, 8.0, 12.0):
        assert log_cdf(y) == pytest.approx(float(norm.logcdf(y)), rel=1e-13, abs=1e-300)
        assert float(special.ndtr(-y)) == pytest.approx(float(norm.sf(y)), rel=1e-14, abs=1e-300)
    for y in (-2.9, -1.0, 0.0, 1.0, 2.9):
        truncated = (norm.cdf(y) - norm.cdf(-3.0)) / (norm.cdf(3.0) - norm.cdf(-3.0))
        assert math.exp(log_cdf(y, 3.0)) == pytest.approx(float(truncated), rel=1e-12)
    assert log_cdf(3.0, 3.0) == 0.0 and log_cdf(-3.0, 3.0) == -math.inf
    for p in (1, 2, 4, 6):
        for q in (1e-6, 0.3, 1.0, 4.0, 25.0):
            assert chi2_density(q, p) == pytest.approx(float(chi2.pdf(q, p)), rel=1e-13)
            assert chi2_cdf(q, p) == pytest.approx(float(chi2.cdf(q, p)), rel=1e-13)


def test_large_n_keeps_precision():
    # at n = 1e12 and Φ(-7) = 1.28e-12, forming 1 - Φ(-7) first loses the exponent
    exact = math.exp(-1e12 * float(norm.sf(7.0)))
    assert cdf_power(7.0, 1e12) == pytest.approx(exact, rel=1e-9)
    assert abs((1.0 - float(norm.sf(7.0))) ** 1e12 - exact) > 1e-6


@pytest.mark.parametrize("pair", self_checks(), ids=lambda pair: f"{pair[0][0]}-{pair[1][0]}")
def test_reference_forms_agree(references, pair):
    first, second = (references[job].result() for job in pair)
    assert abs(first - second) <= 1e-9


def test_eq37_closed_form():
    for b in (2.0, 4.0, 6.0):
        assert eq37(b, 3.0) == pytest.approx(float(norm.cdf((b - 3.0) / math.sqrt(2.0))), abs=1e-12)


# INPUT ERRORS

GOOD = PARAMETRIC_BY_NAME["spread_p1"].toml()


@pytest.mark.parametrize("edit,named", [
    (("sigma_wdr = [0.8, 0.4]", "sigma_wdr = [-0.8, 0.4]"), "sigma_wdr"),
    (("sigma_wdr =", "sigma_wdx ="), "sigma_wdx"),
    (("p = 1\n", ""), "`p`"),
    (("n = 4.0", 'n = "many"'), "many"),
    (("points = [", "points = (["), "points"),
])
def test_garbled_input_fails(runner, edit, named):
    assert edit[0] in GOOD
    done = runner.call("garbled", GOOD.replace(edit[0], edit[1]))
    assert done.returncode != 0
    assert named in done.stderr


def test_missing_input_fails(kalvt, tmp_path):
    done = subprocess.run([str(kalvt), "yield", "--input", str(tmp_path / "absent.toml")], capture_output=True, text=True)
    assert done.returncode != 0


def test_missing_binary_fails(monkeypatch, tmp_path):
    from conftest import locate_kalvt
    monkeypatch.setenv("KALVT", str(tmp_path / "absent"))
    with pytest.raises(pytest.fail.Exception):
        locate_kalvt()
