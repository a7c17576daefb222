# Pairing deck run through its command line on small dual-rail cells, the library and the kit

import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import CASES, edited_template
from frill import rules, spice
from frill.qa import Finding, QAError, models, netlist, pairing, pin_load, report
from frill.qa import inputs as qa_inputs

ROOT = rules.ROOT
SPICE = CASES / "pairing" / "cells.spice"
CDL = CASES / "pairing" / "cells.cdl"
INTERNAL = CASES / "pairing" / "internal.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell"
EPSILON_0 = 8.8541878128e-12
LIMIT = 1.10
BAND = 0.25
# one capacitor step of the ratio cases, finer than Magic's extraction prints
STEP = 1e-18

# LEF pins of the case cells as (inputs, outputs); every cell also has VDD and VSS
CELLS = {
    "case_pair": (("P", "PB"), ("Y", "YB")),
    "case_pass": (("P", "PB", "S", "SB"), ("Y", "Z")),
    "case_weights": (("P", "PB"), ("X", "XB")),
    "case_misnamed": (("A", "AN"), ("X", "Y")),
    "case_unlisted_b": (("P", "PB"), ("X", "Y")),
    "case_unlisted_n": (("P", "P_N"), ("X", "Y")),
    "case_no_entry": (("A",), ("Y",)),
    "case_lef_short": (("S",), ("X", "Y")),
    "case_netlist_short": (("S", "SB"), ("X",)),
    "case_no_netlist": (("A",), ("Y",)),
}
# cells of internal.spice, whose passes are gated by nets made inside them
INTERNAL_CELLS = {
    "case_select": (("P", "PB", "S"), ("Y",)),
    "case_carry": (("A", "AB", "B", "BB", "C", "CB"), ("CO", "COB")),
}
DUAL_RAIL = {
    "case_pair": [["P", "PB"], ["Y", "YB"]],
    "case_pass": [["P", "PB"], ["S", "SB"]],
    "case_weights": [["P", "PB"], ["X", "XB"]],
    "case_misnamed": [["A", "AB"]],
    "case_unlisted_b": [],
    "case_unlisted_n": [],
    "case_lef_short": [["S", "SB"]],
    "case_netlist_short": [["S", "SB"]],
    "case_no_netlist": [],
    "case_select": [["P", "PB"]],
    "case_carry": [["A", "AB"], ["B", "BB"], ["C", "CB"], ["CO", "COB"]],
}
BALANCED = ("case_pair", "case_pass", "case_weights")


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    entries = "".join(f"{cell} = {json.dumps(pairs)}\n" for cell, pairs in DUAL_RAIL.items())
    return edited_template(tmp_path_factory.mktemp("table"), "[profile.frill.dual_rail]\n",
                           f"[profile.frill.dual_rail]\n{entries}")


def lef(path, cells, supplies=("VDD", "VSS"), body=()):
    """Macros of the case cells, each pin a Metal1 rectangle on its own track, with the power and ground
    pins named as given, and body pins with no USE, as in a LEF that says nothing of them."""
    text = "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
    for name in cells:
        inputs, outputs = (CELLS | INTERNAL_CELLS)[name]
        signals = [(pin, "INPUT") for pin in inputs] + [(pin, "OUTPUT") for pin in outputs]
        width = 0.48 * (len(signals) + 1)
        text += f"MACRO {name}\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  SIZE {width:.2f} BY 4.62 ;\n"
        text += "  SYMMETRY X Y ;\n  SITE FrillSite ;\n"
        for index, (pin, direction) in enumerate(signals, 1):
            x = 0.48 * index
            text += (f"  PIN {pin}\n    DIRECTION {direction} ;\n    USE SIGNAL ;\n    PORT\n      LAYER Metal1 ;\n"
                     f"        RECT {x - 0.15:.2f} 1.57 {x + 0.15:.2f} 1.79 ;\n    END\n  END {pin}\n")
        for pin, use, y in ((supplies[0], "POWER", 4.62), (supplies[1], "GROUND", 0.0)):
            text += (f"  PIN {pin}\n    DIRECTION INOUT ;\n    USE {use} ;\n    PORT\n      LAYER Metal1 ;\n"
                     f"        RECT 0.00 {y - 0.13:.2f} {width:.2f} {y + 0.13:.2f} ;\n    END\n  END {pin}\n")
        text += "".join(f"  PIN {pin}\n    DIRECTION INOUT ;\n  END {pin}\n" for pin in body)
        text += f"END {name}\n\n"
    path.write_text(text + "END LIBRARY\n")
    return path


def deck(folder, table, cells=(), netlists=(SPICE,), lef_files=None, measured=None, profile="frill", gds=()):
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / "report"
    if lef_files is None:
        lef_files = [lef(folder / "cases.lef", cells)]
    command = [sys.executable, "-m", "frill.qa", "pairing", "--profile", profile, "--rules", str(table),
               "--lef", *map(str, lef_files), "--netlist", *map(str, netlists)]
    if gds:
        command += ["--gds", *map(str, gds)]
    if measured:
        command += ["--measured", str(measured)]
    command += ["--report", str(report)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True), report


def result(folder, table, cells=(), netlists=(SPICE,), **options):
    run, report = deck(folder, table, cells, netlists, **options)
    assert run.returncode in (0, 1), run.stderr
    found = json.loads((report / "pairing.json").read_text())
    assert run.returncode == (1 if found["findings"] else 0), run.stdout
    return found


def pairs_of(found):
    return {(row["cell"], row["true"], row["complement"]): row for row in found["pairs"]}


def summary(found):
    return sorted((item["cell"], item["rule"], item["value"], item["limit"]) for item in found["findings"])


def netlist_copy(folder, source, cell, extra):
    """A copy of a case netlist with more element lines at the end of one subcircuit."""
    text = source.read_text()
    start = re.search(rf"^\.subckt {cell} ", text, re.M | re.I).start()
    end = re.compile(r"^\.ends", re.M | re.I).search(text, start).start()
    path = folder / source.name
    path.write_text(text[:end] + "".join(line + "\n" for line in extra) + text[end:])
    return path


def bare(folder, source, wiring, junctions):
    """A copy of a case netlist without its wiring capacitors, its AD, AS, PD and PS, or both."""
    text = source.read_text()
    if not wiring:
        text = re.sub(r"^C\w* .*\n", "", text, flags=re.M)
    if not junctions:
        text = re.sub(r" (ad|as|pd|ps)=\S+", "", text)
    path = folder / f"{'wired' if wiring else 'bare'}_{'junctions' if junctions else 'drawn'}{source.suffix}"
    path.write_text(text)
    return path


def loads_json(path, rows):
    path.write_text(json.dumps({"corner": "tt", "loads": [{"cell": cell, "pin": pin, "farad": farad}
                                                          for (cell, pin), farad in rows.items()]}))
    return path


# the kit's typical parameters and PSP 103's physics, worked out by hand from the model files

ELECTRON, BOLTZMANN = 1.6021918e-19, 1.3806505e-23
SILICON = 11.8 * EPSILON_0
CARD_KEYS = ("tr", "lvaro", "lvarl", "lvarw", "wvaro", "wvarl", "wvarw", "lap", "wot", "dlq", "dwq", "vfbo", "vfbl",
             "vfbw", "vfblw", "toxo", "epsroxo", "nsubo", "nsubw", "wseg", "fol1", "fol2", "dphibo", "dphibl",
             "dphiblexp", "dphibw", "dphiblw", "qmc", "toxovo", "lov", "novo", "cfrw", "cgbovl", "cjorbot",
             "cjorsti", "cjorgat", "vbirbot", "vbirsti", "vbirgat", "pbot", "psti", "pgat")
# PSP 103's quantum-mechanical constants and the share of the inversion charge in the confining field
CONFINEMENT = {"nmos": (5.951993, 0.5), "pmos": (7.448711, 1 / 3)}
# the swing of [profile.frill.pairing]: VDD, and the level of a high input
SWING = 1.20


def card(kind, pre_layout, fingers=1):
    """The values of the kit's lv PSP card of one kind (nmos, pmos) in mos_tt, in SI units."""
    corner = (MODELS / "cornerMOSlv.lib").read_text()
    section = re.search(r"^\.LIB mos_tt\s*$(.*?)^\.ENDL mos_tt", corner, re.M | re.S)[1]
    names = {key.lower(): float(value) for key, value in re.findall(r"\.param\s+(\w+)\s*=\s*(\S+)", section)}
    names.update(pre_layout=pre_layout, ng=fingers)
    text = (MODELS / "sg13g2_moslv_parm.lib").read_text()
    start = text.index(f".model sg13g2_lv_{kind}_psp ")
    model = text[start:text.index(".model", start + 1)].replace("\n+", " ")
    found = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", model)}
    return {key: eval(found[key].strip("'"), {"__builtins__": {}}, names) for key in CARD_KEYS}


