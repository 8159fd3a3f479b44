#!/usr/bin/env python3
# RF leaf schematics

import os
import sys

HEADER = "v {xschem version=3.4.7 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
SOURCE_NOTE = "Typed out by xschem/draw_rf_sheets.py\nEdit the script, not this sheet"

COIL = "xschem/coil.sym"
MIM = "sky130_fd_pr/cap_mim_m3_1.sym"
CAPACITOR = "devices/capa.sym"

# Stub end offset, label rotation and flip for each direction
STUB_ENDS = {
    "left": (-20, 0, 0, 0),
    "right": (20, 0, 0, 1),
    "up": (0, -20, 1, 1),
    "down": (0, 20, 3, 1),
}


class Sheet:
    def __init__(self, title, x, y):
        self.texts = []
        self.wires = []
        self.pins = []
        self.instances = []
        self.labels = []
        self.pin_count = 0
        self.label_count = 0
        self.text(title, x, y, 0.4)
        self.text(SOURCE_NOTE, x, y + 30, 0.15)

    def text(self, body, x, y, size=0.2):
        self.texts.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def port(self, kind, x, y, net):
        self.pin_count += 1
        self.pins.append(
            f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{self.pin_count} lab={net}}}")

    def wire(self, x1, y1, x2, y2, net):
        self.wires.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def label(self, x, y, rotation, flip, net):
        self.label_count += 1
        self.labels.append(
            f"C {{devices/lab_pin.sym}} {x} {y} {rotation} {flip} "
            f"{{name=l{self.label_count} sig_type=std_logic lab={net}}}")

    def stub(self, x, y, direction, net):
        offset_x, offset_y, rotation, flip = STUB_ENDS[direction]
        end_x, end_y = x + offset_x, y + offset_y
        self.wire(x, y, end_x, end_y, net)
        self.label(end_x, end_y, rotation, flip, net)

    def instance(self, symbol, x, y, properties):
        self.instances.append(f"C {{{symbol}}} {x} {y} 0 0 {{{properties}}}")

    def two_pin(self, symbol, x, y, properties, top, bottom):
        self.instance(symbol, x, y, properties)
        self.stub(x, y - 30, "up", top)
        self.stub(x, y + 30, "down", bottom)

    def nmos(self, x, y, properties, drain, gate, source, body):
        self.instance("sky130_fd_pr/nfet_01v8.sym", x, y, properties)
        self.stub(x + 20, y - 30, "up", drain)
        self.stub(x - 20, y, "left", gate)
        self.stub(x + 20, y + 30, "down", source)
        self.stub(x + 20, y, "right", body)

    def render(self):
        return HEADER + "\n".join(
            self.texts + self.wires + self.pins + self.instances + self.labels) + "\n"


def nfet(name, width, fingers):
    return f"""name={name}
W={width}
L=0.15
nf={fingers}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
"""


def mim(name, side, multiplier):
    return f"name={name} model=cap_mim_m3_1 W={side} L={side} MF={multiplier} spiceprefix=X"


def capacitor(name, value):
    return f"name={name}\nm=1\nvalue={value}\nfootprint=1206\ndevice=\"ceramic capacitor\""


# Coil with fixed Q
def draw_coil():
    sheet = Sheet("Coil, Q of 10 at 2.4 GHz", -160, -200)
    sheet.text("fixed series resistance\nsets Q = 10 at 2.4 GHz", 280, 100)
    sheet.text("The L=1n default on the .subckt line\ncomes from the @L=1n token in the\n"
               "format of coil.sym, because xschem\nwrites no symbol template values on\n"
               "the top-level .subckt line.", -160, 240, 0.15)
    sheet.port("iopin", -140, -120, "A")
    sheet.port("iopin", -140, -90, "B")
    sheet.instance("devices/ind.sym", 0, 0,
                   "name=L1\nm=1\nvalue=\\{L\\}\nfootprint=1206\ndevice=inductor")
    sheet.stub(0, -30, "up", "A")
    sheet.instance("devices/res.sym", 0, 120,
                   "name=R1\nvalue=\\{2*3.141592653589793*2.4e9*L/10\\}\n"
                   "footprint=1206\ndevice=resistor\nm=1")
    sheet.stub(0, 150, "down", "B")
    sheet.wire(0, 30, 0, 90, "N")
    sheet.label(0, 60, 0, 1, "N")
    return sheet


