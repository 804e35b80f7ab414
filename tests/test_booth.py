import itertools

import pytest

from wirecode import booth, cells, logic

CODES = range(8)
MULTIPLICANDS = range(-128, 128)
PAIRS = list(itertools.product(CODES, MULTIPLICANDS))


def _value(pp, cor):
    return sum(bit << j for j, bit in enumerate(pp[:8])) - (pp[8] << 8) + cor


# ARITHMETIC
def test_digits_follow_table_1():
    assert [booth.digit(code) for code in CODES] == [0, 1, 1, 2, -2, -1, -1, 0]


@pytest.mark.parametrize("scheme", booth.SCHEMES)
def test_every_row_weighs_digit_times_multiplicand(scheme):
    for code, multiplicand in PAIRS:
        pp, cor = booth.row(code, multiplicand, scheme)
        assert len(pp) == 9 and set(pp) <= {0, 1} and cor in (0, 1)
        assert _value(pp, cor) == booth.digit(code) * multiplicand, (code, multiplicand)


def test_schemes_agree():
    # Equal bit for bit, not only in value. In -0X (111) the baseline's NEG is 1, but ONEN = TWON = 1
    # hold every OAI output at 0 and COR is 0, so only the XN nets inside the row differ.
    for code, multiplicand in PAIRS:
        assert booth.row(code, multiplicand, "gated") == booth.row(code, multiplicand, "baseline")


@pytest.mark.parametrize("scheme", booth.SCHEMES)
def test_clear_parks_the_row_in_0x(scheme):
    for code in CODES:
        for multiplicand in (-128, -1, 85, 127):
            assert booth.row(code, multiplicand, scheme, clear=True) == ((0,) * 9, 0)


# HAND-WORKED ROWS
def test_gated_minus_1x_by_hand():
    # Table 4 of the paper (Increasing the Power Efficiency of Radix-4 Booth Multiplier with
    # Pre-Encoded Mechanism), code 101: zero = 0, OT = 1, PP_j = NEG ^ x_j, COR = NEG.
    # X = 45 = 00101101, so PP0..PP7 = 0 1 0 0 1 0 1 1 and PP8 = !x7 = 1, weighing -46 + 1.
    assert booth.row(0b101, 45, "gated") == ((0, 1, 0, 0, 1, 0, 1, 1, 1), 1)


def test_baseline_minus_2x_by_hand():
    # Table 2 of the same paper, code 100: neg = 1, two = 1, one = 0, cor = 1, so PP_j = !x_(j-1).
    # X = -75 = 10110101, so PP0 = !x_-1 = 1, PP1..PP8 = 0 1 0 1 0 0 1 0, weighing 149 + 1.
    assert booth.row(0b100, -75, "baseline") == ((1, 0, 1, 0, 1, 0, 0, 1, 0), 1)


# BASELINE AGAINST THE CATALOGUE
def test_baseline_matches_the_catalogue_cells():
    def functions(name):
        return {pin: logic.parse(text) for pin, text in cells.cell(name).functions.items()}

    encoder, decoder, compact = functions("wc_nenc_1"), functions("wc_ndec_1"), functions("wc_cdec_1")
    for code, multiplicand in PAIRS:
        a, b, c = code >> 2 & 1, code >> 1 & 1, code & 1
        signals = {pin: logic.evaluate(tree, {"A": a, "B": b, "C": c}) for pin, tree in encoder.items()}
        xnp = logic.evaluate(compact["NX"], {"X": 1, "NEG": signals["NEG"]})
        pp = []
        for j in range(9):
            levels = signals | {"X": multiplicand >> min(j, 7) & 1, "XNP": xnp}
            levels["XN"] = logic.evaluate(decoder["XN"], levels)
            pp.append(logic.evaluate(decoder["PP"], levels))
            xnp = levels["XN"]
        assert booth.row(code, multiplicand, "baseline") == (tuple(pp), signals["COR"]), (code, multiplicand)


# BAD INPUTS
@pytest.mark.parametrize("code, multiplicand, message", [
    (-1, 0, "code -1 is outside 0..7"),
    (8, 0, "code 8 is outside 0..7"),
    (0, -129, "multiplicand -129 is outside -128..127"),
    (0, 128, "multiplicand 128 is outside -128..127"),
    ("5", 0, "code must be an int"),
    (5.0, 0, "code must be an int"),
    (True, 0, "code must be an int"),
    (5, "3", "multiplicand must be an int"),
    (5, 3.0, "multiplicand must be an int"),
])
def test_bad_operands_fail(code, multiplicand, message):
    for scheme in booth.SCHEMES:
        with pytest.raises(ValueError, match=message):
            booth.row(code, multiplicand, scheme)


@pytest.mark.parametrize("code", [-1, 8, "5", 5.0])
def test_bad_digit_code_fails(code):
    with pytest.raises(ValueError, match="code"):
        booth.digit(code)


def test_bad_scheme_or_clear_fails():
    with pytest.raises(ValueError, match="scheme must be one of gated, baseline, got 'neg-first'"):
        booth.row(5, 3, "neg-first")
    with pytest.raises(ValueError, match="clear must be True or False"):
        booth.row(5, 3, "gated", clear="yes")


def test_encoder_catalogue_functions_follow_table_4():
    # wc_genc_1's functions, with Z from the pre-encoder, against the model for all eight codes;
    # OT is released in 0X, where Table 4 does not care about it
    encoder = cells.cell("wc_genc_1")
    for code in range(8):
        zero, neg, ot, cor = booth.encode(code)
        levels = {"A": code >> 2 & 1, "B": code >> 1 & 1, "C": code & 1, "Z": zero, "ZN": 1 - zero}
        assert logic.evaluate(logic.parse(encoder.functions["NEG"]), levels) == neg
        assert logic.evaluate(logic.parse(encoder.functions["COR"]), levels) == cor
        if not zero:
            assert logic.evaluate(logic.parse(encoder.functions["OT"]), levels) == ot
            assert logic.evaluate(logic.parse(encoder.functions["OTN"]), levels) == 1 - ot