def device(kind, width, length, pre_layout, fingers=1, copies=1):
    """PSP 103's local parameters of one instance by its physical scaling (swgeo = 1), at the card's tr.
    The pocket implant of both cards adds under 1e-4 to the doping at our sizes and is left out."""
    values = card(kind, pre_layout, fingers)
    finger = width / fingers
    length_step = values["lvaro"] * (1 + values["lvarl"] * 1e-6 / length) * (1 + values["lvarw"] * 1e-6 / finger)
    width_step = values["wvaro"] * (1 + values["wvarl"] * 1e-6 / length) * (1 + values["wvarw"] * 1e-6 / finger)
    effective_length = length + length_step - 2 * values["lap"]
    effective_width = finger + width_step - 2 * values["wot"]
    per_length, per_width = 1e-6 / effective_length, 1e-6 / effective_width
    flat_band = (values["vfbo"] + values["vfbl"] * per_length + values["vfbw"] * per_width
                 + values["vfblw"] * per_length * per_width)
    doping = values["nsubo"] * (1 + values["nsubw"] * per_width * math.log(1 + effective_width / values["wseg"]))
    doping *= 1 - values["fol1"] * per_length - values["fol2"] * per_length ** 2
    kelvin = values["tr"] + 273.15
    thermal = BOLTZMANN * kelvin / ELECTRON
    gap = 1.179 - 9.025e-5 * kelvin - 3.05e-7 * kelvin ** 2
    states = (1.045 + 4.5e-4 * kelvin) * (0.523 + 1.4e-3 * kelvin - 1.48e-6 * kelvin ** 2) * kelvin ** 2 / 9e4
    surface = (gap + values["dphibo"] + values["dphibl"] * per_length ** values["dphiblexp"]
               + values["dphibw"] * per_width + values["dphiblw"] * per_length * per_width
               + 2 * thermal * math.log(doping * states ** -0.75 * 4e-26))
    oxide = values["epsroxo"] * EPSILON_0 / values["toxo"]
    body = math.sqrt(2 * ELECTRON * doping * SILICON) / oxide
    constant, share = CONFINEMENT[kind]
    confinement = 0.4 * constant * values["qmc"] * oxide ** (2 / 3)
    shift = 0.75 * confinement * (body * math.sqrt(surface)) ** (2 / 3)
    body *= 1 + 4 / 3 * shift / (body * math.sqrt(surface))
    surface += shift
    count = fingers * copies
    overlap_oxide = values["epsroxo"] * EPSILON_0 / values["toxovo"]
    return {"kind": kind, "bulk": SWING if kind == "pmos" else 0.0, "flat_band": flat_band, "doping": doping,
            "surface": surface, "body": body, "thermal": thermal, "confinement": confinement, "share": share,
            "channel": count * oxide * (effective_width + values["dwq"]) * (effective_length + values["dlq"]),
            "overlap": count * overlap_oxide * (effective_width + values["dwq"]) * values["lov"],
            "fringe": count * values["cfrw"] * (finger + width_step + values["dwq"]) / 1e-6,
            "gate_bulk": count * values["cgbovl"] * (length + length_step + values["dlq"]) / 1e-6,
            "overlap_body": math.sqrt(2 * ELECTRON * values["novo"] * SILICON) / overlap_oxide,
            "edge": fingers * effective_width, "copies": copies, "values": values}


def frame(part, volts):
    """Volts from the bulk, toward inversion: an NMOS as drawn, a PMOS turned over about VDD."""
    return volts - part["bulk"] if part["kind"] == "nmos" else part["bulk"] - volts


def sign(part):
    return 1.0 if part["kind"] == "nmos" else -1.0


def depletion_field(part, psi):
    return psi - part["thermal"] + part["thermal"] * math.exp(-psi / part["thermal"])


def surface_potential(part, gate, channel):
    """psi from (gate - VFB - psi)^2 = gamma^2 (psi - phit + phit e^(-psi/phit) + phit e^((psi - phiB - channel)/phit)),
    by halving between 0 and gate - VFB (every gate here is above flat band). No channel level: no inversion."""
    thermal, low, high = part["thermal"], 0.0, gate - part["flat_band"]
    for _ in range(80):
        psi = (low + high) / 2
        field = depletion_field(part, psi)
        if channel is not None:
            field += thermal * math.exp((psi - part["surface"] - channel) / thermal)
        low, high = (psi, high) if (gate - part["flat_band"] - psi) ** 2 > part["body"] ** 2 * field else (low, psi)
    return (low + high) / 2


def intrinsic(part, gate, channel):
    """(gate, inversion) charge in C, frame, with the oxide capacitance that the confinement leaves."""
    psi = surface_potential(part, gate, channel)
    total, depletion = gate - part["flat_band"] - psi, part["body"] * math.sqrt(depletion_field(part, psi))
    field = depletion + part["share"] * (total - depletion)
    capacitance = part["channel"] / (1 + part["confinement"] * (field ** 2 + 100 * part["thermal"] ** 2) ** (-1 / 6))
    return capacitance * total + part["gate_bulk"] * gate, capacitance * (total - depletion)


def gate_step(part, start, end, channel, later=None):
    """Charge into the gate as it goes from start to end volts with the channel held at channel volts (at
    later volts at the end, where given)."""
    first = None if channel is None else frame(part, channel)
    last = first if later is None else frame(part, later)
    return sign(part) * (intrinsic(part, frame(part, end), last)[0] - intrinsic(part, frame(part, start), first)[0])


def halve(balance, low=-SWING, high=2 * SWING):
    """The level at which an increasing balance of charge crosses zero."""
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (low, middle) if balance(middle) > 0 else (middle, high)
    return (low + high) / 2


def overlap_charge(part, gate, side):
    """Gate-side charge of one side's overlap and fringe, the diffusion depleting where the gate is below it."""
    across = sign(part) * (gate - side)
    body = part["overlap_body"]
    depleted = ((-body + math.sqrt(body ** 2 - 4 * across)) / 2) ** 2 if across < 0 else 0.0
    return sign(part) * (part["overlap"] * (across + depleted) + part["fringe"] * across)


def overlap_step(part, gate, side):
    """Charge into the gate's side of an overlap as (gate, side) go from their first to their second levels."""
    return overlap_charge(part, gate[1], side[1]) - overlap_charge(part, gate[0], side[0])


def junction_step(part, area, perimeter, start, end):
    """Charge into a drain or source as it goes from start to end volts: C0 Vbi / (1 - p) ((1 + V/Vbi)^(1-p) - 1)
    for the bottom, the STI edge (the perimeter less the gate edge) and the gate edge."""
    values, total = part["values"], 0.0
    for name, size in (("bot", area), ("sti", max(perimeter - part["edge"], 0.0)), ("gat", part["edge"])):
        built_in, grading = values[f"vbir{name}"], values[f"p{name}"]
        charge = lambda volts: built_in / (1 - grading) * ((1 + frame(part, volts) / built_in) ** (1 - grading) - 1)
        total += part["copies"] * size * values[f"cjor{name}"] * (charge(end) - charge(start))
    return sign(part) * total


def passed(part, gate):
    """The level an NMOS passes with its gate at gate volts: gate - level = VFB + phiB + gamma sqrt(phiB + level)."""
    root = (-part["body"] + math.sqrt(part["body"] ** 2 + 4 * (gate - part["flat_band"]))) / 2
    return root * root - part["surface"]


def geometry(kind):
    """z1, z2 and wmin of the kit's device subcircuit."""
    text = (MODELS / "sg13g2_moslv_mod.lib").read_text()
    line = re.search(rf"^\.subckt sg13_lv_{kind} .*\n\+(.*)$", text, re.M)[1]
    return {key: float(value) for key, value in re.findall(r"(z1|z2|wmin)=(\S+)", line)}


def drawn(kind, width, fingers, side):
    """(area, perimeter) of a drain or source that the kit's subcircuit works out where none is given."""
    z1, z2, wmin = (geometry(kind)[key] for key in ("z1", "z2", "wmin"))
    finger = max(width / fingers, wmin)
    if fingers % 2:
        half = (fingers - 1) / 2
        return finger * (z1 + half * z2), 2 * (finger * (half + 1) + z1 + half * z2)
    if side == "drain":
        return finger * z2 / 2 * fingers, (finger + z2) * fingers
    return (finger * (2 * z1 + max(0, (fingers - 2) / 2) * z2),
            2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * z1 + max(fingers - 2, 0) / 2 * z2))


