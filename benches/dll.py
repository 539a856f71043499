#!/usr/bin/env python3
"""The DLL's lock range on the model, `dll`: does every lane's line reach T/2 within the DAC's codes?

    python3 benches/dll.py      the delay line against DAC code and the phase detector's static offset
                                (blocks.py's delay-line deck, the model bench's first deck), then the
                                model's DLL (model/clocking.py, DelayLine) on that curve shifted by the
                                lane draws' extremes, -LANE_DLL_SPREAD, 0 and +LANE_DLL_SPREAD mean DAC
                                steps (model/lanes.py: each drawn lane's line is the measured one
                                shifted by up to that much either way)

Figures: lines_without_lock (of the three: the detector reads early at code 0 and late at some code,
DelayLine.lock_found), and for each shift its lock code (lock_code_minus, lock_code_nominal,
lock_code_plus), the codes left to either end of the DAC's range (lock_room_low, lock_room_high: the
least over the three), mean_step_ps and pd_offset_ps. The row dll_lock_range reads lines_without_lock.
A short bench of one deck (9 lines and the detector's 7 skews, 6 ns), so that a circuit slip in the
line's DAC moves a row of the model without rerunning the model bench.
"""

import resource
import sys

import numpy as np

from deck import ROOT, T, Run, SimulationFailed, finish
from blocks import DLINE_CODES, delay_line

sys.path.insert(0, str(ROOT))
from model.clocking import DAC_CODES, DelayLine  # noqa: E402
from model.lanes import LANE_DLL_SPREAD  # noqa: E402


def main():
    run = Run()
    delays, pd_offset = delay_line(run)
    if not np.all(np.isfinite(delays)):
        missing = [c for c, d in zip(DLINE_CODES, delays) if not np.isfinite(d)]
        raise SimulationFailed(f"dll: no half-period read at DAC codes {missing}")
    for code, delay in zip(DLINE_CODES, delays):
        print(f"line_delay_code{code}_ps = {delay * 1e12:.2f}")
    print(f"pd_offset_ps = {pd_offset * 1e12:.3f}")
    step = DelayLine(DLINE_CODES, delays, pd_offset).mean_step()
    print(f"mean_step_ps = {step * 1e12:.4f}")
    print(f"half_period_ps = {T / 2 * 1e12:.1f}")
    without, codes = 0, []
    for name, sign in (("minus", -1), ("nominal", 0), ("plus", 1)):
        line = DelayLine(DLINE_CODES, delays, pd_offset, sign * LANE_DLL_SPREAD * step)
        found = line.lock_found()
        without += 1 - found
        print(f"lock_found_{name} = {found}")
        print(f"lock_code_{name} = {line.lock_code()}")
        codes.append(line.lock_code())
    print(f"lines_without_lock = {without}")
    print(f"lock_room_low = {min(codes)}")
    print(f"lock_room_high = {DAC_CODES - 1 - max(codes)}")
    return finish(run)


if __name__ == "__main__":
    if len(sys.argv) != 1:
        sys.exit("usage: benches/dll.py")
    try:
        sys.exit(main())
    except SimulationFailed as failure:          # signoff reads a non-zero exit as a failed run
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"bench_cpu_s = {used.ru_utime + used.ru_stime:.1f}")
        sys.stderr.write(f"dll.py: {failure}\n")
        sys.exit(1)
