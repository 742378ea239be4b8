"""Gyrator cell against its equations, and its bias."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure, spicerun  # noqa: E402

CELL = "n.xvco.xp"
SEGMENTS = (("rfeedback", None), ("rsegment0", 0), ("rsegment1", 1), ("rsegment2", 2), ("rsegment3", 3))
BYPASS = ("nbypass0", "nbypass1", "nbypass2", "nbypass3")
FINGERS = (("n1", None), ("n1_0", 0), ("n1_1", 1), ("n1_2", 2), ("n1_3", 3))
NODE1 = (("nload", "cdd"), ("ncascode", "cdd"))
NODE2 = (("n2", "cgg"), ("nvaractor_sram", "cgg"), ("nvaractor_rvt", "cgg"), ("nvaractor_lvt", "cgg"), ("nvaractor_slvt", "cgg"))
QUANTITIES = ([(device, quantity) for device, _ in FINGERS for quantity in ("gm", "gds", "cgd")]
              + [("n2", "gm"), ("n2", "cgs"), ("n2", "gds"), ("ncascode", "gm"), ("ncascode", "gds"), ("nload", "gds"),
                 ("nvaractor_tap", "cgg")] + list(NODE1) + list(NODE2) + [(device, "gds") for device in BYPASS])


def deck(corner, kit, band):
    vdd = corner.vdd
    bits = " ".join(f"{'high' if (band >> bit) & 1 else 'low'}" for bit in range(4))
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
        *[f"print @{CELL}.{device}[{quantity}]" for device, quantity in QUANTITIES],
        "ac dec 400 5e8 3e10",
        "wrdata impedance.txt real(v(outp)-v(outn)) imag(v(outp)-v(outn))",
        f'echo "{spicerun.DONE}"', ".endc", ".end", ""])


def bias_deck(corner):
    """Bias alone with the gyrators' reference diodes and the pump's, enabled at 10 ns."""
    vdd = corner.vdd
    return "\n".join([
        f"* bias start-up, {corner.name}", spicerun.includes(corner), "",
        f"vsupply vdd 0 {vdd}",
        f"venable enable_source 0 pwl(0 0 10n 0 10.02n {vdd})", "Renable enable_source enable 1k", "",
        "* the two gyrator reference diodes and the pump's reference diode",
        "xbias enable icp_ref ivco_ref vbn vmid vdd 0 bias",
        "vivco vdd ivco_top 0",
        "Nivco ivco_ref ivco_ref ivco_top vdd pmos_lvt l=40n nfin=40 asej={junction_area(40)} adej={junction_area(40)} "
        "psej={junction_perimeter(40)} pdej={junction_perimeter(40)}",
        "vicp vdd icp_top 0",
        "Nicp icp_ref icp_ref icp_top vdd pmos_slvt l=40n nfin=12 asej={junction_area(12)} adej={junction_area(12)} "
        "psej={junction_perimeter(12)} pdej={junction_perimeter(12)}",
        *[f"Cw_{net} {net} 0 {{1f*wire_scale*cscale}}" for net in ("enable", "icp_ref", "ivco_ref", "vbn", "vmid")], "",
        "* gear, because trap rings on the diode nodes at this step",
        ".options method=gear rshunt=1e10",
        ".control", "tran 10p 210n",
        "wrdata bias.txt i(vivco) i(vicp)",
        f"print @n.xbias.nunit[gm] @n.xbias.nunit[ids]",
        f'echo "{spicerun.DONE}"', ".endc", ".end", ""])


def operating_point(text):
    values = {}
    for match in re.finditer(r"^@n\.xvco\.xp\.(\w+)\[(\w+)\] = (\S+)", text, re.M):
        values[(match[1], match[2])] = float(match[3])
    missing = [item for item in QUANTITIES if item not in values]
    if missing:
        raise measure.MeasureError(f"the operating point lacks {missing}")
    return values


def resistor_values(corner):
    text = (spicerun.ROOT / "spice" / "gyrator.sp").read_text()
    values = {}
    for name in [name for name, _ in SEGMENTS] + ["rcommon"]:
        match = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+\{{([\d.]+)k\*rscale\}}", text)
        if not match:
            raise measure.MeasureError(f"resistor {name} not found in the gyrator cell")
        values[name] = float(match[1]) * 1e3 * corner.rscale
    match = re.search(r"(?im)^ctap\s+\S+\s+\S+\s+\{([\d.]+)f\*cscale\}", text)
    if not match:
        raise measure.MeasureError("capacitor Ctap not found in the gyrator cell")
    values["ctap"] = float(match[1]) * 1e-15 * corner.cscale
    return values


def feedback_resistance(band, resistors, point):
    """Feedback resistance of the band: the fixed part, each segment whose bit is clear, each closed switch."""
    total = 0.0
    for name, bit in SEGMENTS:
        if bit is None or not (band >> bit) & 1:
            total += resistors[name]
        else:
            total += 1 / (1 / resistors[name] + point[(BYPASS[bit], "gds")])
    return total


def bias_check(corner):
    text = spicerun.run(bias_deck(corner), "bias_startup", corner.folder)
    table = measure.read_table(corner.folder / "bias.txt", ["ivco", "icp"])
    time, current = table["time"], table["ivco"]
    final = float(current[-1])
    outside = np.nonzero(np.abs(current - final) > 0.02 * abs(final))[0]
    settled = float(time[outside[-1]]) if outside.size else float(time[0])
    unit = {name: float(value) for name, value in re.findall(r"^@n\.xbias\.nunit\[(\w+)\] = (\S+)", text, re.M)}
    if set(unit) != {"gm", "ids"}:
        raise measure.MeasureError("the bias operating point lacks the core unit's gm and current")
    resistance = float(re.search(r"(?im)^rgm\s+\S+\s+\S+\s+\{([\d.]+)k\*rscale\}",
                                 (spicerun.ROOT / "spice" / "bias.sp").read_text())[1]) * 1e3 * corner.rscale
    print(f"bias: ivco_ref {final * 1e6:.2f} uA, icp_ref {table['icp'][-1] * 1e6:.2f} uA, core unit {unit['ids'] * 1e6:.2f} uA, "
          f"gm*Rgm {unit['gm'] * resistance:.4f}, within 2% of its final current {(settled - 10e-9) * 1e9:.1f} ns after enable")
    print(f"bias_ivco_ua = {final * 1e6:.3f}")
    print(f"bias_gm_r = {unit['gm'] * resistance:.4f}")
    print(f"bias_startup_ns = {(settled - 10e-9) * 1e9:.2f}")


def main():
    corner = spicerun.corner_from_environment()
    kit = spicerun.kit_cells(["INVx2_ASAP7_75t_R"], corner.folder)
    resistors = resistor_values(corner)
    bias_check(corner)
    resonances = []
    for band in range(16):
        text = spicerun.run(deck(corner, kit, band), f"gyrator_band{band}", corner.folder)
        point = operating_point(text)
        table = measure.read_table(corner.folder / "impedance.txt", ["real", "imag"])
        frequency = table["time"]
        admittance = 1 / (table["real"] + 1j * table["imag"])
        resonance = measure.crossings(frequency, admittance.imag, 0.0, "rise")
        if resonance.size == 0:
            print(f"note: band {band}: the cell shows no parallel resonance, so it has no oscillation point")
            resonances.append(np.nan)
            continue
        resonance = float(resonance[0])
        resonances.append(resonance)
        conductance = float(np.interp(resonance, frequency, admittance.real))
        if conductance >= 0:
            print(f"note: band {band}: the resistance at resonance is positive, so the pair does not start here")
            continue
        turns_positive = measure.crossings(frequency, admittance.real, 0.0, "rise")
        turns_positive = turns_positive[turns_positive > resonance]
        if turns_positive.size == 0:
            print(f"note: band {band}: the resistance stays negative up to {frequency[-1] / 1e9:.0f} GHz")
            continue

        # small-signal terms of the equations
        on = [device for device, bit in FINGERS if bit is None or (band >> bit) & 1]
        gm1 = sum(point[(device, "gm")] for device in on)
        finger_gds = sum(point[(device, "gds")] for device in on)
        gm2 = point[("n2", "gm")]
        wire = 0.15e-15 * corner.wire_scale * corner.cscale
        node1 = sum(point[key] for key in NODE1) + wire
        tap = 1 / (1 / resistors["ctap"] + 1 / point[("nvaractor_tap", "cgg")])
        node2 = sum(point[key] for key in NODE2) + tap + wire
        cascode = point[("ncascode", "gds")] * finger_gds / (point[("ncascode", "gm")] + point[("ncascode", "gds")] + finger_gds)
        output = 1 / (cascode + point[("nload", "gds")] + 1 / resistors["rcommon"])
        feedback = feedback_resistance(band, resistors, point)
        inductance = (node1 + node2 + feedback * node2 / output) / (gm1 * gm2)
        # The equation gives the series inductance of the gyrator. The tank sees its parallel form, and at
        # resonance the series resistance (negative, from the feedback delay) is close to omega*L.
        omega = 2 * math.pi * resonance
        series = (1 / output - omega ** 2 * node1 * feedback * node2) / (gm1 * gm2)
        parallel = inductance * (1 + (series / (omega * inductance)) ** 2)
        miller = sum(abs(point[(device, "cgd")]) for device in on)
        bound = math.sqrt(gm2 / (feedback * point[("n2", "cgs")] * miller)) / (2 * math.pi)
        _, fitted = measure.tank_from_susceptance(frequency, admittance.imag, resonance)

        print(f"band {band}: resonance {resonance / 1e9:.3f} GHz, conductance {conductance * 1e3:.3f} mS, Rf {feedback / 1e3:.2f} kOhm, "
              f"gm1 {gm1 * 1e6:.0f} uS, gm2 {gm2 * 1e6:.0f} uS, C1 {node1 * 1e15:.2f} fF, C2 {node2 * 1e15:.2f} fF, Ro {output / 1e3:.1f} kOhm")
        print(f"band {band}: L from the simulated susceptance {fitted * 1e9:.2f} nH, L_eff {inductance * 1e9:.2f} nH, "
              f"series resistance {series:.1f} Ohm, parallel form of L_eff {parallel * 1e9:.2f} nH "
              f"(simulated over parallel form {fitted / parallel:.3f}); resistance positive above {turns_positive[0] / 1e9:.2f} GHz, "
              f"bound {bound / 1e9:.2f} GHz")
        print(f"leff_ratio = {fitted / inductance:.4f}")
        print(f"fneg_ratio = {turns_positive[0] / bound:.4f}")
    errors = measure.order_errors(resonances)
    print("resonances (GHz): " + " ".join(f"{value / 1e9:.3f}" for value in resonances))
    print(f"bench cpu seconds: {spicerun.cpu_seconds():.1f}")
    print(f"order_errors = {errors}")


if __name__ == "__main__":
    main()