def inverter_gate(nmos, pmos, rail_low, rail_high, output):
    """Charge into the gate of an inverter whose input rises from 0 to SWING while its output goes from
    output[0] to output[1], each channel held at its own rail."""
    total = 0.0
    for part, rail in ((nmos, rail_low), (pmos, rail_high)):
        total += gate_step(part, 0.0, SWING, rail)
        total += overlap_step(part, (0.0, SWING), output) + overlap_step(part, (0.0, SWING), (rail, rail))
    return total


def hand_loads(form, wiring, junctions):
    """{(cell, pin): F} of three pins of the case netlists, worked out from the kit's cards. The physics
    changed with issue 17: a gate draws the charge of the surface-potential equation between its two
    levels, a net that an NMOS passes rises to VDD less its threshold, and every overlap and fringe is a
    capacitor between the gate and its side that counts by how far its ends move apart.

    The NMOS of the extracted case_pair (0.5 um, pre_layout = 0) has LE = 130 - 2 * 29.4 = 71.2 nm (lap),
    WE = 0.52 um (wot), a charge area of 0.51 um by 37.4 nm (dwq, dlq), VFB = -0.678 V, NEFF = 1.75e23 m-3,
    phiB = 0.858 V and gamma = 0.201 after the confinement shift, so 0.294 fF of channel, 0.161 fF of
    overlap and 0.098 fF of fringe on each side, and VT = 0.367 V with its source at VSS.

    case_pair P: the inverter's NMOS and PMOS gates rise from 0 to 1.2 V with their channels at VSS and
    VDD, and YB falls from 1.2 V to 0, so each gate-drain overlap sees 2.4 V and each gate-source one 1.2 V.
    In fC: NMOS gate 0.179, overlaps 0.589 and 0.310, PMOS gate 0.198, overlaps 0.636 and 0.345, and the
    wiring (0.21 + 0.08) * 1.2 + 0.042 * 2.4 = 0.449 (PB moves the other way), 2.705 fC in all, and the
    load is 2.705 / 1.2 = 2.254 fF, the fall being the rise's mirror. Before issue 17 the whole channel
    counted as W L Cox and the overlaps to a still YB, 3.831 fF; ngspice gives 2.155 fF.

    case_pass P: with S low P moves alone (X0's drain junction and overlap, its wiring); with S high P
    lifts Y through X0 to the level at which X0 stops, 0.763 V, and Y carries X0's and X1's sources, the
    inverter on Y (whose output Z falls) and 0.24 fF of wiring, and X0's inversion layer empties as its
    channel rises. The load is the mean of the two states.

    case_weights P: the gate of XB's NMOS inverts (channel at VSS), the NMOS between VDD and VDD and the
    PMOS between VSS and VSS only deplete, each with its two overlaps to a still side, and the wiring is
    0.15 fF. The NMOS over floating diffusions n1 and n2 lifts each of them until its junction holds the
    charge that its overlap gave it, to 0.831 V (extracted), short of the level at which the channel
    would invert (Q7 of doc/design_review.rst). With its diffusions held at VSS that gate would add 0.36 fF
    more; ngspice gives 1.944 fF for P against 1.998 fF here.
    """
    cdl = form == "cdl"
    pre_layout = 1 if cdl else 0
    loads = {}

    # case_pair P
    if cdl:
        nmos, pmos = device("nmos", 0.25e-6, 0.13e-6, 1, copies=2), device("pmos", 0.75e-6, 0.13e-6, 1, fingers=2)
    else:
        nmos, pmos = device("nmos", 0.5e-6, 0.13e-6, 0), device("pmos", 0.75e-6, 0.13e-6, 0)
    charge = inverter_gate(nmos, pmos, 0.0, SWING, (SWING, 0.0))
    charge += wiring * ((0.21e-15 + 0.08e-15) * SWING + 0.042e-15 * 2 * SWING)
    loads["case_pair", "P"] = charge / SWING

    # case_pass P
    width, fingers, copies = (0.4e-6, 2, 2) if cdl else (0.4e-6, 1, 1)
    switch = device("nmos", width, 0.13e-6, pre_layout, fingers, copies)
    given = {"drain": (58e-15, 0.98e-6), "source": (76e-15, 1.56e-6)} if cdl else \
        {"drain": (76e-15, 1.18e-6), "source": (76e-15, 1.18e-6)}
    sides = {side: given[side] if junctions else drawn("nmos", width, fingers, side) for side in given}
    wire = wiring * (0.18e-15 * SWING + 0.02e-15 * 2 * SWING)
    alone = junction_step(switch, *sides["drain"], 0.0, SWING) - overlap_step(switch, (0.0, 0.0), (0.0, SWING)) + wire
    level = passed(switch, SWING)
    lifted = junction_step(switch, *sides["drain"], 0.0, SWING) - overlap_step(switch, (SWING, SWING), (0.0, SWING))
    lifted += wire + 2 * junction_step(switch, *sides["source"], 0.0, level)
    lifted -= overlap_step(switch, (SWING, SWING), (0.0, level)) + overlap_step(switch, (0.0, 0.0), (0.0, level))
    lifted += intrinsic(switch, SWING, 0.0)[1] - intrinsic(switch, SWING, level)[1]
    small = device("nmos", 0.3e-6, 0.13e-6, pre_layout), device("pmos", 0.45e-6, 0.13e-6, pre_layout)
    for part, rail in zip(small, (0.0, SWING)):
        lifted += gate_step(part, 0.0, level, rail)
        lifted += overlap_step(part, (0.0, level), (SWING, 0.0)) + overlap_step(part, (0.0, level), (rail, rail))
    lifted += wiring * 0.24e-15 * level
    loads["case_pass", "P"] = (alone + lifted) / 2 / SWING

    # case_weights P
    nmos, pmos = device("nmos", 0.5e-6, 0.13e-6, pre_layout), device("pmos", 0.75e-6, 0.13e-6, pre_layout)
    charge = wiring * 0.15e-15 * SWING
    for part, channel, side in ((nmos, 0.0, 0.0), (nmos, SWING, SWING), (pmos, 0.0, 0.0)):
        charge += gate_step(part, 0.0, SWING, channel) + 2 * overlap_step(part, (0.0, SWING), (side, side))
    area, perimeter = (95e-15, 1.38e-6) if junctions else drawn("nmos", 0.5e-6, 1, "drain")
    floating = halve(lambda level: junction_step(nmos, area, perimeter, 0.0, level)
                     - overlap_step(nmos, (0.0, SWING), (0.0, level)))
    charge += gate_step(nmos, 0.0, SWING, 0.0, floating) + 2 * overlap_step(nmos, (0.0, SWING), (0.0, floating))
    loads["case_weights", "P"] = charge / SWING
    return loads


FORMS = [pytest.param(source, wiring, junctions, id=f"{source.suffix[1:]}-{'wired' if wiring else 'bare'}-"
                                                     f"{'ad' if junctions else 'no_ad'}")
         for source in (SPICE, CDL) for wiring in (True, False) for junctions in (True, False)]


@pytest.fixture(scope="module")
def base(tmp_path_factory, table):
    """The balanced case_pair of the extracted netlist, as the deck reports it."""
    found = result(tmp_path_factory.mktemp("base"), table, ["case_pair"])
    return pairs_of(found)["case_pair", "P", "PB"]


# balanced cells and the forms of a netlist

@pytest.mark.parametrize("source, wiring, junctions", FORMS)
def test_every_form_by_hand(tmp_path, table, source, wiring, junctions):
    netlist = bare(tmp_path, source, wiring, junctions)
    found = result(tmp_path, table, BALANCED, [netlist])
    assert found["findings"] == []
    rows = pairs_of(found)
    assert sorted(rows) == sorted((cell, *pair) for cell in BALANCED for pair in DUAL_RAIL[cell])
    for row in rows.values():
        assert row["ratio"] == 1.0 and row["true_F"] > 0 and row["measured"] is None
    for (cell, pin), farad in hand_loads(source.suffix[1:], wiring, junctions).items():
        assert rows[cell, pin, pin + "B"]["true_F"] == pytest.approx(farad, rel=1e-4, abs=0), (cell, pin)


