import os
from pathlib import Path

import numpy as np

from benches import measure

CODES = 16


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    _, *currents = measure.read_table(folder / "trim.txt", CODES + 1, complex_values=True)
    go = currents.pop()[0]

    # one AC point at 4 MHz and 1 V differential, so the current is the unit gm
    gm = np.array([current[0] for current in currents])
    low, high = measure.range_pct(np.abs(gm))
    step, step_local = measure.largest_step(np.abs(gm))
    for code, value in enumerate(gm):
        print(f"code {code:2d}: gm {abs(value) * 1e6:.3f} uS, phase {np.degrees(np.angle(value)):+.3f} deg")
    print(f"gm_nominal_us = {1e6 * (abs(gm[7]) + abs(gm[8])) / 2:.4f}")
    # the conductance that a unit at code 1000 adds to the node it drives, 1 V differential across its outputs
    print(f"go_us = {1e6 * go.real:.5f}")
    print(f"gm_go = {abs(gm[8]) / go.real:.2f}")
    print(f"low_pct = {low:.3f}")
    print(f"high_pct = {high:.3f}")
    print(f"step_pct = {step:.3f}")
    print(f"step_local_pct = {step_local:.3f}")
    # the input RC lags every unit on purpose, so the spread over codes is what the trim adds
    phase = np.degrees(np.angle(gm))
    print(f"phase_max_deg = {np.max(np.abs(phase)):.4f}")
    print(f"phase_spread_deg = {np.ptp(phase):.4f}")


if __name__ == "__main__":
    main()
