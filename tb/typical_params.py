#!/usr/bin/env python3
"""Typical block parameters for the logic bench, typed in from the design's targets."""

import sys
from pathlib import Path

OUTPUT = Path(__file__).resolve().parent.parent / "tests" / "cases" / "model_typical.txt"

GRID = [0.15, 0.25, 0.35, 0.45, 0.55]
VMID = 0.35

# band 0 at vmid, step between bands, and the fractional gain within a band
BAND0_HZ = 2.94e9
BAND_STEP = 1.04
GAIN_PER_V = 0.40
CURVATURE_PER_V2 = -0.25

# pump current for 12.5 MHz with these bands, and UP weaker toward the top of the range
PUMP_AMPS = 32e-6
UP_RATIO_PER_V = -0.25

# preset path: the vmid divider's 10 kohm halves in parallel and the switches
PRESET_OHM = 6.1e3

# converter duty at code 8, and the trim step
DUTY_CODE8 = 48.7
DUTY_STEP = 1.0

# oscillator settling after a band change, fitted to the band step bench's step from code 8 to 0 at typical
SETTLE_NS = 1.15
SETTLE_PCT = -5.02

SCALARS = {
    "vdd": 0.70,
    "vmid": VMID,
    "vctrl_points": len(GRID),
    "vco_start_ns": 20.0,
    "vco_settle_ns": SETTLE_NS,
    "vco_settle_pct": SETTLE_PCT,
    "prescaler_max_hz": 7.5e9,
    "divider_delay_ps": 60.0,
    "pfd_delay_ps": 25.0,
    "pfd_reset_ps": 30.0,
    "pump_headroom_v": 0.10,
    "filter_r_ohm": 25.0e3,
    "filter_c1_farad": 2.74e-12,
    "filter_c2_farad": 0.098e-12,
    "filter_preset_ohm": PRESET_OHM,
    "detector_threshold_pct": 50.0 + DUTY_STEP / 2,
    "detector_offset_pct": 0.8,
    "detector_residual_pct": 0.1,
    "detector_zero_ns": 150.0,
    "detector_settle_ns": 30.0,
    "gate_delay_ps": 15.0,
}


def parameters():
    """The typical parameter set as a dict of file keys."""
    values = dict(SCALARS)
    for index, vctrl in enumerate(GRID):
        values[f"vctrl_{index}"] = vctrl
    for band in range(16):
        centre = BAND0_HZ * BAND_STEP ** band
        for index, vctrl in enumerate(GRID):
            offset = vctrl - VMID
            values[f"vco_hz_{band}_{index}"] = centre * (1 + GAIN_PER_V * offset + CURVATURE_PER_V2 * offset ** 2)
            values[f"pump_dn_amps_{band}_{index}"] = PUMP_AMPS
            values[f"pump_up_ratio_{band}_{index}"] = 1 + UP_RATIO_PER_V * offset
    for code in range(16):
        values[f"duty_pct_{code}"] = DUTY_CODE8 + DUTY_STEP * (code - 8)
    return values


def main():
    lines = ["# Typical block parameters for the logic bench, written by tb/typical_params.py.",
             "# They are the design's targets typed in, not measured values."]
    lines += [f"{name} {value:.6g}" for name, value in parameters().items()]
    OUTPUT.write_text("\n".join(lines) + "\n")
    print(f"wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