def test_hand_figures_in_the_docstring():
    # the figures written out in hand_loads, so the arithmetic there stays honest
    nmos, pmos = device("nmos", 0.5e-6, 0.13e-6, 0), device("pmos", 0.75e-6, 0.13e-6, 0)
    assert nmos["flat_band"] == pytest.approx(-0.678, abs=5e-4) and nmos["surface"] == pytest.approx(0.858, abs=5e-4)
    assert nmos["doping"] == pytest.approx(1.75e23, rel=5e-3, abs=0) and nmos["body"] == pytest.approx(0.201, abs=5e-4)
    assert [round(nmos[key] * 1e15, 3) for key in ("channel", "overlap", "fringe")] == [0.294, 0.161, 0.098]
    threshold = nmos["flat_band"] + nmos["surface"] + nmos["body"] * math.sqrt(nmos["surface"])
    assert threshold == pytest.approx(0.367, abs=5e-4)
    parts = [gate_step(nmos, 0.0, SWING, 0.0), overlap_step(nmos, (0.0, SWING), (SWING, 0.0)),
             overlap_step(nmos, (0.0, SWING), (0.0, 0.0)), gate_step(pmos, 0.0, SWING, SWING),
             overlap_step(pmos, (0.0, SWING), (SWING, 0.0)), overlap_step(pmos, (0.0, SWING), (SWING, SWING))]
    assert [round(part * 1e15, 3) for part in parts] == [0.179, 0.589, 0.310, 0.198, 0.636, 0.345]
    assert hand_loads("spice", True, True)["case_pair", "P"] == pytest.approx(2.254e-15, rel=1e-3, abs=0)


def test_wiring_is_the_only_difference(tmp_path, table):
    wired = pairs_of(result(tmp_path / "wired", table, BALANCED, [SPICE]))
    drawn_only = pairs_of(result(tmp_path / "bare", table, BALANCED, [bare(tmp_path, SPICE, False, True)]))
    # P carries 0.21 + 0.08 fF and twice the 0.042 fF to PB, which its pair swings the other way; Y carries
    # 0.15 fF and the 0.03 fF to YB once, an output's complement being still in the small-signal measurement
    for key, farad in ((("case_pair", "P", "PB"), 0.374e-15), (("case_pair", "Y", "YB"), 0.18e-15)):
        for side in ("true_F", "complement_F"):
            assert wired[key][side] - drawn_only[key][side] == pytest.approx(farad, rel=1e-9, abs=0)


def test_wiring_to_the_complement_counts_twice(tmp_path, table, base):
    netlist = netlist_copy(tmp_path, SPICE, "case_pair", ["Cw8 P PB 1e-16"])
    row = pairs_of(result(tmp_path, table, ["case_pair"], [netlist]))["case_pair", "P", "PB"]
    assert row["true_F"] - base["true_F"] == pytest.approx(2e-16, rel=1e-9, abs=0)
    assert row["complement_F"] - base["complement_F"] == pytest.approx(2e-16, rel=1e-9, abs=0)


@pytest.mark.parametrize("other, times", [("YB", 2), ("Y", 0), ("VDD", 1)])
def test_wiring_counts_by_how_far_its_ends_move_apart(tmp_path, table, base, other, times):
    # YB, P's own inverter output, falls as P rises, Y rises with it and VDD stays (Q4 of doc/design_review.rst)
    netlist = netlist_copy(tmp_path, SPICE, "case_pair", [f"Cw8 P {other} 1e-16"])
    row = pairs_of(result(tmp_path, table, ["case_pair"], [netlist]))["case_pair", "P", "PB"]
    assert row["true_F"] - base["true_F"] == pytest.approx(times * 1e-16, rel=1e-6, abs=1e-24)


# one capacitor step either side of the ratio, the heavier side on each pin in turn

def extra_wiring(base, over):
    """A capacitor of whole steps that puts the ratio one step under or over the limit."""
    steps = math.ceil((LIMIT - 1) * base["true_F"] / STEP) - (0 if over else 1)
    return steps, (base["true_F"] + steps * STEP) / base["true_F"]


@pytest.mark.parametrize("heavier", ["P", "PB"])
@pytest.mark.parametrize("over", [False, True], ids=["under", "over"])
def test_ratio_one_step_from_the_limit(tmp_path, table, base, heavier, over):
    assert base["true_F"] == base["complement_F"]
    steps, ratio = extra_wiring(base, over)
    assert (ratio > LIMIT) == over and abs(ratio - LIMIT) < STEP / base["true_F"]
    netlist = netlist_copy(tmp_path, SPICE, "case_pair", [f"Cw8 {heavier} VSS {steps}e-18"])
    found = result(tmp_path, table, ["case_pair"], [netlist])
    row = pairs_of(found)["case_pair", "P", "PB"]
    assert row["ratio"] == round(ratio, 4)
    assert row["true_F" if heavier == "P" else "complement_F"] == pytest.approx(base["true_F"] + steps * STEP,
                                                                                rel=1e-9, abs=0)
    assert row["complement_F" if heavier == "P" else "true_F"] == pytest.approx(base["true_F"], rel=1e-9, abs=0)
    if over:
        assert summary(found) == [("case_pair", "pair_load", round(ratio, 6), LIMIT)]
        assert f"{heavier} is {ratio:.4f} times" in found["findings"][0]["text"]
    else:
        assert found["findings"] == []
    assert pairs_of(found)["case_pair", "Y", "YB"]["ratio"] == 1.0


# pins of the pairs

PIN_CASES = {
    "case_misnamed": [("pair_pins", "the LEF has no pin AB"), ("pair_pins", "the netlist has no pin AB")],
    "case_unlisted_b": [("pair_unlisted", "P and PB look like a pair")],
    "case_unlisted_n": [("pair_unlisted", "P and P_N look like a pair")],
    "case_no_entry": [("pair_entry", "case_no_entry has no entry")],
    "case_lef_short": [("pair_pins", "the LEF has no pin SB")],
    "case_netlist_short": [("pair_pins", "the netlist has no pin SB")],
    "case_no_netlist": [("pair_pins", "no netlist holds a subcircuit case_no_netlist")],
}


@pytest.mark.parametrize("source", [SPICE, CDL], ids=["spice", "cdl"])
@pytest.mark.parametrize("cell", PIN_CASES)
def test_pins_of_the_pairs(tmp_path, table, source, cell):
    found = result(tmp_path, table, [cell], [source])
    assert sorted((item["rule"], item["cell"]) for item in found["findings"]) == \
        sorted((rule, cell) for rule, _ in PIN_CASES[cell])
    for rule, words in PIN_CASES[cell]:
        assert sum(words in item["text"] for item in found["findings"] if item["rule"] == rule) == 1, words
    assert found["pairs"] == []


def test_every_case_in_one_run(tmp_path, table):
    found = result(tmp_path, table, CELLS, [SPICE])
    assert sorted(found["cells"]) == sorted(CELLS)
    assert sorted((item["cell"], item["rule"]) for item in found["findings"]) == \
        sorted((cell, rule) for cell, cases in PIN_CASES.items() for rule, _ in cases)
    assert len(found["pairs"]) == 6


# inputs that stop the deck

def broken_netlist(folder, kind):
    path = folder / "broken.spice"
    if kind == "missing":
        return path
    text = {"empty": "",
            "truncated": SPICE.read_text()[:SPICE.read_text().index("Cw0 P VSS")],
            "prose": "These are the case cells, see the extracted netlists.\n",
            "width": SPICE.read_text().replace("w=0.5u", "w=wide", 1),
            "terminals": SPICE.read_text().replace("X0 YB P VSS VSS", "X0 YB P VSS", 1)}[kind]
    path.write_text(text)
    return path


def broken_lef(folder, kind):
    path = folder / "broken.lef"
    good = lef(folder / "good.lef", ["case_pair"]).read_text()
    if kind == "missing":
        return path
    text = {"empty": "",
            "prose": "The case cells are four sites wide.\n",
            "truncated": good[:good.index("END case_pair")],
            "size": good.replace("SIZE 2.40 BY 4.62 ;", "SIZE 2.40 ;")}[kind]
    path.write_text(text)
    return path


@pytest.mark.parametrize("kind", ["missing", "empty", "truncated", "prose", "width", "terminals"])
def test_unreadable_netlist_stops(tmp_path, table, kind):
    path = broken_netlist(tmp_path, kind)
    run, report = deck(tmp_path, table, ["case_pair"], [SPICE, path])
    assert run.returncode == 2 and str(path) in run.stderr, run.stderr
    assert not report.exists()


