"""The comparison's vector sets for an n-bit adder (operands A, B; sum S, COUT).

* ``corner_vectors``: the delay set.  The carry generated at bit 0 and
  propagated through every other bit (A = all ones, B = 1, and the mirror),
  which is the longest evaluation path of a Kogge–Stone tree and leaves
  every grouped propagate of the upper columns high, so its precharge is the
  longest precharge chain (D3L: through every P level); all propagate
  (A = all ones, B = 0) so the full P chain evaluates; all generate; the
  generate at the top bit alone; a carry from bit 0 into the top sum bit.
* ``random_vectors``: seeded uniform operands (the energy set adds the
  corner vectors to them).
* ``static_pairs``: the static adder has no precharge phase; each delay
  vector is preceded by its neighbour with B[0] flipped, the single-bit
  change that launches (or kills) the carry through all bits.
"""
from __future__ import annotations

import random

SEED = 13
RANDOM = 200


def corner_vectors(n: int) -> list[tuple[int, int]]:
    ones = (1 << n) - 1
    top = 1 << (n - 1)
    out = [(ones, 1), (1, ones), (ones, 0), (0, ones), (ones, ones), (top, top),
           (ones >> 1, 1), (0, 0)]
    return list(dict.fromkeys(out))


def random_vectors(n: int, count: int = RANDOM, seed: int = SEED) -> list[tuple[int, int]]:
    rng = random.Random(seed)
    return [(rng.getrandbits(n), rng.getrandbits(n)) for _ in range(count)]


def energy_vectors(n: int, count: int = RANDOM) -> list[tuple[int, int]]:
    return random_vectors(n, count) + corner_vectors(n)


def static_pairs(n: int) -> list[tuple[int, int]]:
    """Delay sequence of the static adder: (neighbour, vector) for each corner vector."""
    out = []
    for a, b in corner_vectors(n):
        out += [(a, b ^ 1), (a, b)]
    return out


def expected(n: int, a: int, b: int) -> dict[str, int]:
    """Output port -> bit: S = (A + B) mod 2^n, COUT the carry out."""
    s = a + b
    out = {f"S[{i}]": (s >> i) & 1 for i in range(n)}
    out["COUT"] = (s >> n) & 1
    return out


def bits(n: int, a: int, b: int) -> dict[str, int]:
    """Input port -> bit."""
    return {f"A[{i}]": (a >> i) & 1 for i in range(n)} | {f"B[{i}]": (b >> i) & 1 for i in range(n)}


# The two states of the leakage bench: every output low (precharged, A = B = 0),
# and the vector that sets the most outputs high (A = B = all ones: every
# generate and carry high, S = all ones but bit 0, COUT = 1).
def leakage_states(n: int) -> dict[str, tuple[int, int]]:
    ones = (1 << n) - 1
    return {"low": (0, 0), "high": (ones, ones)}
