"""Transfer functions of the passive second-order loop, derived from the circuit with sympy."""

import sympy

s = sympy.Symbol("s")
Rin, Rfb, C1, R2, C2, R1 = sympy.symbols("R_in R_fb C_1 R_2 C_2 R_1", positive=True)
gain = sympy.Symbol("k", positive=True)
Vin, Vout, Vqe, Vint, X = sympy.symbols("V_in V_out V_Qe V_int X")


def solve_output(loading=1, separate_node=True):
    """Vout as (STF, NTF, DT): Vout = STF Vin + NTF Vqe + DT Vint.

    The quantizer is a source, Vout = k Y + Vqe, and the driver feeds -Vout back through Rfb (DOUT is
    the inverted feedback). With separate_node the voltage of X in the two resistor currents is the
    source Vint, as the paper writes it, and X itself is the integral of their current. Without it X
    is one node and DT is zero. loading = 0 drops the current that the R2-C2 branch draws from X."""
    branch = loading * s * C2 / (1 + s * R2 * C2)
    node = Vint if separate_node else X
    current = (Vin - node) / Rin + (-Vout - node) / Rfb
    x = sympy.solve(sympy.Eq(current, X * (s * C1 + branch)), X)[0] if separate_node else None
    if separate_node:
        y = x / (1 + s * R2 * C2)
        solved = sympy.solve(sympy.Eq(Vout, gain * y + Vqe), Vout)[0]
    else:
        y = X / (1 + s * R2 * C2)
        solved = sympy.solve([sympy.Eq(current, X * (s * C1 + branch)), sympy.Eq(Vout, gain * y + Vqe)],
                             [Vout, X], dict=True)[0][Vout]
    solved = sympy.expand(solved)
    parts = [sympy.factor(sympy.simplify(solved.coeff(term))) for term in (Vin, Vqe, Vint)]
    return tuple(parts)


def paper():
    """Equations 6, 7 and 8 of the paper as printed in our copy, with R1 for both Rin and Rfb."""
    stf = (1 + s * R2 * C2) / (1 + s * R2 * C2 + s * R1 * C1)
    ntf = s * (s * R1 * C1 * R2 * C2 + R1 * C1) / (1 + s * R1 * C1 + s ** 2 * R1 * C1 * R2 * C2)
    dtf = 1 / (1 + s * R1 * C1 + (1 + s * R2 * C2))
    return stf, ntf, dtf


def ours(loading=1, separate_node=True, quantizer_gain=1):
    """Our STF, NTF and DT with Rin = Rfb = R1 and the quantizer gain set."""
    return tuple(sympy.factor(sympy.simplify(part.subs({Rin: R1, Rfb: R1, gain: quantizer_gain})))
                 for part in solve_output(loading, separate_node))


def first_order():
    """The conventional first-order loop by the same method: (STF, NTF, DT) with k = 1."""
    current = (Vin - Vint) / R1 + (-Vout - Vint) / R1
    x = current / (s * C1)
    solved = sympy.expand(sympy.solve(sympy.Eq(Vout, x + Vqe), Vout)[0])
    return tuple(sympy.factor(solved.coeff(term)) for term in (Vin, Vqe, Vint))


def evaluate(expression, values, frequency):
    """The complex value of an expression at `frequency` Hz with the component values given."""
    substituted = expression.subs(values).subs(s, 2j * sympy.pi * frequency)
    return complex(sympy.N(substituted))


def values(rin, c1, r2, c2, rfb=None):
    """A substitution map for the symbols."""
    return {R1: rin, Rin: rin, Rfb: rfb if rfb is not None else rin, C1: c1, R2: r2, C2: c2}
