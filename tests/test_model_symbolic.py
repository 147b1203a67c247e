"""Symbolic checks of the loop's formulas in lcapy"""

from types import SimpleNamespace

import numpy as np
import pytest
import sympy as sp
from lcapy import Circuit

from cuyrail import design, model

# lcapy warns each time it takes the test source out of a transfer function
pytestmark = pytest.mark.filterwarnings("ignore:Removing voltage source")

s = sp.Symbol("s")
eps = sp.Symbol("epsilon", positive=True)
NAMES = "Gm1 Ro1 Co1 Gm2 Ro2 Co2 Gmp Ro Co Gm3 Gm3o Ro3 Cm1 R1 R2 Cm2 Cm3 Gm4 Ro4 Ci1 Cgd1"
SYMBOL = dict(zip(NAMES.split(), sp.symbols(NAMES, positive=True)))
globals().update(SYMBOL)

# The error amplifier and pass device, with the divider taken off VOUT and
# the reference's Gm3/2 from VOUT into the buffer's node. An lcapy
# transconductance drives its current into its first node.
FORWARD = """
Vi in 0 1
G1 v1 0 in 0 -Gm1
Ro1 v1 0 Ro1
Co1 v1 0 Co1
G2 ga 0 v1 0 -Gm2
Ro2 ga 0 Ro2
Co2 ga 0 Co2
Gp out 0 ga 0 -Gmp
Ro out 0 Ro
Co out 0 Co
G3a x 0 v1 0 -Gm3
G3b x 0 out 0 Gm3/2
Ro3 x 0 Ro3
Cm1 x ga Cm1
"""

# The same with the amplifier's own transconductance from VOUT, follower MC2
FORWARD_OUT = FORWARD.replace("G3b x 0 out 0 Gm3/2", "G3b x 0 out 0 Gm3o")

# The feedback network driven from VOUT, with the input pair's capacitance
FEEDBACK = """
Vo out 0 1
R1 out fb R1
Cm2 out fb Cm2
R2 fb 0 R2
G4 y 0 out 0 Gm4
Ro4 y 0 Ro4
Cm3 y fb Cm3
Ci1 fb 0 Ci1
"""

# The input pair closed on VFB, whose gate-drain capacitance sees the first stage's gain
MILLER = FEEDBACK + """
Cgd1 fb v1 Cgd1
G1 v1 0 fb 0 -Gm1
Ro1 v1 0 Ro1
Co1 v1 0 Co1
"""


def transfer(netlist: str, source: str, output: str) -> tuple[sp.Poly, sp.Poly]:
    expression = Circuit(netlist).transfer(source, 0, output, 0).sympy
    # lcapy's symbols carry their own assumptions, so swap in ours by name
    ours = dict(SYMBOL, s=s)
    expression = expression.subs({symbol: ours[symbol.name] for symbol in expression.free_symbols}, simultaneous=True)
    numerator, denominator = sp.fraction(sp.cancel(sp.together(expression)))
    return sp.Poly(sp.expand(numerator), s), sp.Poly(sp.expand(denominator), s)


def coefficients(poly: sp.Poly) -> list:
    """Coefficients in ascending powers of s."""
    return list(reversed(poly.all_coeffs()))


def coded(**values):
    """The tool's formulas over symbols, with every element it needs."""
    elements = dict(
        gm1=Gm1, ro1=Ro1, co1=Co1, ci1=0, cgd1=0, gm2=Gm2, ro2=Ro2, co2=Co2, gmp=Gmp, ro=Ro, co=Co, cgdp=0,
        gm3=Gm3, ro3=Ro3, co3=0, cm1=Cm1, cm2=Cm2, cm3=Cm3, gm4=Gm4, ro4=Ro4, r1=R1, r2=R2, gm3_out=0,
    )
    elements.update(values)
    return SimpleNamespace(**elements)


# The forward part has no divider on VOUT, so its Ro is the whole resistance there
FORWARD_ELEMENTS = dict(r1=sp.oo, r2=1)

# Limits of the reference: the stage of V_GA dominates (Ro2 large), the
# buffer's node is fast with a finite gain (Ro3 small, Gm3 Ro3 fixed) and
# the follower's output is fast with a finite gain (Ro4 small, Gm4 Ro4 fixed)
FORWARD_LIMIT = {Ro2: Ro2 / eps, Ro3: eps * Ro3, Gm3: Gm3 / eps}
FEEDBACK_LIMIT = {Ro4: eps * Ro4, Gm4: Gm4 / eps}