@pytest.mark.parametrize("kind", ["missing", "empty", "prose", "truncated", "size"])
def test_unreadable_lef_stops(tmp_path, table, kind):
    path = broken_lef(tmp_path, kind)
    run, report = deck(tmp_path, table, lef_files=[path])
    assert run.returncode == 2 and str(path) in run.stderr, run.stderr
    assert not report.exists()


def test_rule_table_without_pairing_limits_stops(tmp_path, table):
    text = table.read_text()
    start = text.index("[profile.frill.pairing]")
    end = text.index("\n[", start + 1)
    path = tmp_path / "no_pairing.toml"
    path.write_text(text[:start] + text[end + 1:])
    run, report = deck(tmp_path, path, ["case_pair"])
    assert run.returncode == 2 and str(path) in run.stderr and "pairing" in run.stderr, run.stderr
    assert not report.exists()


# the loads that ngspice measured

def measured_rows(rows, scale=None):
    scale = scale or {}
    found = {}
    for (cell, true, complement), row in rows.items():
        found[cell, true] = row["true_F"] * scale.get(true, 1.0)
        found[cell, complement] = row["complement_F"] * scale.get(complement, 1.0)
    return found


@pytest.fixture(scope="module")
def balanced_rows(tmp_path_factory, table):
    return pairs_of(result(tmp_path_factory.mktemp("balanced"), table, ["case_pair"]))


def test_measured_loads_that_agree(tmp_path, table, balanced_rows):
    measured = loads_json(tmp_path / "loads.json", measured_rows(balanced_rows))
    found = result(tmp_path, table, ["case_pair"], measured=measured)
    assert found["findings"] == []
    row = pairs_of(found)["case_pair", "P", "PB"]
    assert row["measured"] == {"true_F": row["true_F"], "complement_F": row["complement_F"], "ratio": 1.0}
    assert str(measured) in found["notes"][0]
    assert "| `case_pair` | P/PB |" in (tmp_path / "report" / "pairing.md").read_text()


@pytest.mark.parametrize("heavier", ["P", "PB"])
def test_ngspice_over_the_ratio_where_the_deck_is_not(tmp_path, table, balanced_rows, heavier):
    measured = loads_json(tmp_path / "loads.json", measured_rows(balanced_rows, {heavier: 1.2}))
    found = result(tmp_path, table, ["case_pair"], measured=measured)
    assert summary(found) == [("case_pair", "pair_agreement", 1.2, LIMIT)]
    assert "ngspice gives a ratio of 1.200" in found["findings"][0]["text"]


@pytest.mark.parametrize("heavier", ["P", "PB"])
def test_deck_over_the_ratio_where_ngspice_is_not(tmp_path, table, base, balanced_rows, heavier):
    steps, ratio = extra_wiring(base, over=True)
    netlist = netlist_copy(tmp_path, SPICE, "case_pair", [f"Cw8 {heavier} VSS {steps}e-18"])
    measured = loads_json(tmp_path / "loads.json", measured_rows(balanced_rows))
    found = result(tmp_path, table, ["case_pair"], [netlist], measured=measured)
    assert summary(found) == sorted([("case_pair", "pair_agreement", 1.0, LIMIT),
                                     ("case_pair", "pair_load", round(ratio, 6), LIMIT)])


@pytest.mark.parametrize("share, outside", [(0.24, False), (0.26, True), (-0.24, False), (-0.26, True),
                                            (1.0, True), (-0.5, True)])
def test_band_both_ways(tmp_path, table, balanced_rows, share, outside):
    # the deck's load is 1 + share times the ngspice figure, on both pins of Y/YB
    rows = measured_rows(balanced_rows, {"Y": 1 / (1 + share), "YB": 1 / (1 + share)})
    found = result(tmp_path, table, ["case_pair"], measured=loads_json(tmp_path / "loads.json", rows))
    expected = [("case_pair", "pair_agreement", round(share, 4), BAND)] * 2 if outside else []
    assert summary(found) == expected


def test_one_load_outside_the_band(tmp_path, table, balanced_rows):
    # ngspice puts YB at 1.5 times the deck's load: off the band, and a ratio of 1.5 too
    rows = measured_rows(balanced_rows, {"YB": 1.5})
    found = result(tmp_path, table, ["case_pair"], measured=loads_json(tmp_path / "loads.json", rows))
    assert summary(found) == sorted([("case_pair", "pair_agreement", 1.5, LIMIT),
                                     ("case_pair", "pair_agreement", round(1 / 1.5 - 1, 4), BAND)])
    assert any(item["text"].startswith("YB: the deck's") for item in found["findings"])


@pytest.mark.parametrize("kind", ["prose", "no loads", "no farad", "farad in words", "pin left out", "zero load"])
def test_unreadable_measured_loads_stop(tmp_path, table, balanced_rows, kind):
    rows = [{"cell": cell, "pin": pin, "farad": farad} for (cell, pin), farad in measured_rows(balanced_rows).items()]
    if kind == "no farad":
        del rows[0]["farad"]
    elif kind == "farad in words":
        rows[0]["farad"] = "about two femtofarad"
    elif kind == "pin left out":
        rows = rows[1:]
    elif kind == "zero load":
        rows[0]["farad"] = 0.0
    text = {"prose": "ngspice did not converge\n", "no loads": json.dumps({"corner": "tt"})}.get(
        kind, json.dumps({"corner": "tt", "loads": rows}))
    path = tmp_path / "loads.json"
    path.write_text(text)
    run, report = deck(tmp_path, table, ["case_pair"], measured=path)
    assert run.returncode == 2, run.stdout + run.stderr
    assert not report.exists()


# one device's threshold and gate charge, by hand and in ngspice

@pytest.fixture(scope="module")
def kit():
    return pairing.kit_models(rules.load())


def deck_device(kit, kind, width, pre_layout, fingers=1, copies=1):
    params = {"w": width, "l": 0.13e-6, "pre_layout": pre_layout, "ng": fingers, "m": copies}
    return models.physics(kit[f"sg13_lv_{kind}"], netlist.Device("X0", f"sg13_lv_{kind}", "d", "g", "s", "b", params))


@pytest.mark.parametrize("kind, width, pre_layout, fingers, copies", [
    ("nmos", 0.4e-6, 0, 1, 1), ("pmos", 0.45e-6, 0, 1, 1), ("nmos", 0.25e-6, 1, 1, 2), ("pmos", 0.75e-6, 1, 2, 1)])
def test_device_by_hand(kit, kind, width, pre_layout, fingers, copies):
    """The XOR3's pass NMOS (0.4 um, extracted): VT = -0.661 + 0.843 + 0.202 sqrt(0.843 + Vsb), 0.367 V at
    VSS and 0.424 V with the source at 0.6 V, so a gate at 1.2 V passes a high up to 0.763 V. Over a gate
    swing from 0 to 1.2 V it draws 0.144 fC into its channel region with the channel at VSS and 0.022 fC
    with the channel held at 1.2 V (depletion alone), 0.641 and 0.468 fC with its overlaps and fringe.
    The output inverter's PMOS (0.45 um): VT = 0.330 V, and 0.529 fC with its channel at VDD."""
    hand = device(kind, width, 0.13e-6, pre_layout, fingers, copies)
    physics = deck_device(kit, kind, width, pre_layout, fingers, copies)
    for key, value in (("flat_band", physics.flat_band), ("surface", physics.surface), ("body", physics.body),
                       ("channel", physics.channel), ("overlap", physics.overlap), ("fringe", physics.fringe)):
        # the pocket implant, left out by hand, moves phiB and gamma by about 1e-6
        assert value == pytest.approx(hand[key], rel=1e-5, abs=0), key
    for source in (0.0, 0.6):
        threshold = hand["flat_band"] + hand["surface"] + hand["body"] * math.sqrt(hand["surface"] + source)
        assert models.threshold(physics, source) == pytest.approx(threshold, rel=1e-5, abs=0)
    bulk = hand["bulk"]
    for channel in (0.0, SWING):
        by_hand = gate_step(hand, 0.0, SWING, channel) + 2 * overlap_step(hand, (0.0, SWING), (channel, channel))
        found = (models.gate_charge(physics, SWING, channel, bulk) - models.gate_charge(physics, 0.0, channel, bulk)
                 + 2 * (models.overlap_charge(physics, SWING, channel) - models.overlap_charge(physics, 0.0, channel)))
        assert found == pytest.approx(by_hand, rel=1e-5, abs=0), channel
    if (kind, width, pre_layout) == ("nmos", 0.4e-6, 0):
        assert models.threshold(physics, 0.0) == pytest.approx(0.3665, abs=1e-4)
        assert models.threshold(physics, 0.6) == pytest.approx(0.4237, abs=1e-4)
        assert models.passed(physics, SWING) == pytest.approx(0.7629, abs=1e-4)
        assert gate_step(hand, 0.0, SWING, 0.0) == pytest.approx(0.1438e-15, rel=1e-3, abs=0)
        assert gate_step(hand, 0.0, SWING, SWING) == pytest.approx(0.0223e-15, rel=1e-2, abs=0)
    if (kind, width, pre_layout) == ("pmos", 0.45e-6, 0):
        assert models.threshold(physics, 0.0) == pytest.approx(0.3297, abs=1e-4)


