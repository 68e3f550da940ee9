"""PRBS7 bit streams"""

import argparse
import sys

import numpy as np

from . import MeasureError

PERIOD = 127


def prbs7(seed, count):
    """Bits of the x^7 + x^6 + 1 sequence, each the feedback bit shifted into the state."""
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or not 1 <= seed <= 127:
        raise MeasureError(f"PRBS7 seed must be a nonzero 7-bit value, not {seed!r}")
    if count < 0:
        raise MeasureError(f"bit count must not be negative, not {count}")
    state = int(seed)
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits


def first_break(bits):
    """Index of the first bit that breaks b[n] = b[n-6] xor b[n-7], or None."""
    bits = np.asarray(bits, dtype=np.uint8)
    if bits.size <= 7:
        return None
    expected = bits[1:-6] ^ bits[:-7]
    wrong = np.flatnonzero(bits[7:] != expected)
    return int(wrong[0]) + 7 if wrong.size else None


def read_bits(path):
    """Read a file of 0 and 1 characters, white space ignored."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read bit file {path}: {error.strerror}") from None
    characters = "".join(text.split())
    if not characters:
        raise MeasureError(f"{path}: bit file holds no bits")
    stray = set(characters) - {"0", "1"}
    if stray:
        position = min(characters.index(character) for character in stray)
        raise MeasureError(
            f"{path}: bit {position} is {characters[position]!r}, only 0 and 1 are allowed")
    return np.frombuffer(characters.encode("ascii"), dtype=np.uint8) - ord("0")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.prbs",
                                     description="Write PRBS7 bits as 0 and 1 characters.")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--bits", type=int, required=True)
    arguments = parser.parse_args(argv)
    try:
        bits = prbs7(arguments.seed, arguments.bits)
    except MeasureError as error:
        print(f"prbs: {error}", file=sys.stderr)
        return 1
    print("".join(str(bit) for bit in bits))
    return 0


if __name__ == "__main__":
    sys.exit(main())
