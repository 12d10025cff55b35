import numpy as np

PERIOD = 127


def prbs7(count, state=0x7F):
    """PRBS7 (x^7 + x^6 + 1) from a 7-bit seed, as count bits (0/1, uint8)."""
    if count < 0:
        raise ValueError(f"prbs7: negative count {count}")
    if not 0 < state < 0x80:
        raise ValueError(f"prbs7: seed {state:#x} is not a nonzero 7-bit state")

    period = np.empty(PERIOD, dtype=np.uint8)
    for n in range(PERIOD):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        period[n] = bit

    repeats = -(-count // PERIOD)
    return np.tile(period, repeats)[:count]
