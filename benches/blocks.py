"""Bench blocks: the leaf blocks measured at this corner on the core's deck, short runs side by side,
and the model fitted from them in the same process."""
import sys

import numpy as np

from . import measure
from .deck import BenchError, Corner, Deck, main, parallel


# ---- phase response and detector ----


# ---- tap and buffer edges, divider, standby and wake ----


# ---- all block runs at this corner, and the model fitted from them ----


def blocks_mode():
    raise BenchError("the blocks bench is not built yet")


if __name__ == "__main__":
    sys.exit(main(blocks_mode))
