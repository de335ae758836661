#!/usr/bin/env python3
"""Mean output of the modulator for a DC input, from mod_dc.raw."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kinota.bits import bit_mean_fs, count_bits, edges, held_levels  # noqa: E402
from kinota.raw import RawFileError, read_raw  # noqa: E402

SKIP = 32
COUNT = 256


def main() -> int:
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise RuntimeError("SIGNOFF_DIR is not set")
    raw = read_raw(Path(directory) / "mod_dc.raw")

    time = raw["time"]
    vdd = float(np.median(raw["v(vdd)"]))
    if not vdd > 0:
        raise RuntimeError(f"supply v(vdd) is not positive ({vdd:g} V)")

    bits = count_bits(time, raw["v(bit)"], raw["v(phi2)"], raw["v(rst)"], vdd,
                      skip=SKIP, count=COUNT)

    # input over the counted window, since vinfs is held after reset
    release = edges(time, raw["v(rst)"], vdd / 2, rising=False)[-1]
    vin_fs = float(np.mean(raw["v(vinfs)"][time >= release]))

    mean_fs = bit_mean_fs(bits)
    print(f"mean_fs = {mean_fs:.6f}")
    print(f"mean_error_fs = {abs(mean_fs - vin_fs):.6f}")
    print(f"bits_counted = {len(bits)}")

    # output levels while the bit is held, through the comparator's next decision
    high, low = held_levels(time, raw["v(bit)"], raw["v(phi2)"], raw["v(rst)"], vdd,
                            skip=SKIP, count=COUNT)
    if high is not None:
        print(f"bit_high_min_v = {high:.4f}")
    if low is not None:
        print(f"bit_low_max_v = {low:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RawFileError, ValueError, RuntimeError, OSError) as error:
        print(f"mod_dc_post: {error}", file=sys.stderr)
        sys.exit(1)
