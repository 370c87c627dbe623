# ------------------------------------------------------------------
# psrr_post.py
# PSRR from the supply tone in the held samples
# ------------------------------------------------------------------

# Each argument is FILE:BIN:NAME, one record of held samples with its
# tone's bin and the name its figures are printed under.

import math
import os
import sys
from pathlib import Path

import numpy as np

from thrum import alive, spectrum

SAMPLES = 64
VCM = 0.8
RIPPLE = 0.02
RECORDS = ["samples.txt:7:psrr"]

folder = Path(os.environ["SIGNOFF_DIR"])
for record in sys.argv[1:] or RECORDS:
    file, bin, name = record.split(":")
    held = alive.checked_samples(folder / file, SAMPLES, VCM)

    # the supply tone need not be the largest bin once mismatch is small
    ripple = spectrum.amplitude(held, int(bin), largest=False)
    print(f"{name}_held_mean_mv = {np.mean(held) * 1e3:.4f}")
    print(f"{name}_ripple_uv = {ripple * 1e6:.3f}")
    print(f"{name}_db = {20 * math.log10(RIPPLE / ripple):.2f}")
