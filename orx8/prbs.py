def lfsr(count, seed, degree, tap):
    """Bits b(n) = b(n - tap) xor b(n - degree), seeded with the previous degree bits (bit 0 the latest)."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"bit count must be a non-negative integer, got {count!r}")
    mask = (1 << degree) - 1
    if isinstance(seed, bool) or not isinstance(seed, int) or not 0 < seed <= mask:
        raise ValueError(f"seed must be a non-zero {degree}-bit integer, got {seed!r}")
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> (tap - 1)) ^ (state >> (degree - 1))) & 1
        bits.append(bit)
        state = ((state << 1) | bit) & mask
    return bits


def prbs7(count, seed=0x7F):
    """PRBS7, polynomial x^7 + x^6 + 1."""
    return lfsr(count, seed, 7, 6)


def prbs31(count, seed=0x7FFFFFFF):
    """PRBS31, polynomial x^31 + x^28 + 1."""
    return lfsr(count, seed, 31, 28)
