"""Gyrator cell impedance against its equations, at each band's oscillation point."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure, spicerun  # noqa: E402

CELL = "n.xvco.xp"
SEGMENTS = (("rfeedback", None), ("rsegment0", 0), ("rsegment1", 1), ("rsegment2", 2), ("rsegment3", 3))
# devices whose drains (d), gates (g) or sources (s) sit on each node of the cell
NODE1 = (("nload", "cdd"), ("n1", "cdd"), ("nvaractor1", "cgg"))
NODE2 = (("n2", "cgg"), ("nvaractor2", "cgg"))


def deck(corner, kit, band):
    vdd = corner.vdd
    bits = " ".join(f"{'high' if (band >> bit) & 1 else 'low'}" for bit in range(4))
    capacitances = [f"@{CELL}.{device}[{quantity}]" for device, quantity in NODE1 + NODE2]
    quantities = [f"@{CELL}.n1[gm]", f"@{CELL}.n2[gm]", f"@{CELL}.n2[cgs]", f"@{CELL}.n1[cgd]",
                  f"@{CELL}.n1[gds]", f"@{CELL}.nload[gds]"] + capacitances
    return "\n".join([
        f"* gyrator cell at band {band}, {corner.name}", spicerun.includes(corner, "vco.sp"), f'.include "{kit}"', "",
        "* supplies", f"vsupply vdd 0 {vdd}", f"vbench vddb 0 {vdd}", "",
        "* bias, the cell pair and its converter loads",
        "xbias high icp_ref ivco_ref vbn vmid vdd 0 bias",
        "Ricp vdd icp_ref 20k",
        f"xvco outp outn vctrl {bits} ivco_ref high vdd 0 vco",
        "xout outp outn low low low high vbn clk_out clk_outb vdd 0 cml_to_cmos",
        "xfeed outp outn low low low high vbn div_clk div_clkb vdd 0 cml_to_cmos",
        "Cload_out clk_out 0 2f", "Cload_feed div_clk 0 2f",
        "Cw_outp outp 0 {1f*wire_scale*cscale}", "Cw_outn outn 0 {1f*wire_scale*cscale}", "",
        "* codes from kit inverters, vctrl at mid-supply",
        "xhigh 0 vddb 0 high INVx2_ASAP7_75t_R", "xlow 0 vddb vddb low INVx2_ASAP7_75t_R",
        f"vcontrol vctrl 0 {vdd / 2}", "",
        "* differential test current, half an ampere into each side",
        "iinp 0 outp dc 0 ac 0.5", "iinn 0 outn dc 0 ac -0.5", "",
        "* rshunt gives every node a 10 Gohm path to ground, so the operating point converges at every corner",
        ".options rshunt=1e10", ".control", "op",
        *[f"print {quantity}" for quantity in quantities],
        "ac dec 400 5e8 3e10",
        "wrdata impedance.txt real(v(outp)-v(outn)) imag(v(outp)-v(outn))",
        f'echo "{spicerun.DONE}"', ".endc", ".end", ""])


def operating_point(text):
    values = {}
    for match in re.finditer(r"^@n\.xvco\.xp\.(\w+)\[(\w+)\] = (\S+)", text, re.M):
        values[(match[1], match[2])] = float(match[3])
    return values


def segments_in_path(band, resistors):
    """Feedback resistance of the band: the fixed part and each segment whose bit is clear."""
    total = 0.0
    for name, bit in SEGMENTS:
        if bit is None or not (band >> bit) & 1:
            total += resistors[name]
    return total


def resistor_values(corner):
    text = (spicerun.ROOT / "spice" / "gyrator.sp").read_text()
    values = {}
    for name, _ in SEGMENTS:
        match = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+\{{([\d.]+)k\*rscale\}}", text)
        if not match:
            raise measure.MeasureError(f"resistor {name} not found in the gyrator cell")
        values[name] = float(match[1]) * 1e3 * corner.rscale
    match = re.search(r"(?im)^rcommon\s+\S+\s+\S+\s+\{([\d.]+)k\*rscale\}", text)
    values["rcommon"] = float(match[1]) * 1e3 * corner.rscale
    return values


def main():
    corner = spicerun.corner_from_environment()
    kit = spicerun.kit_cells(["INVx2_ASAP7_75t_R"], corner.folder)
    resistors = resistor_values(corner)
    for band in range(16):
        text = spicerun.run(deck(corner, kit, band), f"gyrator_band{band}", corner.folder)
        point = operating_point(text)
        table = measure.read_table(corner.folder / "impedance.txt", ["real", "imag"])
        frequency = table["time"]
        impedance = table["real"] + 1j * table["imag"]
        admittance = 1 / impedance
        resonance = measure.crossings(frequency, admittance.imag, 0.0, "rise")
        if resonance.size == 0:
            print(f"note: band {band}: the cell shows no parallel resonance, so it has no oscillation point")
            continue
        resonance = float(resonance[0])
        if np.interp(resonance, frequency, admittance.real) >= 0:
            print(f"note: band {band}: the resistance at resonance is positive, so the pair does not start here")
            continue
        turns_positive = measure.crossings(frequency, admittance.real, 0.0, "rise")
        turns_positive = turns_positive[turns_positive > resonance]
        if turns_positive.size == 0:
            print(f"note: band {band}: the resistance stays negative up to {frequency[-1] / 1e9:.0f} GHz")
            continue

        gm1, gm2 = point[("n1", "gm")], point[("n2", "gm")]
        node1 = sum(point[key] for key in NODE1) + 0.15e-15 * corner.wire_scale * corner.cscale
        node2 = sum(point[key] for key in NODE2) + 0.15e-15 * corner.wire_scale * corner.cscale
        output = 1 / (point[("n1", "gds")] + point[("nload", "gds")] + 1 / resistors["rcommon"])
        feedback = segments_in_path(band, resistors)
        inductance = (node1 + node2 + feedback * node2 / output) / (gm1 * gm2)
        bound = math.sqrt(gm2 / (feedback * point[("n2", "cgs")] * point[("n1", "cgd")])) / (2 * math.pi)
        _, fitted = measure.tank_from_susceptance(frequency, admittance.imag, resonance)

        print(f"band {band}: resonance {resonance / 1e9:.3f} GHz, Rf {feedback / 1e3:.1f} kOhm, gm1 {gm1 * 1e6:.0f} uS, "
              f"gm2 {gm2 * 1e6:.0f} uS, C1 {node1 * 1e15:.2f} fF, C2 {node2 * 1e15:.2f} fF, Ro {output / 1e3:.1f} kOhm")
        print(f"band {band}: L from the simulated susceptance {fitted * 1e9:.1f} nH, L_eff {inductance * 1e9:.1f} nH; resistance positive above "
              f"{turns_positive[0] / 1e9:.2f} GHz, bound {bound / 1e9:.2f} GHz")
        print(f"leff_ratio = {fitted / inductance:.4f}")
        print(f"fneg_ratio = {turns_positive[0] / bound:.4f}")
    print(f"bench cpu seconds: {spicerun.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
