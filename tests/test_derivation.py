import sympy

from poise_sigma.sizing import derivation as d

s, R1, C1, R2, C2 = d.s, d.R1, d.C1, d.R2, d.C2


def same(a, b):
    return sympy.simplify(a - b) == 0


def differ(a, b):
    """Apart by more than 1 % at 10 kHz with the paper's values. simplify() can miss a zero, so an
    inequality is shown by numbers."""
    paper_values = d.values(50e3, 10e-12, 1e6, 10e-12)
    first, second = (complex(d.evaluate(e, paper_values, 10e3)) for e in (a, b))
    return abs(first - second) > 0.01 * max(abs(first), abs(second))


def test_first_order_gives_the_papers_equations_2_to_4():
    stf, ntf, dt = d.first_order()
    assert same(stf, 1 / (1 + s * R1 * C1))
    assert same(ntf, s * R1 * C1 / (1 + s * R1 * C1))
    assert same(dt, -2 / (1 + s * R1 * C1))


def test_second_order_by_the_papers_method():
    stf, ntf, dt = d.ours()
    denominator = 1 + s * R1 * (C1 + C2) + s ** 2 * R1 * C1 * R2 * C2
    assert same(stf, 1 / denominator)
    assert same(ntf, s * R1 * (C1 + C2 + s * C1 * R2 * C2) / denominator)
    assert same(dt, -2 / denominator)


def test_without_the_load_of_r2_c2_our_ntf_is_the_papers_equation_7():
    assert same(d.ours(loading=0)[1], d.paper()[1])
    assert differ(d.ours(loading=1)[1], d.paper()[1])


def test_our_stf_and_ntf_add_to_one_and_the_papers_do_not():
    stf, ntf, _ = d.ours()
    assert same(stf + ntf, 1)
    paper_stf, paper_ntf, _ = d.paper()
    assert differ(paper_stf + paper_ntf, sympy.Integer(1))
    assert differ(paper_stf, d.ours(loading=0)[0])


def test_distortion_term_at_dc_is_minus_two_and_the_papers_print_is_not():
    assert d.ours()[2].subs(s, 0) == -2
    assert d.paper()[2].subs(s, 0) == sympy.Rational(1, 2)


def test_whole_circuit_has_a_finite_dc_loop_gain():
    stf, ntf, dt = d.solve_output(separate_node=False)
    k = d.gain
    stf = stf.subs({d.Rin: R1, d.Rfb: R1})
    ntf = ntf.subs({d.Rin: R1, d.Rfb: R1})
    assert dt == 0
    assert same(stf.subs(s, 0), k / (k + 2))
    assert same(ntf.subs(s, 0), 2 / (k + 2))


def test_unequal_resistors_set_the_dc_gain_to_their_ratio():
    stf, _, dt = d.solve_output()
    assert same(stf.subs(s, 0), d.Rfb / d.Rin)
    assert same(dt.subs(s, 0), -(1 + d.Rfb / d.Rin))


def test_numeric_value_at_a_frequency():
    values = d.values(200e3, 2.5e-12, 2e6, 10e-12)
    stf = d.ours()[0]
    expected = 1 / (1 + 2j * 3.141592653589793 * 1e4 * 200e3 * 12.5e-12
                    + (2j * 3.141592653589793 * 1e4) ** 2 * 200e3 * 2.5e-12 * 2e6 * 10e-12)
    assert abs(d.evaluate(stf, values, 1e4) - expected) < 1e-9
