import math

import numpy
import pytest
import sympy

from quill_sizer import symbolic


def test_mean_output_matches_numeric_average():
    beta, load, supply, overdrive, amplitude = 2.3e-4, 1.7e5, 1.2, 0.07, 0.13
    threshold = 0.41
    bias = threshold + overdrive

    # Periodic trapezoid over one period
    phase = 2 * numpy.pi * numpy.arange(64) / 64
    current = 0.5 * beta * (bias + amplitude * numpy.cos(phase) - threshold) ** 2
    expected = supply - load * current.mean()

    derived = symbolic.mean_output().subs({
        symbolic.beta: beta,
        symbolic.load: load,
        symbolic.supply: supply,
        symbolic.overdrive: overdrive,
        symbolic.amplitude: amplitude,
    })
    assert not derived.free_symbols
    assert float(derived) == pytest.approx(expected, abs=1e-9)


def test_paper_equation_3_reported_different():
    comparison = symbolic.compare_with_paper()
    assert comparison.differs
    assert comparison.ratio == 2
    assert isinstance(comparison.ratio, sympy.Integer)

    text = symbolic.report()
    assert "Paper's equation 3" in text
    assert "2 times the derived one" in text
    assert "176 mV/dB" in text and "180 mV/dB" in text


def test_cos_squared_mean_is_one_half():
    mean = symbolic.cos_squared_mean()
    assert isinstance(mean, sympy.Rational)
    assert mean == sympy.Rational(1, 2)


def test_conversion_gain_against_hand_calculation():
    # (1/4) * beta_n*rL * (Va_max^2 - Va_min^2) / (20 * log10(Va_max / Va_min)), in V/dB
    hand = 0.25 * 40 * (0.2**2 - 0.02**2) / (20 * math.log10(0.2 / 0.02))
    assert hand == pytest.approx(0.0198, rel=1e-12)
    assert symbolic.conversion_gain_mv_per_db(40, 0.02, 0.2) == pytest.approx(1e3 * hand, rel=5e-3)


def test_conversion_gain_just_inside_limit():
    assert symbolic.conversion_gain_mv_per_db(40, 0.2 * (1 - 1e-9), 0.2) > 0


@pytest.mark.parametrize(
    "beta_rl, va_min, va_max",
    [
        (40, 0.2, 0.02),
        (40, 0.2, 0.2),
        (40, -0.02, 0.2),
        (40, 0.02, -0.2),
        (40, 0.0, 0.2),
        (-40, 0.02, 0.2),
        (0, 0.02, 0.2),
        (40, "0.02", 0.2),
        (None, 0.02, 0.2),
        (40, 0.02, True),
        (40, float("nan"), 0.2),
        (40, 0.02, float("inf")),
    ],
)
def test_conversion_gain_rejects_garbled_input(beta_rl, va_min, va_max):
    with pytest.raises(ValueError):
        symbolic.conversion_gain_mv_per_db(beta_rl, va_min, va_max)