GATE_CASES = [("nmos", 0.4, 1, 0.0), ("nmos", 0.4, 1, 1.2), ("nmos", 1.0, 2, 0.0), ("pmos", 0.45, 1, 1.2),
              ("pmos", 0.45, 1, 0.0), ("pmos", 1.0, 2, 1.2)]


def test_device_against_ngspice(kit, tmp_path):
    # a second simulation: each gate ramps from 0 to 1.2 V with its drain and source held, and the charge
    # its source gives is integrated; then an NMOS passes a high and a PMOS a low into 2 fF for 2 ns
    corner, spice_kit = pin_load.typical()
    lines = ["* pairing deck devices", f".lib {spice_kit.ngspice / 'models' / spice.MODELS} mos_tt",
             f".temp {corner.temp:g}", ".option method=gear"]
    for index, (kind, width, fingers, held) in enumerate(GATE_CASES):
        bulk = 0 if kind == "nmos" else SWING
        lines += [f"vg{index} g{index} 0 pwl(0 0 0.1n 0 1.1n {SWING} 3n {SWING})", f"vs{index} s{index} 0 {held}",
                  f"x{index} s{index} g{index} s{index} {'0' if bulk == 0 else 'vdd'} sg13_lv_{kind} w={width}u "
                  f"l=0.13u ng={fingers} pre_layout=0"]
    lines += ["vdd vdd 0 1.2", "vhigh high 0 pwl(0 0 0.1n 0 0.133n 1.2)", "vlow low 0 pwl(0 1.2 0.1n 1.2 0.133n 0)",
              "xn high vdd up 0 sg13_lv_nmos w=0.4u l=0.13u pre_layout=0", "cup up 0 2f",
              "xp low 0 down vdd sg13_lv_pmos w=0.4u l=0.13u pre_layout=0", "cdown down 0 2f", ".ic v(down)=1.2",
              ".control", "set num_threads=1", "tran 2p 3n"]
    for index in range(len(GATE_CASES)):
        lines += [f"let q{index} = integ(-i(vg{index}))", f"meas tran gate{index} find q{index} at=2.99n"]
    lines += ["meas tran up find v(up) at=2.1n", "meas tran down find v(down) at=2.1n", ".endc", ".end", ""]
    folder = spice.run("devices", tmp_path / "devices", "\n".join(lines), spice_kit)
    printed = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", (folder / "ngspice.log").read_text(), re.M))
    for index, (kind, width, fingers, held) in enumerate(GATE_CASES):
        physics = deck_device(kit, kind, width * 1e-6, 0, fingers)
        bulk = 0.0 if kind == "nmos" else SWING
        charge = (models.gate_charge(physics, SWING, held, bulk) - models.gate_charge(physics, 0.0, held, bulk)
                  + 2 * (models.overlap_charge(physics, SWING, held) - models.overlap_charge(physics, 0.0, held)))
        # 1.7 to 2.2 times the ngspice figure before issue 17, within 10% since
        assert charge == pytest.approx(float(printed[f"gate{index}"]), rel=0.10, abs=0), GATE_CASES[index]
    nmos, pmos = deck_device(kit, "nmos", 0.4e-6, 0), deck_device(kit, "pmos", 0.4e-6, 0)
    assert models.passed(nmos, SWING) == pytest.approx(float(printed["up"]), abs=0.05)
    assert SWING - models.passed(pmos, SWING) == pytest.approx(float(printed["down"]), abs=0.05)


# levels of passed nets, and picks made in either order

def case_cell(kit, name, source=INTERNAL):
    """The deck's model of one case cell, its pin directions from CELLS or from its *.PININFO line."""
    library = netlist.read([source], set(kit))
    cell = library[name]
    if name in CELLS:
        inputs_, outputs = CELLS[name]
    else:
        inputs_ = [pin for pin, kind in cell.directions.items() if kind == "I"]
        outputs = [pin for pin, kind in cell.directions.items() if kind == "O"]
    directions = {pin: "INPUT" for pin in inputs_} | {pin: "OUTPUT" for pin in outputs}
    macro = qa_inputs.Macro(1.0, 4.62, set(directions), directions)
    return pairing.Cell(cell, library, kit, macro, SWING, *pairing.rails(rules.load()))


def with_directions(folder):
    """A copy of the extracted case netlist with the *.PININFO line that the ngspice run needs."""
    text = SPICE.read_text()
    for name, (inputs_, outputs) in CELLS.items():
        pins = " ".join([f"{pin}:I" for pin in inputs_] + [f"{pin}:O" for pin in outputs] + ["VDD:B", "VSS:B"])
        text = re.sub(rf"^(\.subckt {name} .*)$", rf"\1\n*.PININFO {pins}", text, flags=re.M)
    path = folder / "cells_with_directions.spice"
    path.write_text(text)
    return path


def test_passed_levels(kit):
    # Y rises only to VDD less the NMOS threshold at Y's own level, falls only to the PMOS threshold above
    # VSS, and reaches both rails through a transmission gate
    nmos, pmos = deck_device(kit, "nmos", 0.4e-6, 0), deck_device(kit, "pmos", 0.4e-6, 0)
    cell = case_cell(kit, "case_pass", SPICE)
    high = cell.settle({"P": 1, "PB": 0, "S": 1, "SB": 0})[1]
    assert high["Y"] == pytest.approx(passed(device("nmos", 0.4e-6, 0.13e-6, 0), SWING), rel=1e-5, abs=0)
    assert high["Y"] == pytest.approx(models.passed(nmos, SWING), rel=1e-12, abs=0) and high["Z"] == 0.0
    assert cell.settle({"P": 0, "PB": 1, "S": 1, "SB": 0})[1]["Y"] == 0.0
    cell = case_cell(kit, "case_ppass")
    low = cell.settle({"P": 0, "PB": 1, "S": 1, "SB": 0})[1]
    assert low["Y"] == pytest.approx(SWING - models.passed(pmos, SWING), rel=1e-12, abs=0)
    assert low["Y"] == pytest.approx(0.415, abs=5e-3) and low["Z"] == SWING
    assert cell.settle({"P": 1, "PB": 0, "S": 1, "SB": 0})[1]["Y"] == SWING
    cell = case_cell(kit, "case_tgate")
    assert cell.settle({"P": 1, "PB": 0, "S": 1, "SB": 0})[1]["Y"] == SWING
    assert cell.settle({"P": 0, "PB": 1, "S": 1, "SB": 0})[1]["Y"] == 0.0


def reversed_cell(folder, source, name):
    """A copy of one case with its device lines in the other order and every drain and source swapped."""
    body = re.search(rf"^\.subckt {name} .*?^\.ends", source.read_text(), re.M | re.S | re.I)[0]
    lines = body.splitlines()
    devices = [line for line in lines if re.match(r"^X\d", line)]
    first = lines.index(devices[0])
    swapped = [re.sub(r"^(\S+) (\S+) (\S+) (\S+)", r"\1 \4 \3 \2", line) for line in reversed(devices)]
    path = folder / f"{name}.spice"
    path.write_text("\n".join(lines[:first] + swapped + [line for line in lines[first:] if line not in devices]) + "\n")
    return path


@pytest.mark.parametrize("name, source, pins, groups", [
    ("case_tgate", INTERNAL, ("P", "Y"), [("P", "PB"), ("S", "SB")]),
    ("case_pass", SPICE, ("P", "Y"), [("P", "PB"), ("S", "SB")]),
    ("case_carry", INTERNAL, ("A", "C", "CO"), [("A", "AB"), ("B", "BB"), ("C", "CB")])])
