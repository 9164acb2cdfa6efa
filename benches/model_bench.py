"""The model's SNDR at this corner and mismatch sample, from its own block runs."""

import os
import sys
from pathlib import Path

import numpy as np

from houvex.levels import print_figure
from houvex.model import run
from model_blocks import block_runs


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    blocks = block_runs(folder)
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    result = run(blocks, seed=seed)

    print_figure("sndr_db", result.sndr_db)
    print_figure("quantisation_dbc", result.quantisation_dbc)
    print_figure("mismatch_dbc", result.mismatch_dbc)
    print_figure("noise_dbc", result.noise_dbc)
    print_figure("dc_shift_mv", 1e3 * result.dc_shift_v)
    print_figure("offset_before_mv", 1e3 * result.offset_before_v)
    print_figure("residual_mv", 1e3 * abs(result.residual_v))
    print_figure("trim_code", result.calibration.code)
    # counted as the cal bench counts them: the first edge after the release is cycle 1
    print_figure("done_cycles", result.calibration.done_cycle + 1)
    print_figure("unit_sigma_pct", 100 * float(np.std(blocks.units, ddof=1) / np.mean(blocks.units)))
    print_figure("z_dc_ohm", blocks.z_dc)
    print_figure("f0_mhz", blocks.f0 / 1e6)
    print_figure("q", blocks.q)
    print_figure("noise_uv", 1e6 * blocks.noise_v)
    print_figure("comparator_mv", 1e3 * blocks.comparator[0])
    print_figure("comparator_swap_mv", 1e3 * blocks.comparator[1])


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
