"""Captured deserialiser words"""

from model.plant import PRBS_SEED, prbs7

from . import LogicError

SETS = ("early", "late")


def read_words(path):
    """Read words as {set: [(q, e), ...]}, q and e as integers with q0 and e0 in bit 0."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise LogicError(f"cannot read word table {path}: {error.strerror}") from None
    table = {name: [] for name in SETS}
    for number, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 3 or fields[0] not in SETS:
            raise LogicError(f"{path}:{number}: expected 'early|late Q E', got {line.strip()!r}")
        name, data, edges = fields
        if len(data) != 8 or len(edges) != 2 or set(data + edges) - {"0", "1"}:
            raise LogicError(f"{path}:{number}: Q must be 8 and E 2 characters of 0 and 1")
        q = sum(int(bit) << k for k, bit in enumerate(data))
        e = sum(int(bit) << k for k, bit in enumerate(edges))
        table[name].append((q, e))
    for name in SETS:
        if len(table[name]) < 2:
            raise LogicError(f"{path}: set {name} needs at least two words, has {len(table[name])}")
    return table


def net_votes(words):
    """Net edge votes of a word list, positive when the clocks are early."""
    net = 0
    for q, e in words:
        for edge, first in ((0, 0), (1, 4)):
            before = (q >> first) & 1
            after = (q >> (first + 1)) & 1
            if before != after:
                net += 1 if ((e >> edge) & 1) == before else -1
    return net


def prbs7_bits():
    """One period of the PRBS7 that every pin carries, as the plant sends it."""
    return [int(bit) for bit in prbs7(PRBS_SEED, 127)]


def window_starts():
    """Start of each 16-bit window of the PRBS7 period, keyed by the word, earliest bit in bit 0."""
    bits = prbs7_bits()
    return {sum(bits[(start + k) % 127] << k for k in range(16)): start for start in range(127)}


PRBS7_WORDS = window_starts()


def prbs7_word_index(word):
    """Position in the PRBS7 period of a 16-bit word, earliest bit in bit 0, or None."""
    return PRBS7_WORDS.get(word)
