"""PRBS7 pattern, x^7 + x^6 + 1."""


def prbs7(count, seed=0x7F):
    """Return count bits of PRBS7, starting with the seed's own bits."""
    if not 0 < seed < 128:
        raise ValueError("PRBS7 seed must be a non-zero 7-bit value")
    state = seed
    bits = []
    for _ in range(count):
        bit = (state >> 6) & 1
        bits.append(bit)
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits
