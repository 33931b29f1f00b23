#!/usr/bin/env python3
"""Draft an xschem leaf schematic from a hand-written SPICE subcircuit.

Every device is placed on a grid and each of its pins gets a net label, so the
schematic connects by name. The comment lines above a device (or the text after its
`$`) become a text note beside it; a section title in capitals starts a new note. The drafted .sch is then the cell's source.
"""

import re
import sys
from pathlib import Path

# pin offsets of the kit's symbols, in symbol order of the SPICE line
SYMBOLS = {
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", [("d", 20, -30), ("g", -20, 0), ("s", 20, 30), ("b", 20, 0)]),
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", [("d", 20, 30), ("g", -20, 0), ("s", 20, -30), ("b", 20, 0)]),
    "rsil": ("sg13g2_pr/rsil.sym", [("p", 0, -30), ("m", 0, 30)]),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", [("c0", 0, -30), ("c1", 0, 30)]),
    "cparasitic": ("sg13g2_pr/cap_cpara.sym", [("c0", 0, -30), ("c1", 0, 30)]),
}
PITCH_X, PITCH_Y, COLUMNS = 360, 160, 4


def parse(text):
    lines, joined = [], []
    for raw in text.split("\n"):
        if raw.startswith("+") and joined:
            joined[-1] += " " + raw[1:]
        else:
            joined.append(raw)
    name, ports, devices, note = None, [], [], ""
    for line in joined:
        stripped = line.strip()
        if not stripped:
            note = ""
            continue
        if stripped.startswith("*"):
            text = stripped.lstrip("* ").strip()
            note = f"{note} {text}".strip() if note and not note.isupper() else text
            continue
        body, _, tail = stripped.partition(" $ ")
        words = body.split()
        if words[0].lower() == ".subckt":
            name, ports = words[1], words[2:]
        elif words[0].lower() == ".ends":
            break
        elif words[0][0] in "xX":
            positional = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            model = positional[-1]
            if model not in SYMBOLS:
                raise SystemExit(f"{words[0]}: no symbol for {model}")
            nets = positional[:-1]
            devices.append((words[0][1:], model, nets, params, tail.strip() or note))
            note = ""
        else:
            raise SystemExit(f"unsupported line: {line}")
    if not name:
        raise SystemExit("no .subckt found")
    return name, ports, devices


def draft(name, ports, devices):
    out = ["v {xschem version=3.4.4 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index, port in enumerate(ports):
        out.append(f"C {{iopin.sym}} -200 {index * 40} 0 0 {{name=p{index + 1} lab={port}}}")
    labels = 0
    for index, (instance, model, nets, params, note) in enumerate(devices):
        symbol, pins = SYMBOLS[model]
        x, y = (index % COLUMNS) * PITCH_X, (index // COLUMNS) * PITCH_Y
        if model == "rsil":
            nets, body = nets[:2], nets[2]
            params = {"body": body, **params}
        if len(nets) != len(pins):
            raise SystemExit(f"X{instance}: {len(nets)} nets for {len(pins)} pins of {model}")
        attributes = " ".join([f"name={instance}", *(f"{key}={value}" for key, value in params.items()),
                               f"model={model}", "spiceprefix=X"])
        if model == "cparasitic":
            attributes = attributes.replace(" c=", " C=")
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for (pin, dx, dy), net in zip(pins, nets):
            labels += 1
            flip = 1 if dx < 0 else 0
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{labels} lab={net}}}")
        if note:
            out.append(f"T {{{note}}} {x + 70} {y - 40} 0 0 0.15 0.15 {{}}")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    source, target = map(Path, sys.argv[1:3])
    target.write_text(draft(*parse(source.read_text())))