def test_either_order_of_devices_and_sides(kit, tmp_path, name, source, pins, groups):
    # the higher of two passed levels, and the lower side of a channel, are picked whatever the order
    cells = case_cell(kit, name, source), case_cell(kit, name, reversed_cell(tmp_path, source, name))
    for pin in pins:
        own = next((group for group in groups if pin in group), (pin,))
        for state in pairing.states([group for group in groups if pin not in group]):
            if pin in cells[0].inputs:
                first, second = (pairing.input_load(cell, pin, own, state) for cell in cells)
            else:
                first, second = (pairing.output_load(cell, pin, state) for cell in cells)
            assert first > 0 and second == pytest.approx(first, rel=1e-9, abs=0), (pin, state)


# channels gated by nets made inside the cell (Q5 of doc/design_review.rst)

def test_select_made_inside_the_cell(kit, tmp_path, table):
    # PB reaches m through X1, gated by the inverter's output sn. Before issue 17 such a channel never
    # turned on: PB carried its own net alone, P 4.57 times as much, and pair_load fired.
    cell = case_cell(kit, "case_select")
    low, high = ({"S": level} for level in (0, 1))
    assert pairing.input_load(cell, "P", ("P", "PB"), high) == pytest.approx(
        pairing.input_load(cell, "PB", ("P", "PB"), low), rel=1e-9, abs=0)
    assert pairing.input_load(cell, "PB", ("P", "PB"), low) > 3 * pairing.input_load(cell, "PB", ("P", "PB"), high)
    found = result(tmp_path, table, ["case_select", "case_carry"], [INTERNAL])
    assert found["findings"] == []
    assert pairs_of(found)["case_select", "P", "PB"]["ratio"] == 1.0


def test_carry_passes_through_its_select(kit):
    # C reaches y through X6, gated by s = A ^ B, in the two states where A and B differ
    cell = case_cell(kit, "case_carry")
    figures = {(state["A"], state["B"]): pairing.input_load(cell, "C", ("C", "CB"), state)
               for state in pairing.states([("A", "AB"), ("B", "BB")])}
    assert figures[0, 1] == pytest.approx(figures[1, 0], rel=1e-9, abs=0)
    assert figures[0, 0] == pytest.approx(figures[1, 1], rel=1e-9, abs=0)
    assert figures[0, 1] > 3 * figures[0, 0]


# pin loads of the cases against ngspice

def test_loads_against_ngspice(tmp_path, table):
    folder = tmp_path / "netlists"
    folder.mkdir()
    for name in ("case_pair", "case_weights"):
        (folder / f"{name}.spice").write_text(with_directions(tmp_path).read_text())
    for name in ("case_select", "case_carry"):
        (folder / f"{name}.spice").write_text(INTERNAL.read_text())
    cells = ["case_pair", "case_weights", "case_select", "case_carry"]
    out = tmp_path / "loads.json"
    assert pin_load.main(["--profile", "frill", "--rules", str(table), "--netlists", str(folder), "--cells", *cells,
                          "--out", str(out), "--jobs", "2", "--build", str(tmp_path / "runs")]) == 0
    found = result(tmp_path, table, cells, [SPICE, INTERNAL], measured=out)
    assert found["findings"] == []
    measured = pairing.measured_loads(out)
    for row in found["pairs"]:
        for side, pin in (("true_F", row["true"]), ("complement_F", row["complement"])):
            # the deck's load within the band of ngspice's; the loads of the old deck lay 74% under (C of the
            # carry) to 78% over (P of case_pair)
            assert row[side] == pytest.approx(measured[row["cell"], pin], rel=BAND, abs=0), (row["cell"], pin)

# model files that stop the deck

def model_copy(folder, kind):
    """The kit's MOS corner file and the two files that it includes, one of them broken."""
    for name in ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib"):
        (folder / name).write_text((MODELS / name).read_text())
    cards = folder / "sg13g2_moslv_parm.lib"
    text = cards.read_text()
    nmos = text.index(".model sg13g2_lv_nmos_psp ")
    head, card = text[:nmos], text[nmos:]
    if kind == "no nsubo":
        card = re.sub(r"\bnsubo\s*=\s*\S+", "", card, count=1)
    elif kind == "garbled vfbo":
        card = card.replace("'-0.94312*sg13g2_lv_nmos_vfbo'", "'-0.94312*'", 1)
    elif kind == "other scaling":
        card = re.sub(r"\bswgeo\s*=\s*1\.0", "swgeo = 0.0", card, count=1)
    elif kind == "no parameter file":
        cards.unlink()
        return folder / "cornerMOSlv.lib", cards
    elif kind == "no corner file":
        (folder / "cornerMOSlv.lib").unlink()
        return folder / "cornerMOSlv.lib", folder / "cornerMOSlv.lib"
    cards.write_text(head + card)
    return folder / "cornerMOSlv.lib", cards


@pytest.mark.parametrize("kind", ["no nsubo", "garbled vfbo", "other scaling", "no parameter file", "no corner file"])
def test_unreadable_model_files_stop(tmp_path, table, kind):
    corner, named = model_copy(tmp_path, kind)
    old = 'models = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"'
    text = table.read_text()
    assert old in text
    rules_file = tmp_path / "models.toml"
    rules_file.write_text(text.replace(old, f'models = "{corner}"'))
    run, report = deck(tmp_path / "run", rules_file, ["case_pair"])
    assert run.returncode == 2 and str(named) in run.stderr, run.stderr
    assert not report.exists()


# the reason given for each rule

def test_every_rule_of_a_profile_has_a_reason():
    known = {rule for deck in report.REASONS.values() for rule in deck}
    for profile, data in tomllib.loads(rules.DEFAULT.read_text())["profile"].items():
        assert set(data.get("reasons", {})) <= known, profile
    for deck, reasons in report.REASONS.items():
        for rule, text in reasons.items():
            assert text.endswith(".") and len(text.split()) >= 8, (deck, rule)


def test_findings_carry_their_reason(tmp_path, table):
    found = result(tmp_path, table, CELLS, [SPICE])
    page = (tmp_path / "report" / "pairing.md").read_text()
    for rule in {item["rule"] for item in found["findings"]}:
        assert f"| {rule} |" in page and report.REASONS["pairing"][rule] in page, rule
    assert "not explained" not in page


def test_a_profile_reason_follows_the_rule_reason():
    text = report.reason("template", "psd", {"psd": "The kit's buffers end pSD 0.09 um past the edge."})
    assert text == report.REASONS["template"]["psd"] + " The kit's buffers end pSD 0.09 um past the edge."


def test_a_rule_without_a_reason_stops_the_report(tmp_path):
    made_up = Finding("pair_colour", "case_pair", 0.0, 0.0, None, None, "", "P is red")
    with pytest.raises(QAError, match="pair_colour"):
        report.write(tmp_path / "report", "pairing", "frill", ["case_pair"], [made_up], "python -m frill.qa pairing")
    assert not (tmp_path / "report").exists()


# the library's own cells and the kit

def test_library_pairs(tmp_path, template):
    netlists = sorted((ROOT / "build" / "extracted").glob("*.spice"))
    library = ROOT / "build" / "lef" / "frill.lef"
    gds = sorted((ROOT / "build" / "gds").glob("*.gds"))
    assert netlists and gds and library.is_file(), \
        "build/extracted/*.spice, build/gds/*.gds and build/lef/frill.lef are not built (make layout views extract)"
    run, report = deck(tmp_path, rules.DEFAULT, netlists=netlists, lef_files=[library], gds=gds)
    assert run.returncode in (0, 1), run.stderr
    found = json.loads((report / "pairing.json").read_text())
    assert sorted(found["cells"]) == sorted(template["dual_rail"])
    # the XOR3 is being rebalanced, so its verdicts are not asserted here
    assert {item["rule"] for item in found["findings"]} <= {"pair_load"}
    rows = pairs_of(found)
    assert sorted(rows) == sorted((cell, true, complement) for cell, pairs in template["dual_rail"].items()
                                  for true, complement in pairs)
    for row in rows.values():
        loads = row["true_F"], row["complement_F"]
        assert min(loads) > 0 and row["ratio"] == round(max(loads) / min(loads), 4)
    assert (report / "pairing.lyrdb").is_file()
    for item in found["findings"]:
        assert (item["x"], item["y"]) != (0.0, 0.0), item