def limit_ratio(formula, estimate, scaling) -> sp.Expr:
    ratio = sp.simplify((formula / estimate).subs(scaling, simultaneous=True))
    return sp.simplify(sp.limit(ratio, eps, 0))


def forward_part(netlist: str) -> tuple[sp.Poly, sp.Poly]:
    numerator, denominator = transfer(netlist, "in", "out")
    # The first stage's pole is an exact factor
    quotient, remainder = sp.div(denominator, sp.Poly(Co1 * Ro1 * s + 1, s))
    assert remainder.is_zero
    return numerator, quotient


@pytest.fixture(scope="module")
def forward():
    print("lcapy: solving the forward part")
    return forward_part(FORWARD)


@pytest.fixture(scope="module")
def feedback():
    print("lcapy: solving the feedback part")
    return transfer(FEEDBACK, "out", "fb")


def test_lcapy_drives_current_into_the_first_node():
    numerator, denominator = transfer("Vi in 0 1\nG1 a 0 in 0 Gm1\nRo1 a 0 Ro1\n", "in", "a")
    assert sp.simplify(numerator.as_expr() / denominator.as_expr() - Gm1 * Ro1) == 0


def test_eq2_dc_gain_is_exact():
    # Every capacitor open, the loop broken at the input pair's gate
    netlist = "\n".join(line for line in (FORWARD + FEEDBACK).splitlines() if line[:1] not in ("C", "V"))
    numerator, denominator = transfer("Vi in 0 1\n" + netlist, "in", "fb")
    exact = numerator.as_expr() / denominator.as_expr()
    formula = model.a_dc(coded())
    print(f"lcapy: A_DC = {sp.factor(exact)}")
    assert sp.simplify(exact - formula) == 0
    assert sp.simplify(exact / formula) == 1


def test_eq3_p1(forward):
    _, denominator = forward
    a = coefficients(denominator)
    formula = model.p1(coded(**FORWARD_ELEMENTS))
    assert limit_ratio(formula, -a[0] / a[1], FORWARD_LIMIT) == 1


def test_eq4_p2_needs_cm1_beside_co2(forward):
    _, denominator = forward
    a = coefficients(denominator)
    estimate = -a[1] / a[2]
    assert limit_ratio(model.p2(coded(**FORWARD_ELEMENTS)), estimate, FORWARD_LIMIT) == 1

    # Eq. (4) as printed misses by the factor (Co2 + Cm1) / Co2
    miller = Cm1 + Co2 + Cm1 * Gm3 * Gmp * Ro3 * Ro / 2
    printed = -miller / (Co * Co2 * Ro)
    ratio = limit_ratio(printed, estimate, FORWARD_LIMIT)
    print(f"lcapy: eq. (4) as printed over the limit: {ratio}")
    assert sp.simplify(ratio - (Co2 + Cm1) / Co2) == 0


def test_eq7_p5_is_exact(forward):
    # The forward fixture divides this factor out of the exact denominator with no remainder
    assert sp.simplify((Co1 * Ro1 * s + 1).subs(s, model.p5(coded(**FORWARD_ELEMENTS)))) == 0


def test_eq8_p6_needs_cm1_beside_co2(forward):
    _, denominator = forward
    a = coefficients(denominator)
    estimate = -a[2] / a[3]
    assert limit_ratio(model.p6(coded(**FORWARD_ELEMENTS)), estimate, FORWARD_LIMIT) == 1
    printed = -1 / (Cm1 * Ro3)
    ratio = limit_ratio(printed, estimate, FORWARD_LIMIT)
    print(f"lcapy: eq. (8) as printed over the limit: {ratio}")
    assert sp.simplify(ratio - Co2 / (Co2 + Cm1)) == 0


