import numbers

SCHEMES = ("gated", "baseline")


def _checked(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be an int in {low}..{high}, got {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{name} {value} is outside {low}..{high}")
    return int(value)


def _triplet(code):
    code = _checked(code, "code", 0, 7)
    return code >> 2 & 1, code >> 1 & 1, code & 1          # y2i+1, y2i, y2i-1


def digit(code):
    high, middle, low = _triplet(code)
    return -2 * high + middle + low


# PARTIAL-PRODUCT ROW
def row(code, multiplicand, scheme="gated", clear=False):
    a, b, c = _triplet(code)
    multiplicand = _checked(multiplicand, "multiplicand", -128, 127)
    if scheme not in SCHEMES:
        raise ValueError(f"scheme must be one of {', '.join(SCHEMES)}, got {scheme!r}")
    if not isinstance(clear, bool):
        raise ValueError(f"clear must be True or False, got {clear!r}")

    # Cleared triplet latches hold 000, which is 0X in both rows.
    if clear:
        a = b = c = 0

    # Decoder 8 takes x7 for sign extension
    x = tuple(multiplicand >> j & 1 for j in range(8))
    x += (x[7],)

    if scheme == "gated":
        return _gated(a, b, c, x)
    return _baseline(a, b, c, x)


def encode(code):
    """(zero, neg, ot, cor) of the pre-encoder and gated encoder for a triplet code (Table 4)."""
    a, b, c = _triplet(code)
    zero = int(a == b == c)
    return zero, a, b ^ c, a & (1 - zero)


def _gated(a, b, c, x):
    zero, neg, ot, cor = encode(a << 2 | b << 1 | c)

    # The compact decoder has X tied low, so nx[0] (bit -1) is NEG
    nx = (neg,) + tuple(neg ^ bit for bit in x)
    pp = tuple(0 if zero else nx[j + 1] if ot else nx[j] for j in range(9))
    return pp, cor


def _baseline(a, b, c, x):
    neg = a
    onen = 1 - (b ^ c)
    twon = 1 - ((a ^ b) & onen)
    cor = a & (1 - (b & c))

    # The compact decoder has X tied high, so xn[0] (bit -1) is !NEG
    xn = (1 - neg,) + tuple(1 - (neg ^ bit) for bit in x)
    pp = tuple(1 - ((onen | xn[j + 1]) & (twon | xn[j])) for j in range(9))
    return pp, cor
