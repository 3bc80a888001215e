"""putik user word scrambler reference"""

# x^23 + x^18 + 1, stepped 16 bits a word, bit 0 of a word first
DEGREE = 23
TAP = 18
SEED = 0x3A6C5B
# words that the first scrambled words of all-zero data must not equal
RESERVED = (0x0000, 0xFFFF, 0x0B3D, 0xD2B4, 0x5A3C, 0xC3A5, 0x96E1, 0x0E1B)


def masks(count, seed=SEED):
    """The first count words of the sequence from the seed. The seed's bit j is the bit 7 - j
    places before the first word, so its top 16 bits are the first word."""
    if not isinstance(seed, int) or not 0 < seed < 1 << DEGREE:
        raise ValueError(f"seed {seed!r} is not a non-zero {DEGREE}-bit value")
    bits = [seed >> j & 1 for j in range(DEGREE)]
    while len(bits) < DEGREE - 16 + 16 * count:
        n = len(bits)
        bits.append(bits[n - TAP] ^ bits[n - DEGREE])
    start = DEGREE - 16
    return [sum(bits[start + 16 * k + i] << i for i in range(16)) for k in range(count)]


def period_reached(seed=SEED, limit=1 << DEGREE):
    """The count of bits after which the 23-bit state first repeats, up to limit."""
    state = seed
    for step in range(1, limit + 1):
        bit = (state >> (DEGREE - TAP) ^ state) & 1
        state = state >> 1 | bit << (DEGREE - 1)
        if state == seed:
            return step
    return None