def test_miller_term_follows_the_transconductance_from_vout():
    print("lcapy: solving the forward part with MC2's own transconductance")
    numerator, denominator = forward_part(FORWARD_OUT)
    a = coefficients(denominator)
    estimate = -a[0] / a[1]
    scaling = {**FORWARD_LIMIT, Gm3o: Gm3o / eps}

    # Eq. (3) holds with Gm3/2 replaced by the transconductance from VOUT
    assert limit_ratio(model.p1(coded(gm3=2 * Gm3o, **FORWARD_ELEMENTS)), estimate, scaling) == 1

    # With Gm3 itself the Miller capacitance misses by what the assumptions report compares
    ratio = limit_ratio(model.p1(coded(**FORWARD_ELEMENTS)), estimate, scaling)
    exact = Cm1 + Co2 + Cm1 * Gm3o * Gmp * Ro3 * Ro
    coded_miller = Cm1 + Co2 + Cm1 * Gm3 * Gmp * Ro3 * Ro / 2
    print(f"lcapy: eq. (3) with Gm3 over the limit with Gm3o: {ratio}")
    assert sp.simplify(ratio - exact / coded_miller) == 0

    # The zero does not see the path from VOUT
    assert not numerator.has(Gm3o)
    assert sp.simplify(numerator.as_expr().subs(s, model.z1(coded(**FORWARD_ELEMENTS)))) == 0


def test_eq9_z1_is_exact(forward):
    numerator, _ = forward
    assert sp.simplify(numerator.as_expr().subs(s, model.z1(coded(**FORWARD_ELEMENTS)))) == 0
    assert numerator.degree() == 1


def test_eq5_eq6_with_ci1(feedback):
    _, denominator = feedback
    a = coefficients(denominator)
    assert denominator.degree() == 2
    elements = coded(ci1=Ci1)
    assert limit_ratio(model.p3(elements), -a[0] / a[1], FEEDBACK_LIMIT) == 1
    assert limit_ratio(model.p4(elements), -a[1] / a[2], FEEDBACK_LIMIT) == 1

    # Without Ci1 the tool's forms are eqs. (5) and (6) as printed
    parallel = R1 * R2 / (R1 + R2)
    assert sp.simplify(model.p3(coded()) + 1 / ((Cm2 + Cm3) * parallel)) == 0
    assert sp.simplify(model.p4(coded()) + (Cm2 + Cm3) / (Cm2 * Cm3 * Ro4)) == 0


def test_eq10_eq11_zeros(feedback):
    numerator, _ = feedback
    b = coefficients(numerator)
    assert numerator.degree() == 2
    assert not numerator.has(Ci1)
    elements = coded(ci1=Ci1)
    assert limit_ratio(model.z2(elements), -b[0] / b[1], FEEDBACK_LIMIT) == 1
    assert limit_ratio(model.z3(elements), -b[1] / b[2], FEEDBACK_LIMIT) == 1


# Numeric checks against the exact roots

FORWARD_SETS = {
    # Cm1 far below Co2, as in the reference
    "reference": dict(Gm1=50e-6, Ro1=1e6, Co1=10e-15, Gm2=50e-6, Ro2=1e7, Co2=2e-12, Gmp=5e-3, Ro=2e3, Co=5e-12,
                      Gm3=1e-3, Ro3=500.0, Cm1=30e-15),
    # Cm1 half of Co2
    "large Cm1": dict(Gm1=20e-6, Ro1=3e6, Co1=50e-15, Gm2=10e-6, Ro2=2e7, Co2=2e-12, Gmp=1e-2, Ro=1e3, Co=100e-12,
                      Gm3=1e-2, Ro3=50.0, Cm1=1e-12),
}

FEEDBACK_SETS = {
    "plan divider": dict(R1=4e5, R2=8e5, Cm2=1e-12, Cm3=20e-15, Gm4=1e-3, Ro4=800.0, Ci1=10e-15),
    "equal divider": dict(R1=1e5, R2=1e5, Cm2=5e-12, Cm3=10e-15, Gm4=1e-4, Ro4=8e3, Ci1=50e-15),
}


def roots(poly: sp.Poly, values: dict) -> np.ndarray:
    numbers = [complex(coefficient.subs({SYMBOL[name]: value for name, value in values.items()}))
               for coefficient in poly.all_coeffs()]
    return np.roots(numbers)


def numeric(formula, values: dict, **elements) -> float:
    expression = formula(coded(**elements))
    return float(sp.sympify(expression).subs({SYMBOL[name]: value for name, value in values.items()}))


def nearest(found: np.ndarray, target: float) -> complex:
    return found[np.argmin(np.abs(found - target))]


def against_roots(name: str, part, values: dict, checks, **elements) -> None:
    """Each formula within 1 % of the nearest exact root, both in the left half-plane."""
    numerator, denominator = part
    found = {"pole": roots(denominator, values), "zero": roots(numerator, values)}
    for label, formula in checks:
        value = numeric(formula, values, **elements)
        exact = nearest(found["pole" if label.startswith("p") else "zero"], value).real
        print(f"lcapy: {name}: {label} formula {value:.4g} exact {exact:.4g} rad/s")
        assert value < 0 and exact < 0
        assert value == pytest.approx(exact, rel=0.01, abs=0)


