#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "ztc_trim"
INPUTS = ["RSTN", "SCK", "SDI", "SLD"]
OUTPUTS = ["SDO"] + [f"TRIM{k}" for k in range(7)]
PREFIX = "sky130_fd_sc_hd__"
MODEL = "event_"
BUFFER = "sky130_fd_sc_hd__buf_2"
OWN_BUFFER = "ztc_trim_buf_2"  # the kit's buffer under its own name, which signoff leaves in the deck
OWN = "ztc_trim_"              # prefix of the kit's cells copied into the transistor-level view
POWER = {"VGND": "VSS", "VNB": "VSS", "VPB": "VDD", "VPWR": "VDD"}
KIT = "sky130A/libs.ref/sky130_fd_sc_hd"

# CMOS thresholds of the inputs and the edge of the bridges' outputs
INPUT_LOW, INPUT_HIGH = 0.6, 1.0  # V
EDGE = 100e-12  # s


class ConvertError(Exception):
    pass


def synthesise(rtl, liberty, work):
    """Yosys netlist of the register mapped onto the kit's cells, as its JSON."""
    netlist = Path(work) / "synth.json"
    script = "; ".join([
        f"read_slang {rtl}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "opt_clean -purge",
        f"write_json {netlist}",
    ])
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    if result.returncode != 0 or not netlist.exists():
        raise ConvertError(f"yosys failed:\n{result.stdout}{result.stderr}")
    return json.loads(netlist.read_text())


def read_models(text):
    """Pin order of every event-driven cell model, by cell name."""
    models = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].startswith(MODEL):
            models[PREFIX + fields[1][len(MODEL):]] = fields[2:]
    if not models:
        raise ConvertError("the model file defines no cell")
    return models


def read_subckt(text, name):
    """One subcircuit copied from a SPICE library, from .subckt to .ends."""
    match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not match:
        raise ConvertError(f"{name} is not in the kit's SPICE library")
    return match.group(0)


def port_nodes(module):
    """Digital node of every bit of the top ports, checked against the subcircuit's pins."""
    nodes = {}
    ports = module["ports"]
    names = []
    for name, port in ports.items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            pin = name if len(bits) == 1 else f"{name}{index}"
            names.append(pin)
            nodes[bit] = f"d_{pin}"
            if port["direction"] == "input" and pin not in INPUTS or \
               port["direction"] == "output" and pin not in OUTPUTS:
                raise ConvertError(f"port {pin} ({port['direction']}) is not a pin of the view")
    missing = set(INPUTS + OUTPUTS) - set(names)
    if missing:
        raise ConvertError(f"the netlist has no port {', '.join(sorted(missing))}")
    return nodes


def cell_lines(module, models, nodes):
    lines = []
    used = set()
    for number, (name, cell) in enumerate(sorted(module["cells"].items()), 1):
        kind = cell["type"]
        if kind not in models:
            raise ConvertError(f"no event-driven model for {kind} ({name})")
        connections = cell["connections"]
        if set(connections) != set(models[kind]):
            raise ConvertError(f"{name}: pins {sorted(connections)} differ from the model's {models[kind]}")
        pins = []
        for pin in models[kind]:
            bits = connections[pin]
            if len(bits) != 1 or isinstance(bits[0], str):
                raise ConvertError(f"{name}: pin {pin} is tied to {bits}, not to a net")
            pins.append(nodes.get(bits[0], f"n{bits[0]}"))
        lines.append(f"xcell{number} {' '.join(pins)} {MODEL}{kind[len(PREFIX):]}")
        used.add(kind)
    return lines, used


def convert(module, models, library, buffer):
    nodes = port_nodes(module)
    cells, used = cell_lines(module, models, nodes)
    digital_in = " ".join(f"d_{pin}" for pin in INPUTS)
    digital_out = " ".join(f"d_{pin}" for pin in OUTPUTS)
    levels = " ".join(f"level_{pin}" for pin in OUTPUTS)
    lines = [
        f"* {TOP}: written by scripts/gen_trim_spice.py from rtl/ztc_trim.sv and spice/ztc_trim_cells.spice",
        f"* cells: {', '.join(sorted(used))}",
        f".subckt {TOP} VDD VSS {' '.join(INPUTS)} {' '.join(OUTPUTS)}",
        "",
        "* INPUT BRIDGES",
        f"a_in [{' '.join(INPUTS)}] [{digital_in}] {TOP}_adc",
        "",
        "* CELLS",
        *cells,
        "",
        "* OUTPUT BRIDGES",
        "* The bridges give 0 or 1 V, scaled to the supply, so that a high input of a kit",
        "* buffer follows VDD in every analysis, ripple included.",
        f"a_out [{digital_out}] [{levels}] {TOP}_dac",
    ]
    for pin in OUTPUTS:
        lines.append(f"b_{pin} drive_{pin} VSS v = v(level_{pin}) * v(VDD, VSS)")
    for pin in OUTPUTS:
        lines.append(f"x_{pin} drive_{pin} VSS VSS VDD VDD {pin} {OWN_BUFFER}")
    lines += [
        "",
        f".model {TOP}_adc adc_bridge(in_low={INPUT_LOW} in_high={INPUT_HIGH})",
        f".model {TOP}_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={EDGE:g} t_fall={EDGE:g})",
        f".ends {TOP}",
        "",
        "* CELL MODELS, COPIED FROM spice/ztc_trim_cells.spice",
        library.strip(),
        "",
        f"* KIT BUFFER, {BUFFER} COPIED FROM THE PDK",
        buffer.replace(BUFFER, OWN_BUFFER, 1),
        "",
    ]
    return "\n".join(lines)


