"""Monotonicity and step sizes of the trim bank from the resonance at each code."""

import os
import sys
from pathlib import Path

from nipox import wave


def main():
    text = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text(errors="replace")
    frequencies = wave.code_table(text, "resonance", 32)
    shares = wave.code_table(text, "delivered", 32)
    monotonic, smallest, largest = wave.code_steps(frequencies)
    print(f"monotonic = {int(monotonic)}")
    print(f"step_min_mhz = {smallest / 1e6:.4f}")
    print(f"step_max_mhz = {largest / 1e6:.4f}")
    print(f"delivered_min_pct = {100 * min(shares):.3f}")
    print(f"f_code0_ghz = {frequencies[0] / 1e9:.5f}")
    print(f"f_code31_ghz = {frequencies[-1] / 1e9:.5f}")


if __name__ == "__main__":
    try:
        main()
    except wave.MeasureError as error:
        print(f"bank figures failed: {error}", file=sys.stderr)
        sys.exit(1)
