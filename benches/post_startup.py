"""Settle, footer and cascode times of the start-up record."""

import os
import sys
from pathlib import Path

from nipox import wave

EN_WINDOW = (0.5e-9, 5e-9)
FINAL = (50e-9, 60e-9)


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = wave.read_table(Path(os.environ["SIGNOFF_DIR"]) / "startup.txt", ["en", "vout", "vcas", "footer"])
    time = table["time"]
    enable = wave.edge_time(time, table["en"], vdd / 2, after=EN_WINDOW[0])
    if enable > EN_WINDOW[1]:
        raise wave.MeasureError(f"the enable edge came at {enable:g} s, outside the bench's stimulus")

    settle = wave.settle_time(time, table["vout"], enable, FINAL)
    footer = wave.edge_time(time, table["footer"], 0.9 * vdd, after=enable) - enable
    vcas_final = wave.mean_over(time, table["vcas"], *FINAL)
    vcas = wave.edge_time(time, table["vcas"], 0.9 * vcas_final, after=enable) - enable

    print(f"t_settle_ns = {settle * 1e9:.4f}")
    print(f"t_footer_ns = {footer * 1e9:.4f}")
    print(f"t_vcas_ns = {vcas * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (wave.MeasureError, KeyError) as error:
        print(f"start-up figures failed: {error}", file=sys.stderr)
        sys.exit(1)
