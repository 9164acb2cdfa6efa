"""The model's SNDR at this corner and mismatch sample, from its own block runs."""

import os
import sys
from pathlib import Path

import numpy as np

from houvex.levels import print_figure
from houvex.model import figure, parse_figures, run, toggle_charge, tone_bench_sndr
from model_blocks import block_runs


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    blocks = block_runs(folder, transitions=True)
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    result = run(blocks, seed=seed)

    print_figure("sndr_db", result.sndr_db)
    print_figure("quantisation_dbc", result.quantisation_dbc)
    print_figure("mismatch_dbc", result.mismatch_dbc)
    print_figure("dynamic_dbc", result.dynamic_dbc)
    print_figure("noise_dbc", result.noise_dbc)
    # noise and distortion from 2.5 to 7.5 MHz (the adjacent 5 MHz channel) over the tone, after the
    # filter and in the array's current before it; 7.5 to 10 MHz after the filter
    print_figure("adjacent_dbc", result.adjacent_dbc)
    print_figure("adjacent_raw_dbc", result.adjacent_raw_dbc)
    print_figure("alternate_dbc", result.alternate_dbc)
    # the tone bench's own 1024-word record through the model, trim at zero and no noise, with the
    # switches' transitions and with the static currents alone
    print_figure("tone_record_sndr_db", tone_bench_sndr(blocks))
    print_figure("tone_record_static_sndr_db", tone_bench_sndr(blocks, dynamic=False))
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
    # the trim levels are code 0's plus the bits' steps; code 63 read directly shows the sum's error
    code_63 = figure(parse_figures((folder / "blocks.log").read_text()), "trim_level63")
    print_figure("trim_sum_err_uv", 1e6 * (blocks.trim_levels[-1] - code_63))
    print_figure("comparator_mv", 1e3 * blocks.comparator[0])
    print_figure("comparator_swap_mv", 1e3 * blocks.comparator[1])
    # the switches' charge besides the ideal step, per element, by its previous and new state
    q = blocks.transition
    print_figure("q_rise_fc", 1e15 * q[0][1])
    print_figure("q_fall_fc", 1e15 * q[1][0])
    print_figure("q_on_fc", 1e15 * q[1][1])
    print_figure("q_off_fc", 1e15 * q[0][0])
    print_figure("q_toggle_fc", 1e15 * toggle_charge(q))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
