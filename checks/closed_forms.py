#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# closed_forms.py: biquad nodal equations solved in sympy
# ----------------------------------------------------------------------------
import json
import math
import sys

import mpmath
import sympy as sp

DIGITS = 40

s = sp.Symbol("s")
v1, v2, v3 = sp.symbols("v1 v2 v3")
r1, r2, c1, c2, rx, gz, alpha, cp1, cp2 = sp.symbols(
    "r1 r2 c1 c2 rx gz alpha cp1 cp2", positive=True)
PARAMETERS = (r1, r2, c1, c2, rx, gz, alpha, cp1, cp2)

# Lowest value of each input key and whether it is excluded
LIMITS = {
    "r1":    (0.0, True),
    "r2":    (0.0, True),
    "c1":    (0.0, True),
    "c2":    (0.0, True),
    "rx":    (0.0, False),
    "gz":    (0.0, False),
    "alpha": (0.0, True),
    "cp1":   (0.0, False),
    "cp2":   (0.0, False),
}

# Driven inputs and AP strap of each mode
MODES = {
    "i":   ({"V1"},       False),
    "ii":  ({"V3"},       False),
    "iii": ({"V2"},       False),
    "iv":  ({"V1", "V2"}, False),
    "v":   ({"V1", "V2"}, True),
    "vi":  ({"V1", "V3"}, False),
}


def fail(message, code=2):
    print(f"closed_forms: {message}", file=sys.stderr)
    sys.exit(code)


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------
def is_number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def read_input(text):
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        fail(f"input is not JSON: {error}")
    if not isinstance(data, dict):
        fail("input is not a JSON object")

    for key in sorted(set(data) - set(LIMITS) - {"frequencies"}):
        fail(f"key '{key}' is not known")

    values = {}
    for key, (lowest, excluded) in LIMITS.items():
        if key not in data:
            fail(f"key '{key}' is missing")
        value = data[key]
        if not is_number(value):
            fail(f"key '{key}' is not a number: {json.dumps(value)}")
        if value < lowest or (excluded and value == lowest):
            bound = "above" if excluded else "at least"
            fail(f"key '{key}' must be {bound} {lowest:g}, not {value!r}")
        values[key] = value

    if "frequencies" not in data:
        fail("key 'frequencies' is missing")
    frequencies = data["frequencies"]
    if not isinstance(frequencies, list) or not frequencies:
        fail("key 'frequencies' must be a non-empty list")
    for index, value in enumerate(frequencies):
        if not is_number(value) or value <= 0:
            fail(f"key 'frequencies' item {index} is not a positive number: "
                 f"{json.dumps(value)}")
    return values, frequencies


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
# Two-terminal elements as (name, node, node, admittance); gnd is VAG
def elements():
    return [
        ("R1a", "X",   "VO1", 1 / r1),
        ("R1b", "VO1", "AP",  1 / r1),
        ("C1",  "V1",  "VO1", s * c1),
        ("R2",  "VO2", "V2",  1 / r2),
        ("C2",  "VO2", "V3",  s * c2),
        ("Cp1", "VO1", "gnd", s * cp1),
        ("Cp2", "VO2", "gnd", s * cp2),
        ("Gz",  "VO2", "gnd", gz),
    ]


# Modified nodal equations. The CCII holds the X pin at Y plus rx times the
# current into X, takes no current at Y and draws alpha times that current
# into Z. The strap is a zero-volt branch from AP to X.
def solve(inputs, strap):
    fixed = {"gnd": 0, "V1": inputs["V1"], "V2": inputs["V2"],
             "V3": inputs["V3"]}
    nodes = ["VO1", "VO2", "X", "AP"]
    voltage = {node: sp.Symbol("v_" + node) for node in nodes}
    voltage.update(fixed)
    ix = sp.Symbol("i_x")
    istrap = sp.Symbol("i_strap")

    # KCL, current leaving each node
    leaving = {node: sp.Integer(0) for node in nodes}
    for _, first, second, admittance in elements():
        current = admittance * (voltage[first] - voltage[second])
        if first in leaving:
            leaving[first] += current
        if second in leaving:
            leaving[second] -= current
    leaving["X"] += ix
    leaving["VO2"] += alpha * ix
    if strap:
        leaving["AP"] += istrap
        leaving["X"] -= istrap

    equations = list(leaving.values())
    equations.append(voltage["X"] - rx * ix - voltage["VO2"])
    unknowns = [voltage[node] for node in nodes] + [ix]
    if strap:
        equations.append(voltage["AP"] - voltage["X"])
        unknowns.append(istrap)

    solution = sp.solve(equations, unknowns, dict=True)
    if len(solution) != 1:
        fail(f"nodal equations have {len(solution)} solutions", 1)
    return {name: sp.cancel(sp.together(solution[0][voltage[name]]))
            for name in ("VO1", "VO2")}


