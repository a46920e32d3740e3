"""Phase margin of each stability load from its loop break and its ring-down."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

# One BLAS thread: the work is tiny, and the import alone would otherwise spin every core.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from mustep.loopgain import (  # noqa: E402
    MeasurementError,
    crossover,
    damping_from_decay,
    decay_ratio,
    equivalent_phase_margin,
    loop_gain,
    nyquist,
    read_wrdata,
)

ROW_NAMES = {
    "0p1ma": "pm_0p1ma_deg",
    "2ma": "pm_2ma_deg",
    "20ma": "pm_20ma_deg",
    "sw1": "pm_switch_deg",
    "sw2": "pm_switch_deg",
    "sw3": "pm_switch_deg",
    "sw4": "pm_switch_deg",
    "sw5": "pm_switch_deg",
    "sw6": "pm_switch_deg",
    "sw7": "pm_switch_deg",
    "1ma": "pm_switch_deg",
    "0ma": "pm_noload_deg",
}


def measure(folder, tag):
    freq, tv_re, tv_im, ti_re, ti_im = read_wrdata(
        folder / f"loop_{tag}.txt", ["frequency", "tv_re", "tv_im", "ti_re", "ti_im"]
    )
    T = loop_gain(tv_re + 1j * tv_im, ti_re + 1j * ti_im)
    ugf, pm_break = crossover(freq, T)

    # Near the switchover the return ratio has right-half-plane poles, and the
    # crossover phase alone proves nothing. The Nyquist count settles stability,
    # and the least-damped closed-loop pole gives a margin that holds either way.
    loop = nyquist(freq, T)
    pm_poles = equivalent_phase_margin(loop.least_damping)

    time, vout = read_wrdata(folder / f"kick_{tag}.txt", ["time", "vout"])
    decay = decay_ratio(time, vout)
    pm_ring = equivalent_phase_margin(damping_from_decay(decay))

    # The break can read a fast crossover while a slower loop rings, so the lowest reading counts.
    figures = [
        (f"pm_break_{tag}_deg", pm_break),
        (f"ugf_{tag}_mhz", ugf / 1e6),
        (f"rhp_open_{tag}", loop.open_rhp),
        (f"encircle_{tag}", loop.encirclements),
        (f"rhp_closed_{tag}", loop.closed_rhp),
        (f"pm_poles_{tag}_deg", pm_poles),
        (f"decay_{tag}", decay),
        (f"pm_ring_{tag}_deg", pm_ring),
    ]
    if math.isfinite(loop.gain_down_db):
        figures.append((f"gain_down_{tag}_db", loop.gain_down_db))
    figures.append((ROW_NAMES[tag], min(pm_break, pm_poles, pm_ring)))

    for name, value in figures:
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("stability_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    failed = 0
    for tag in ROW_NAMES:
        try:
            figures = measure(Path(folder), tag)
        except (OSError, MeasurementError) as error:
            print(f"stability_post: load {tag}: {error}", file=sys.stderr)
            failed += 1
            continue
        for name, value in figures:
            print(f"{name} = {value:.4g}")

    if failed:
        print(f"stability_post: {failed} of {len(ROW_NAMES)} loads not measured", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
