#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, nnls

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.channel import (LINK_NETLIST, LOSS_FREQUENCY, REFERENCE_IMPEDANCE,  # noqa: E402
                           Ladder, Section, Tap, group_delay, loss_db, read_link)

# LINE
SECTIONS = 8
LINE_INDUCTANCE = 300e-12
LINE_CAPACITANCE = 120e-15
DC_RESISTANCE = 1.0
LOSS_DB = 2.0
DIELECTRIC_SHARE = 0.1  # of the attenuation at 4 GHz, the rest is conductor loss

# Both laws stop rising above 5.3 GHz, which puts the group delay at 4 GHz on 6 ps.
# A ladder is minimum phase, so loss that kept rising would bring its own phase:
# carried on to 20 GHz, the same 2 dB gives 9.4 ps.
SKIN_POLES = np.geomspace(0.1e9, 5.3e9, 4)
DIELECTRIC_POLES = np.geomspace(1e9, 5.3e9, 2)

# PHOTODIODE AND PAD
PHOTODIODE_CAPACITANCE = 60e-15
PHOTODIODE_RESISTANCE = 20.0
PAD_CAPACITANCE = 80e-15


def highpass(frequency, pole):
    """Real part of an R-L pair's impedance, or an R-C branch's admittance, per unit of its top."""
    ratio = (frequency / pole) ** 2
    return ratio / (1 + ratio)


def fit_weights(poles, exponent):
    """Branch weights whose sum follows (f / 4 GHz)^exponent in relative error, exactly 1 at 4 GHz."""
    frequency = np.geomspace(poles[0], poles[-1], 60)
    law = (frequency / LOSS_FREQUENCY) ** exponent
    weights, _ = nnls(highpass(frequency[:, None], poles[None, :]) / law[:, None], np.ones_like(law))
    if np.any(weights <= 0):
        raise ValueError(f"a pole has no weight, spread the poles: {weights}")
    return weights / np.sum(weights * highpass(LOSS_FREQUENCY, poles))


SKIN_WEIGHTS = fit_weights(SKIN_POLES, 0.5)
DIELECTRIC_WEIGHTS = fit_weights(DIELECTRIC_POLES, 1.0)


def ladder(attenuation):
    """Uniform ladder whose conductor and dielectric parts share attenuation (Np) at 4 GHz."""
    resistance = 2 * REFERENCE_IMPEDANCE * (1 - DIELECTRIC_SHARE) * attenuation
    conductance = 2 * DIELECTRIC_SHARE * attenuation / REFERENCE_IMPEDANCE
    skin_resistances = (resistance - DC_RESISTANCE) * SKIN_WEIGHTS
    conductances = conductance * DIELECTRIC_WEIGHTS
    line = Section(LINE_INDUCTANCE, DC_RESISTANCE, tuple(
        (r, r / (2 * np.pi * pole)) for r, pole in zip(skin_resistances, SKIN_POLES)))
    shunt = Tap(LINE_CAPACITANCE, tuple(
        (1 / g, g / (2 * np.pi * pole)) for g, pole in zip(conductances, DIELECTRIC_POLES)))
    return Ladder.uniform(line, shunt, SECTIONS)


def spice_number(value):
    for suffix, scale in (("g", 1e9), ("meg", 1e6), ("k", 1e3), ("", 1.0),
                          ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12)):
        if abs(value) >= scale:
            return f"{value / scale:.4g}{suffix}"
    return f"{value / 1e-15:.4g}f"


def pole_text(frequency):
    return f"{frequency / 1e9:.3g} GHz"


def netlist(design):
    last = len(design.sections)
    lines = ["* Ladder values are written by channel/ladder.py: change them there and rerun it.",
             ".subckt link ipd pad",
             "",
             "* BUMP AND TRACE",
             f".subckt link_ladder tap0 tap{last}"]

    def tap_lines(index, tap):
        lines.append(f"Cline{index} tap{index} 0 {spice_number(tap.capacitance)} $ line capacitance")
        for branch, (r, c) in enumerate(tap.dielectric, 1):
            pole = pole_text(1 / (2 * np.pi * r * c))
            lines.append(f"Rdiel{index}_{branch} tap{index} diel{index}_{branch} "
                         f"{spice_number(r)} $ dielectric pole {pole}")
            lines.append(f"Cdiel{index}_{branch} diel{index}_{branch} 0 "
                         f"{spice_number(c)} $ dielectric pole {pole}")

    lines.append("* END TAP")
    tap_lines(0, design.taps[0])
    for index, (section, tap) in enumerate(zip(design.sections, design.taps[1:]), 1):
        lines += ["", f"* SECTION {index}"]
        nodes = [f"line{index}"] + [f"skin{index}_{pair}" for pair in range(1, len(section.skin) + 1)]
        nodes.append(f"tap{index}")
        lines.append(f"Lline{index} tap{index - 1} {nodes[0]} "
                     f"{spice_number(section.inductance)} $ line inductance")
        lines.append(f"Rdc{index} {nodes[0]} {nodes[1]} "
                     f"{spice_number(section.resistance)} $ dc resistance")
        for pair, (r, inductance) in enumerate(section.skin, 1):
            pole = pole_text(r / (2 * np.pi * inductance))
            ends = f"{nodes[pair]} {nodes[pair + 1]}"
            lines.append(f"Rskin{index}_{pair} {ends} {spice_number(r)} $ skin pole {pole}")
            lines.append(f"Lskin{index}_{pair} {ends} {spice_number(inductance)} $ skin pole {pole}")
        tap_lines(index, tap)
    lines += [".ends link_ladder",
              "",
              "* PHOTODIODE",
              f"Cpd ipd 0 {spice_number(PHOTODIODE_CAPACITANCE)} $ photodiode junction",
              f"Rpd ipd bump {spice_number(PHOTODIODE_RESISTANCE)} $ photodiode series resistance",
              "Xladder bump pad link_ladder",
              "",
              "* PAD AND ESD",
              f"Cpad pad 0 {spice_number(PAD_CAPACITANCE)} $ pad and ESD diodes",
              ".ends link"]
    return "\n".join(lines) + "\n"


def line_totals(design, frequency):
    s = 2j * np.pi * frequency
    series_path = sum(section.impedance(s) for section in design.sections)
    shunt = sum(tap.admittance(s) for tap in design.taps)
    return series_path.real, series_path.imag / s.imag, shunt.real, shunt.imag / s.imag


def summary(link):
    design = link.ladder
    near = np.array([LOSS_FREQUENCY - 20e6, LOSS_FREQUENCY, LOSS_FREQUENCY + 20e6])
    transmission = design.s21(near)
    rows = [("sections", f"{len(design.sections)}"),
            ("loss at 4 GHz", f"{loss_db(transmission)[1]:.3f} dB"),
            ("group delay at 4 GHz", f"{group_delay(near, transmission)[1] * 1e12:.3f} ps")]
    for frequency in (1e6, LOSS_FREQUENCY):
        r, l, g, c = line_totals(design, frequency)
        rows.append((f"R L G C at {frequency / 1e9:g} GHz",
                     f"{r:.2f} ohm, {l * 1e12:.0f} pH, {g * 1e3:.3f} mS, {c * 1e15:.1f} fF"))
    return "\n".join(f"{name:24s}{value}" for name, value in rows)


def main():
    attenuation = brentq(lambda a: loss_db(ladder(a).s21([LOSS_FREQUENCY]))[0] - LOSS_DB, 0.05, 0.5)
    LINK_NETLIST.write_text(netlist(ladder(attenuation)))
    print(summary(read_link(LINK_NETLIST)))


if __name__ == "__main__":
    main()