def kit_pins(subckt):
    return subckt.splitlines()[0].split()[2:]


def convert_transistor(module, kit_text):
    """The same netlist on the kit's own transistor-level cells, each copied under the prefix
    OWN, with a kit buffer on every output as in the event-driven view."""
    nodes = {bit: pin[2:] for bit, pin in port_nodes(module).items()}
    cells, copies = [], {}
    for number, (name, cell) in enumerate(sorted(module["cells"].items()), 1):
        kind = cell["type"]
        if not kind.startswith(PREFIX):
            raise ConvertError(f"{name}: {kind} is not a cell of the kit")
        if kind not in copies:
            copies[kind] = read_subckt(kit_text, kind)
        pins = []
        for pin in kit_pins(copies[kind]):
            if pin in POWER:
                pins.append(POWER[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1 or isinstance(bits[0], str):
                raise ConvertError(f"{name}: pin {pin} of {kind} is tied to {bits}, not to a net")
            node = nodes.get(bits[0], f"n{bits[0]}")
            pins.append(f"q_{node}" if node in OUTPUTS else node)
        extra = set(cell["connections"]) - set(kit_pins(copies[kind]))
        if extra:
            raise ConvertError(f"{name}: pins {sorted(extra)} are not pins of {kind}")
        cells.append(f"xcell{number} {' '.join(pins)} {OWN}{kind[len(PREFIX):]}")
    if BUFFER not in copies:
        copies[BUFFER] = read_subckt(kit_text, BUFFER)
    buffer_pins = kit_pins(copies[BUFFER])
    lines = [
        f"* {TOP}: written by scripts/gen_trim_spice.py from rtl/ztc_trim.sv on the kit's transistor-level cells",
        f"* cells: {', '.join(sorted(copies))}",
        f".subckt {TOP} VDD VSS {' '.join(INPUTS)} {' '.join(OUTPUTS)}",
        "",
        "* CELLS",
        *cells,
        "",
        "* OUTPUT BUFFERS",
    ]
    for pin in OUTPUTS:
        connections = {"A": f"q_{pin}", "X": pin, **POWER}
        lines.append(f"x_{pin} {' '.join(connections[name] for name in buffer_pins)} {OWN}{BUFFER[len(PREFIX):]}")
    lines += [f".ends {TOP}", "", "* KIT CELLS, COPIED FROM THE PDK UNDER THE PREFIX " + OWN]
    for kind, text in sorted(copies.items()):
        lines += [text.replace(kind, OWN + kind[len(PREFIX):], 1), ""]
    return "\n".join(lines)


def main(argv=None):
    pdk = os.environ.get("PDK_ROOT", "")
    parser = argparse.ArgumentParser(description="ngspice view of ztc_trim")
    parser.add_argument("output", nargs="?", default=str(ROOT / "build" / "logic" / f"{TOP}.spice"))
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / f"{TOP}.sv"))
    parser.add_argument("--models", default=str(ROOT / "spice" / "ztc_trim_cells.spice"))
    parser.add_argument("--liberty", default=f"{pdk}/{KIT}/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
    parser.add_argument("--library", default=f"{pdk}/{KIT}/spice/sky130_fd_sc_hd.spice")
    parser.add_argument("--netlist", help="a Yosys JSON netlist to convert in place of synthesis")
    parser.add_argument("--transistor", action="store_true",
                        help="the kit's transistor-level cells in place of the event-driven models")
    args = parser.parse_args(argv)

    try:
        library = Path(args.models).read_text()
        models = read_models(library)
        buffer = read_subckt(Path(args.library).read_text(), BUFFER)
        if args.netlist:
            design = json.loads(Path(args.netlist).read_text())
        else:
            with tempfile.TemporaryDirectory() as work:
                design = synthesise(args.rtl, args.liberty, work)
        if TOP not in design.get("modules", {}):
            raise ConvertError(f"the netlist has no module {TOP}")
        if args.transistor:
            text = convert_transistor(design["modules"][TOP], Path(args.library).read_text())
        else:
            text = convert(design["modules"][TOP], models, library, buffer)
    except (ConvertError, OSError, json.JSONDecodeError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"{output}: {text.count(chr(10) + 'xcell')} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
