#!/usr/bin/env python3
"""Write the coupled channel ladder and its figures.

usage: make_channel.py OUTDIR
"""

import json
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model import channel as board  # noqa: E402


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    out = sys.argv[1]
    os.makedirs(out, exist_ok=True)

    line = board.fit_tan_delta(board.Channel.build())
    ladder = board.Ladder.synthesise(line)
    with open(os.path.join(out, "channel.sp"), "w") as handle:
        handle.write(ladder.spice())

    figures = {
        "width_um": line.width * 1e6,
        "tan_delta": line.tan_delta,
        "roughness_um": board.ROUGHNESS * 1e6,
        "loss_db": line.loss_db(),
        "direct_loss_db": float(line.direct_loss_db(board.LOSS_FREQ)[0]),
        "fext_1w_ps": line.fext_ps(1, 0),
        "fext_2w_ps": line.fext_ps(1, 2),
        "modal_delays_ps": sorted((ladder.modal_delays * 1e12).tolist()),
        "bulk_delay_ps": ladder.bulk_delay * 1e12,
        "sections": ladder.sections,
    }
    with open(os.path.join(out, "channel.json"), "w") as handle:
        json.dump(figures, handle, indent=2)
    for key, value in figures.items():
        print(f"{key} = {value}")


if __name__ == "__main__":
    main()
