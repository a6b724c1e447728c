"""Output match layout: the 1 pF DC block (rfcmim) and the stabiliser's rppd; the coils are lumped models in
the top level, and their terminals are the pins lser, rfout and stab."""
from match_block import draw

if __name__ == "__main__":
    # the bottom plate faces the 50 ohm port, the top plate the series coil from the output collector
    draw("match_out", "layout/match_out.py", plus="lser", minus="rfout", stab="stab")