@pytest.mark.parametrize("name", FORWARD_SETS)
def test_forward_formulas_against_exact_roots(forward, name):
    values = FORWARD_SETS[name]
    poles = roots(forward[1], values)
    assert np.all(np.abs(poles.imag) < 1e-6 * np.abs(poles))
    checks = (("p1", model.p1), ("p2", model.p2), ("p6", model.p6), ("z1", model.z1))
    against_roots(name, forward, values, checks, **FORWARD_ELEMENTS)
    p5 = numeric(model.p5, values, **FORWARD_ELEMENTS)
    assert p5 == pytest.approx(-1 / (values["Co1"] * values["Ro1"]), abs=0)


def test_printed_eq4_and_eq8_miss_with_a_large_cm1(forward):
    values = FORWARD_SETS["large Cm1"]
    _, denominator = forward
    poles = roots(denominator, values)
    miller = values["Cm1"] + values["Co2"] + values["Cm1"] * values["Gm3"] * values["Gmp"] * values["Ro3"] * values["Ro"] / 2
    printed_p2 = -miller / (values["Co"] * values["Co2"] * values["Ro"])
    printed_p6 = -1 / (values["Cm1"] * values["Ro3"])
    for label, printed in (("p2", printed_p2), ("p6", printed_p6)):
        exact = nearest(poles, printed).real
        print(f"lcapy: large Cm1: eq. for {label} as printed {printed:.4g}, exact {exact:.4g} rad/s")
        assert abs(printed / exact - 1) > 0.3


@pytest.mark.parametrize("name", FEEDBACK_SETS)
def test_feedback_formulas_against_exact_roots(feedback, name):
    checks = (("p3", model.p3), ("p4", model.p4), ("z2", model.z2), ("z3", model.z3))
    against_roots(name, feedback, FEEDBACK_SETS[name], checks, ci1=Ci1)


# Design review B5: the design's input pair on VFB

@pytest.fixture(scope="module")
def design_point():
    data = design.load(model.ROOT / "tests/cases/model/hand_sizing.toml")
    return model.operating_point(data, "tt", 10e-3)


# Shift of p3 by Ci1 in the model of this design, lower and upper bounds
@pytest.mark.parametrize("cm2, shift", [(1e-12, (2.5, 4.0)), (None, (1.15, 1.35))], ids=["Cm2 1 pF", "design's Cm2"])
def test_ci1_moves_eq5_at_the_designs_input_pair(design_point, cm2, shift):
    e = design_point.elements
    values = dict(R1=e.r1, R2=e.r2, Cm2=cm2 or e.cm2, Cm3=e.cm3, Gm4=e.gm4, Ro4=e.ro4,
                  Ci1=e.ci1, Cgd1=e.cgd1, Gm1=e.gm1, Ro1=e.ro1, Co1=e.co1)
    print(f"lcapy: input pair at tt: Ci1 {e.ci1 * 1e12:.2f} pF, Cgd1 {e.cgd1 * 1e15:.0f} fF, "
          f"first-stage gain {e.gm1 * e.ro1:.2f}, Cm2 {values['Cm2'] * 1e12:.2f} pF")
    numerator, denominator = transfer(MILLER, "out", "fb")
    poles = roots(denominator, values)
    zeros = roots(numerator, values)

    printed_p3 = numeric(model.p3, values)
    printed_z2 = numeric(model.z2, values)
    with_ci1 = numeric(model.p3, values, ci1=Ci1, cgd1=Cgd1)
    exact_p3 = nearest(poles, with_ci1).real
    exact_z2 = nearest(zeros, printed_z2).real
    hertz = 2 * np.pi
    print(f"lcapy: p3 as printed {printed_p3 / hertz:.4g} Hz, with Ci1 {with_ci1 / hertz:.4g} Hz, "
          f"exact {exact_p3 / hertz:.4g} Hz, moved by {printed_p3 / exact_p3:.2f}")
    print(f"lcapy: z2 as printed {printed_z2 / hertz:.4g} Hz, exact {exact_z2 / hertz:.4g} Hz")
    assert shift[0] < printed_p3 / exact_p3 < shift[1]
    assert with_ci1 == pytest.approx(exact_p3, rel=0.05, abs=0)
    assert printed_z2 == pytest.approx(exact_z2, rel=0.05, abs=0)