def test_kit_pairs(tmp_path):
    run, report = deck(tmp_path, rules.DEFAULT, profile="sg13g2_stdcell",
                       netlists=[STDCELL / "cdl" / "sg13g2_stdcell.cdl"],
                       lef_files=[STDCELL / "lef" / "sg13g2_stdcell.lef"])
    assert run.returncode in (0, 1), run.stderr
    found = json.loads((report / "pairing.json").read_text())
    assert len(found["cells"]) == 84
    listed = tomllib.loads(rules.DEFAULT.read_text())["profile"]["sg13g2_stdcell"]["dual_rail"]
    expected = sorted((cell, *pair) for cell, pairs in listed.items() for pair in pairs)
    assert ["Q", "Q_N"] in listed["sg13g2_dfrbp_1"] and sorted(pairs_of(found)) == expected
    assert not (report / "pairing.lyrdb").exists()


# cases that showed the deck wrong, fixed since

def test_equal_figures_just_over_the_limit_agree(tmp_path, table, base):
    # 0.1 + 2.5e-5 of the load: a ratio of 1.100025, over the limit before rounding and not after
    farad = (LIMIT - 1 + 2.5e-5) * base["true_F"]
    netlist = netlist_copy(tmp_path, SPICE, "case_pair", [f"Cw8 P VSS {farad:.9e}"])
    rows = pairs_of(result(tmp_path / "first", table, ["case_pair"], [netlist]))
    measured = loads_json(tmp_path / "loads.json", measured_rows(rows))
    found = result(tmp_path / "second", table, ["case_pair"], [netlist], measured=measured)
    assert [item["rule"] for item in found["findings"]] == ["pair_load"]


def test_wiring_inside_a_pass_tree_counts_at_most_once(tmp_path, table):
    before = pairs_of(result(tmp_path / "before", table, ["case_pass"]))["case_pass", "P", "PB"]
    netlist = netlist_copy(tmp_path, SPICE, "case_pass", ["Cw7 P Y 1e-16"])
    after = pairs_of(result(tmp_path / "after", table, ["case_pass"], [netlist]))["case_pass", "P", "PB"]
    # With S high both ends move together and the capacitor holds no charge. With S low Y follows PB,
    # the other way, so it counts twice. Once on the mean, and never more.
    assert after["true_F"] - before["true_F"] <= 1e-16 * (1 + 1e-9)


def test_negative_measured_load_stops(tmp_path, table, balanced_rows):
    rows = measured_rows(balanced_rows)
    rows = {key: -farad for key, farad in rows.items()}
    run, report = deck(tmp_path, table, ["case_pair"], measured=loads_json(tmp_path / "loads.json", rows))
    assert run.returncode == 2, run.stdout


# supplies named otherwise, body pins, and sizes under a scale

SUPPLIES = 'power = ["VDD"]\nground = ["VSS"]\nbody = []\n'
RENAMED = {"VDD": "VPWR", "VSS": "VGND"}
SCALED = CASES / "pairing" / "cells_scaled.cdl"
ALL_CELLS = CELLS | INTERNAL_CELLS


def profile_copy(folder, table, power="VDD", ground="VSS", body=()):
    text = table.read_text()
    assert SUPPLIES in text
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "template.toml"
    path.write_text(text.replace(SUPPLIES, f'power = ["{power}"]\nground = ["{ground}"]\nbody = '
                                           f'{json.dumps(list(body))}\n'))
    return path


def renamed(folder, source, names):
    """A copy of a case netlist with its supply nets named otherwise."""
    text = source.read_text()
    for old, new in names.items():
        text = re.sub(rf"\b{old}\b", new, text)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / source.name
    path.write_text(text)
    return path


def with_body_ports(folder, source, pmos="VPB", nmos="VNB"):
    """A copy of a case netlist in which the bulk of every PMOS is the port pmos and of every NMOS the
    port nmos, instead of the supplies."""
    lines = []
    for line in source.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            line += " " + " ".join(dict.fromkeys((pmos, nmos)))
        elif len(words) > 5 and words[0][0] in "XM" and words[5] in ("sg13_lv_pmos", "sg13_lv_nmos"):
            words[4] = pmos if words[5] == "sg13_lv_pmos" else nmos
            line = " ".join(words)
        lines.append(line)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / source.name
    path.write_text("\n".join(lines) + "\n")
    return path


def assert_same(first, second, names=None):
    """The same findings, their texts read with the supplies named back, and the same loads."""
    def records(found):
        items = []
        for item in found["findings"]:
            text = item["text"]
            for old, new in (names or {}).items():
                text = text.replace(new, old)
            items.append((item["cell"], item["rule"], item["value"], item["limit"], item.get("pin"), text))
        return sorted(items, key=str)

    assert records(first) == records(second)
    rows, others = pairs_of(first), pairs_of(second)
    assert sorted(rows) == sorted(others)
    for key, row in rows.items():
        for side in ("true_F", "complement_F"):
            assert others[key][side] == pytest.approx(row[side], rel=1e-9, abs=0), (key, side)
        assert others[key]["ratio"] == row["ratio"], key


@pytest.mark.parametrize("source", [SPICE, CDL], ids=["spice", "cdl"])
def test_other_supply_names_give_the_same_findings(tmp_path, table, source):
    plain = result(tmp_path / "plain", table, ALL_CELLS, [source, INTERNAL])
    assert plain["findings"] and len(plain["pairs"]) == 11
    netlists = [renamed(tmp_path / "netlists", path, RENAMED) for path in (source, INTERNAL)]
    other = result(tmp_path / "other", profile_copy(tmp_path / "rules", table, "VPWR", "VGND"), netlists=netlists,
                   lef_files=[lef(tmp_path / "other.lef", ALL_CELLS, ("VPWR", "VGND"))])
    assert_same(plain, other, RENAMED)


@pytest.mark.parametrize("source", [SPICE, CDL], ids=["spice", "cdl"])
def test_body_pins_give_the_same_loads(tmp_path, table, source):
    # every bulk on its own port: a PMOS's sits at the power level and an NMOS's at the ground level
    plain = result(tmp_path / "plain", table, ALL_CELLS, [source, INTERNAL])
    netlists = [with_body_ports(tmp_path / "netlists", path) for path in (source, INTERNAL)]
    body = result(tmp_path / "body", profile_copy(tmp_path / "rules", table, body=("VPB", "VNB")), netlists=netlists,
                  lef_files=[lef(tmp_path / "body.lef", ALL_CELLS, body=("VPB", "VNB"))])
    assert_same(plain, body)


@pytest.mark.parametrize("power, ground, body, pmos, nmos, message", [
    pytest.param("VPWR", "VGND", (), "VDD", "VSS", "has no power pin VPWR of [profile.frill.supplies]",
                 id="neither supply named"),
    pytest.param("VDD", "VGND", (), "VDD", "VSS", "has no ground pin VGND of [profile.frill.supplies]",
                 id="ground named otherwise"),
    pytest.param("VDD", "VSS", (), "VPB", "VNB", "in case_pair is no supply or body pin of the profile",
                 id="body pins not named"),
    pytest.param("VDD", "VSS", ("VB",), "VB", "VB", "the body pin VB of case_pair is the bulk of both an NMOS and a "
                 "PMOS", id="one body pin under both types"),
])
def test_supplies_the_deck_cannot_place_stop(tmp_path, table, power, ground, body, pmos, nmos, message):
    netlist_file = with_body_ports(tmp_path / "netlists", SPICE, pmos, nmos) if pmos != "VDD" else SPICE
    run, report = deck(tmp_path, profile_copy(tmp_path / "rules", table, power, ground, body), ["case_pair"],
                       [netlist_file])
    assert run.returncode == 2 and message in run.stderr, run.stderr
    assert str(netlist_file) in run.stderr
    assert not report.exists()


def test_scale_gives_the_same_loads(tmp_path, table):
    plain = result(tmp_path / "plain", table, CELLS, [CDL])
    scaled = result(tmp_path / "scaled", table, CELLS, [SCALED])
    assert_same(plain, scaled)
    rows = pairs_of(scaled)
    for (cell, pin), farad in hand_loads("cdl", True, True).items():
        assert rows[cell, pin, pin + "B"]["true_F"] == pytest.approx(farad, rel=1e-4, abs=0), (cell, pin)


def test_sizes_in_microns_without_a_scale_stop(tmp_path, table):
    # read as metres, the channels would be a million times too wide and long, and so the loads
    path = tmp_path / "microns.cdl"
    text = SCALED.read_text()
    assert ".option scale=1u\n" in text
    path.write_text(text.replace(".option scale=1u\n", ""))
    run, report = deck(tmp_path, table, ["case_pair"], [path])
    assert run.returncode == 2, run.stdout
    assert f"{path}:6: MN0 has w=0.25, which is 0.25 m with a scale of 1, outside 1e-08 to 0.001 m" in run.stderr
    assert not report.exists()