# Cascode pair
def draw_lna_pair():
    sheet = Sheet("Cascode pair", -160, -400)
    sheet.port("ipin", -120, -320, "GATE")
    sheet.port("iopin", -140, -290, "SOURCE")
    sheet.port("iopin", -140, -260, "DRAIN")
    sheet.port("ipin", -120, -230, "VCAS")
    sheet.port("iopin", -140, -200, "VSS")
    sheet.nmos(300, -240, nfet("M2", 240, 48), "DRAIN", "VCAS", "MID", "VSS")
    sheet.text("48 x 5/0.15, half of M1\nto limit the MID capacitance,\nsame current density as its\n"
               "replica, so MID sits near 0.36 V", 460, -300)
    sheet.nmos(300, -60, nfet("M1", 480, 96), "MID", "GATE", "SOURCE", "VSS")
    sheet.text("96 x 5/0.15, about 4.7 mA at tt\ngm about 63 mS, Cgs plus Miller\n"
               "about 0.6 pF sets Lg + Ls\nshort fingers keep Rg low", 460, -120)
    sheet.two_pin(CAPACITOR, 760, -60, capacitor("Cwg", "40f"), "GATE", "VSS")
    sheet.two_pin(CAPACITOR, 880, -60, capacitor("Cwm", "20f"), "MID", "VSS")
    sheet.two_pin(CAPACITOR, 1000, -60, capacitor("Cwd", "30f"), "DRAIN", "VSS")
    sheet.text("gate, cascode-node and drain wiring,\nestimates until the core is drawn", 740, 40)
    return sheet


# Input match
def draw_input_match():
    sheet = Sheet("Input match", -160, -400)
    sheet.port("iopin", -140, -320, "RFIN")
    sheet.port("iopin", -140, -290, "GATE")
    sheet.port("iopin", -140, -260, "SOURCE")
    sheet.port("iopin", -140, -230, "VSS")
    sheet.two_pin(CAPACITOR, 100, -100, capacitor("Cbp", "40f"), "RFIN", "VSS")
    sheet.text("Cdc bottom plate\nto substrate, estimate\nabout 2500 um2", 40, 0)
    sheet.two_pin(MIM, 350, -100, mim("Cdc", 25, 4), "RFIN", "A")
    sheet.text("5 pF, 13 ohm at 2.4 GHz\ntaken into the Lg resonance\nbottom plate c0 on RFIN", 290, 0)
    sheet.two_pin(COIL, 600, -100, "name=Lg L=6.7n spiceprefix=X", "A", "GATE")
    sheet.two_pin(COIL, 850, -100, "name=Ls L=0.7n spiceprefix=X", "SOURCE", "VSS")
    sheet.text("Lg and Ls tuned at tt for\nRe(Zin) about 46 ohm and zero\nreactance at 2.4 GHz, with\n"
               "Re(Zin) = gm Ls (Ctot - Cgd) / Ctot^2\n+ R(Lg) + R(Ls)", 540, 0)
    return sheet


# Output tank
def draw_tank():
    sheet = Sheet("Output tank", -160, -400)
    sheet.port("iopin", -140, -320, "VDD")
    sheet.port("iopin", -140, -290, "DRAIN")
    sheet.port("iopin", -140, -260, "RFOUT")
    sheet.port("iopin", -140, -230, "VSS")
    sheet.two_pin(COIL, 100, -100, "name=Ld L=3n spiceprefix=X", "VDD", "DRAIN")
    sheet.text("3 nH resonates at 2.4 GHz\nwith C1 in series with C2\nplus the drain capacitance", 40, 0)
    sheet.two_pin(MIM, 400, -100, mim("C1", 30.7, 1), "RFOUT", "DRAIN")
    sheet.text("about 1.9 pF\nbottom plate c0 on RFOUT", 340, 0)
    sheet.two_pin(MIM, 700, -100, mim("C2", 43.5, 1), "VSS", "RFOUT")
    sheet.text("about 3.8 pF, the 1:3 tap\nturns 50 ohm into about 450 ohm\n"
               "at the drain, loaded Q under 5", 640, 0)
    sheet.two_pin(CAPACITOR, 1000, -100, capacitor("Cbp1", "20f"), "RFOUT", "VSS")
    sheet.text("C1 bottom plate\nto substrate, estimate", 940, 0)
    sheet.two_pin(MIM, 1300, -100, mim("Cdec", 30, 10), "VDD", "VSS")
    sheet.text("ten 30 um squares, about 18 pF\nsupply decoupling at the tank", 1240, 0)
    return sheet


SHEETS = [
    ("coil.sch", draw_coil),
    ("lna_pair.sch", draw_lna_pair),
    ("input_match.sch", draw_input_match),
    ("tank.sch", draw_tank),
]


def main():
    if len(sys.argv) != 2:
        sys.exit(f"usage: {sys.argv[0]} OUTDIR")
    out_dir = sys.argv[1]
    os.makedirs(out_dir, exist_ok=True)

    # Write every sheet
    for file_name, draw in SHEETS:
        path = os.path.join(out_dir, file_name)
        with open(path, "w", encoding="ascii", newline="\n") as sheet_file:
            sheet_file.write(draw().render())
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
