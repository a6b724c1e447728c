"""Input match layout: the 1 pF DC block (rfcmim) and the stabiliser's rppd; the coils are lumped models in
the top level, and their terminals are the pins rfin, lser and stab."""
from match_block import draw

if __name__ == "__main__":
    # the bottom plate faces the 50 ohm port, the top plate the series coil to the driver's base
    draw("match_in", "layout/match_in.py", plus="lser", minus="rfin", stab="stab")