# ----------------------------------------------------------------------------
# Ideal case against the plan
# ----------------------------------------------------------------------------
def check_ideal():
    ideal = {rx: 0, gz: 0, alpha: 1, cp1: 0, cp2: 0}
    g2 = 1 / r2
    for strap, g1 in ((False, 1 / r1), (True, 2 / r1)):
        general = solve({"V1": v1, "V2": v2, "V3": v3}, strap)

        denominator = (s**2 * c1 * c2 + s * (c1 * g2 + c2 * g1 - c1 * g1)
                       + g1 * g2)
        plan = {
            "VO1": (s**2 * c1 * c2 * v1 + s * (c1 * (g2 - g1) * v1
                    + c2 * g1 * v3) + g1 * g2 * v2) / denominator,
            "VO2": (s**2 * c1 * c2 * v3 + s * c2 * g1 * v3 + s * c1 * g2 * v2
                    - s * c1 * g1 * v1 + g1 * g2 * v2) / denominator,
        }
        for name, expected in plan.items():
            difference = sp.simplify(general[name].subs(ideal) - expected)
            if difference != 0:
                fail(f"ideal {name} (strap {strap}) differs from the closed "
                     f"form by {difference}", 1)

        # Denominator with gz, compared as monic polynomials in s
        with_gz = {rx: 0, alpha: 1, cp1: 0, cp2: 0}
        _, solved = sp.fraction(general["VO1"].subs(with_gz))
        expected = (s**2 * c1 * c2 + s * (c1 * g2 + c2 * g1 - c1 * g1
                    + c1 * gz) + g1 * (g2 + gz))
        solved = sp.Poly(solved, s).monic()
        expected = sp.Poly(expected, s).monic()
        if solved.degree() != 2 or any(
                sp.simplify(a - b) != 0
                for a, b in zip(solved.all_coeffs(), expected.all_coeffs())):
            fail(f"denominator with gz (strap {strap}) is {solved.as_expr()}, "
                 f"not {expected.as_expr()}", 1)


# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------
# Parameters are taken at the exact value of each double and evaluated with
# DIGITS digits, so that round-off stays far below the test tolerance.
def numeric(values):
    return {symbol: sp.Float(values[symbol.name], DIGITS)
            for symbol in PARAMETERS}


def polynomial(expression, substitution):
    coefficients = sp.Poly(expression.subs(substitution), s).all_coeffs()
    return [mpmath.mpmathify(sp.N(value, DIGITS)) for value in coefficients]


def f0_q(transfer, substitution):
    _, denominator = sp.fraction(transfer)
    coefficients = polynomial(denominator, substitution)
    if len(coefficients) != 3:
        fail(f"denominator is of degree {len(coefficients) - 1}, not 2", 1)
    a2, a1, a0 = coefficients
    if a2 < 0:
        a2, a1, a0 = -a2, -a1, -a0
    f0 = mpmath.sqrt(a0 / a2) / (2 * mpmath.pi)
    q = mpmath.sqrt(a0 * a2) / a1 if a1 != 0 else None
    return {"f0_hz": float(f0), "q": None if q is None else float(q),
            "stable": bool(a0 > 0 and a1 > 0)}


def response(transfer, substitution, frequency):
    numerator, denominator = sp.fraction(transfer)
    point = 2j * mpmath.pi * mpmath.mpf(frequency)
    value = (mpmath.polyval(polynomial(numerator, substitution), point)
             / mpmath.polyval(polynomial(denominator, substitution), point))
    return {
        "frequency_hz": frequency,
        "re":           float(value.real),
        "im":           float(value.imag),
        "magnitude":    float(abs(value)),
        "phase_deg":    float(mpmath.degrees(mpmath.arg(value))),
    }


def main():
    values, frequencies = read_input(sys.stdin.read())
    mpmath.mp.dps = DIGITS
    check_ideal()

    substitution = numeric(values)
    result = {"f0_q": {}, "transfer": {}}
    for mode, (driven, strap) in MODES.items():
        inputs = {name: 1 if name in driven else 0
                  for name in ("V1", "V2", "V3")}
        outputs = solve(inputs, strap)
        if mode in ("ii", "v"):
            result["f0_q"][mode] = f0_q(outputs["VO1"], substitution)
        result["transfer"][mode] = {
            name.lower(): [response(transfer, substitution, frequency)
                           for frequency in frequencies]
            for name, transfer in outputs.items()
        }

    json.dump(result, sys.stdout, indent=1)
    sys.stdout.write("\n")


if __name__ == "__main__":
    main()
