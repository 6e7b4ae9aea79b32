import functools
import math
import numbers
from dataclasses import dataclass

import sympy

phase = sympy.Symbol("theta", real=True)
beta = sympy.Symbol("beta_n", positive=True)
load = sympy.Symbol("r_L", positive=True)
supply = sympy.Symbol("V_DD", positive=True)
bias = sympy.Symbol("V_b", real=True)
threshold = sympy.Symbol("V_TN", real=True)
overdrive = sympy.Symbol("V_ov", real=True)
amplitude = sympy.Symbol("V_a", nonnegative=True)
amplitude_min = sympy.Symbol("V_a_min", positive=True)
amplitude_max = sympy.Symbol("V_a_max", positive=True)
beta_load = sympy.Symbol("beta_n_r_L", positive=True)

PAPER = '"A 20 GHz Power Detector with 176 mV/dB Conversion Gain", section III.A'
PAPER_GAIN_POST_LAYOUT = 176
PAPER_GAIN_THEORETICAL = 180


@dataclass(frozen=True)
class Comparison:
    derived_coefficient: sympy.Expr
    paper_coefficient: sympy.Expr
    ratio: sympy.Expr
    difference: sympy.Expr

    @property
    def differs(self):
        return self.difference != 0


def mean_over_period(expression):
    return sympy.simplify(sympy.integrate(expression, (phase, 0, 2 * sympy.pi)) / (2 * sympy.pi))


@functools.cache
def cos_squared_mean():
    mean = mean_over_period(sympy.cos(phase) ** 2)
    if not isinstance(mean, sympy.Rational):
        raise ValueError(f"mean of cos^2 is not a rational number: {mean}")
    return mean


@functools.cache
def mean_output():
    current = beta * (bias + amplitude * sympy.cos(phase) - threshold) ** 2 / 2
    output = supply - load * mean_over_period(current)
    return sympy.expand(output.subs(bias, threshold + overdrive))


def output_at(value):
    return mean_output().subs(amplitude, value)


@functools.cache
def conversion_gain():
    decibels = 20 * sympy.log(amplitude_max / amplitude_min, 10)
    return sympy.factor(output_at(amplitude_min) - output_at(amplitude_max)) / decibels


def paper_mean_output():
    # Equation 3 of the paper, with Vb - VTN written as Vov
    return supply - beta * load * (amplitude**2 + overdrive**2) / 2


@functools.cache
def compare_with_paper():
    derived = sympy.Poly(mean_output(), amplitude).coeff_monomial(amplitude**2)
    paper = sympy.Poly(paper_mean_output(), amplitude).coeff_monomial(amplitude**2)
    return Comparison(
        derived_coefficient=derived,
        paper_coefficient=paper,
        ratio=sympy.simplify(paper / derived),
        difference=sympy.simplify(paper_mean_output() - mean_output()),
    )


@functools.cache
def _gain_function():
    gain = sympy.simplify(conversion_gain().subs(beta, beta_load / load))
    unexpected = gain.free_symbols - {beta_load, amplitude_min, amplitude_max}
    if unexpected:
        raise ValueError(f"conversion gain depends on {sorted(map(str, unexpected))}")
    return sympy.lambdify((beta_load, amplitude_min, amplitude_max), gain, "math")


def _positive_number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value}")
    return value


def conversion_gain_mv_per_db(beta_rl, va_min, va_max):
    beta_rl = _positive_number("beta_n*rL", beta_rl)
    va_min = _positive_number("Va_min", va_min)
    va_max = _positive_number("Va_max", va_max)
    if va_min >= va_max:
        raise ValueError(f"Va_min ({va_min} V) must be below Va_max ({va_max} V)")
    return 1e3 * _gain_function()(beta_rl, va_min, va_max)


def report():
    comparison = compare_with_paper()
    if comparison.differs:
        difference = (
            f"The Va^2 coefficient is {sympy.sstr(comparison.derived_coefficient)} derived "
            f"and {sympy.sstr(comparison.paper_coefficient)} in the paper, "
            f"so the paper's is {sympy.sstr(comparison.ratio)} times the derived one "
            f"(paper minus derived: {sympy.sstr(comparison.difference)})."
        )
    else:
        difference = "The derived mean output equals the paper's equation 3."
    lines = [
        f"Derived mean output: AVC_o = V_DD - {sympy.sstr(sympy.factor(supply - mean_output()))}",
        f"Derived conversion gain (equation 4): CG = {sympy.sstr(conversion_gain())} V/dB",
        f"Paper's equation 3: AVC_o = {sympy.sstr(paper_mean_output())}",
        f"Mean of cos^2 over one period: {cos_squared_mean()}",
        difference,
        f"Paper's figures, from a 5 V, 0.25 um design and for comparison only: "
        f"{PAPER_GAIN_POST_LAYOUT} mV/dB post-layout, {PAPER_GAIN_THEORETICAL} mV/dB theoretical.",
        f"Source: {PAPER}.",
    ]
    return "\n".join(lines) + "\n"
