#!/usr/bin/env python3
# Leaf schematic sheets

import os
import sys

HEADER = ["v {xschem version=3.4.7 file_version=1.2\n}", "G {}", "K {}", "V {}", "S {}", "E {}"]
SOURCE_NOTE = "Typed out by xschem/draw_sheets.py\nEdit the script, not this sheet"

MOS_PARAMETERS = (
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
    "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
    "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
    "sa=0 sb=0 sd=0"
)

DIRECTIONS = {"up": (0, -1), "down": (0, 1), "left": (-1, 0), "right": (1, 0)}


class Sheet:
    def __init__(self, title):
        self.texts = []
        self.wires = []
        self.instances = []
        self.label_count = 0
        self.text(-560, -760, title, 0.5)
        self.text(-560, -725, SOURCE_NOTE, 0.15)

    def text(self, x, y, body, size=0.2):
        self.texts.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def wire(self, x1, y1, x2, y2, net):
        self.wires.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def label(self, x, y, net, flip=0):
        self.label_count += 1
        self.instances.append(
            f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} "
            f"{{name=l{self.label_count} sig_type=std_logic lab={net}}}")

    def stub(self, x, y, direction, net, length=20):
        step_x, step_y = DIRECTIONS[direction]
        end_x, end_y = x + step_x * length, y + step_y * length
        self.wire(x, y, end_x, end_y, net)
        self.label(end_x, end_y, net, 1 if direction == "right" else 0)

    # Vertical wire from start down to end, split at a label offset below start
    def link(self, start, end, net, offset):
        x, y = start[0], start[1] + offset
        self.wire(start[0], start[1], x, y, net)
        self.wire(x, y, end[0], end[1], net)
        self.label(x, y, net, 1)

    # Ports go first so that they set the order of the .subckt pins
    def ports(self, ports):
        for index, (kind, net) in enumerate(ports):
            x = -500 if kind == "ipin" else -520
            self.instances.append(
                f"C {{devices/{kind}.sym}} {x} {-680 + 30 * index} 0 0 "
                f"{{name=p{index + 1} lab={net}}}")

    def device(self, symbol, x, y, properties, note=None, rotation=0):
        self.instances.append(f"C {{{symbol}}} {x} {y} {rotation} 0 {{{properties}}}")
        if note:
            self.text(x + 160, y - 20, note)

    def two_pin(self, symbol, x, y, properties, top=None, bottom=None, note=None, rotation=0):
        self.device(symbol, x, y, properties, note, rotation)
        if top:
            self.stub(x, y - 30, "up", top)
        if bottom:
            self.stub(x, y + 30, "down", bottom)
        return {"top": (x, y - 30), "bottom": (x, y + 30)}

    # Nets left as None are wired with link()
    def mos(self, model, name, x, y, width, length, fingers,
            drain=None, gate=None, source=None, body=None, note=None):
        is_pmos = model.startswith("pfet")
        drain_pin = (x + 20, y + 30) if is_pmos else (x + 20, y - 30)
        source_pin = (x + 20, y - 30) if is_pmos else (x + 20, y + 30)
        self.device(
            f"sky130_fd_pr/{model}.sym", x, y,
            f"name={name}\nW={width}\nL={length}\nnf={fingers}\nmult=1\n{MOS_PARAMETERS}\n"
            f"model={model}\nspiceprefix=X\n", note)
        drain_way, source_way = ("down", "up") if is_pmos else ("up", "down")
        if drain:
            self.stub(*drain_pin, drain_way, drain)
        if source:
            self.stub(*source_pin, source_way, source)
        if gate:
            self.stub(x - 20, y, "left", gate)
        if body:
            self.stub(x + 20, y, "right", body, 60)
        return {"drain": drain_pin, "source": source_pin}

    # Rotate the resistor by 180 degrees so that its first netlisted pin (M) is the top end
    def resistor(self, model, name, x, y, length, top=None, bottom=None, body=None, note=None):
        pins = self.two_pin(
            f"sky130_fd_pr/{model}.sym", x, y,
            f"name={name}\nL={length}\nmodel={model}\nspiceprefix=X\nmult=1",
            top, bottom, note, rotation=2)
        if body:
            self.stub(x + 20, y, "right", body)
        return pins

    def mim(self, name, x, y, side, top, bottom, multiplier=1, note=None):
        self.two_pin(
            "sky130_fd_pr/cap_mim_m3_1.sym", x, y,
            f"name={name} model=cap_mim_m3_1 W={side} L={side} MF={multiplier} spiceprefix=X",
            top, bottom, note)

    def capacitor(self, name, x, y, value, top, bottom, note=None):
        self.two_pin(
            "devices/capa.sym", x, y,
            f"name={name}\nm=1\nvalue={value}\nfootprint=1206\ndevice=\"ceramic capacitor\"",
            top, bottom, note)

    # The sheets are netlisted from the repository root, where this path resolves
    def coil(self, name, x, y, inductance, top, bottom, note=None):
        self.two_pin("xschem/coil.sym", x, y, f"name={name} L={inductance} spiceprefix=X",
                     top, bottom, note)

    def render(self):
        return "\n".join(HEADER + self.texts + self.wires + self.instances) + "\n"


# Coil with fixed Q
def draw_coil():
    sheet = Sheet("Coil, Q of 10 at 2.4 GHz")
    sheet.ports([("iopin", "A"), ("iopin", "B")])

    # Inductance and its series loss
    inductor = sheet.two_pin("devices/ind.sym", -200, -560,
                             "name=L1\nm=1\nvalue=\\{L\\}\nfootprint=1206\ndevice=inductor", top="A")
    loss = sheet.two_pin("devices/res.sym", -200, -420,
                         "name=R1\nvalue=\\{2*3.141592653589793*2.4e9*L/10\\}\n"
                         "footprint=1206\ndevice=resistor\nm=1", bottom="B")
    sheet.link(inductor["bottom"], loss["top"], "N", 30)

    # Place the Q note clear of the long R1 value
    sheet.text(60, -440, "fixed series resistance\nsets Q = 10 at 2.4 GHz")

    # Explain the .subckt default
    sheet.text(-560, -580,
               "The L=1n default on the .subckt line\ncomes from the @L=1n token in the\n"
               "format of coil.sym, because xschem\nwrites no symbol template values on\n"
               "the top-level .subckt line.", 0.15)
    return sheet


# Cascode pair
def draw_lna_pair():
    sheet = Sheet("Cascode pair")
    sheet.ports([("ipin", "GATE"), ("iopin", "SOURCE"), ("iopin", "DRAIN"), ("ipin", "VCAS"),
                 ("iopin", "VSS")])

    # Cascode over the input device
    m2 = sheet.mos("nfet_01v8", "M2", -200, -560, 240, 0.15, 48,
                   drain="DRAIN", gate="VCAS", body="VSS",
                   note="48 x 5/0.15, half of M1\nto limit the MID capacitance,\n"
                        "same current density as its\nreplica, so MID sits near 0.36 V")
    m1 = sheet.mos("nfet_01v8", "M1", -200, -360, 480, 0.15, 96,
                   gate="GATE", source="SOURCE", body="VSS",
                   note="96 x 5/0.15, about 4.7 mA at tt\ngm about 63 mS, Cgs plus Miller\n"
                        "about 0.6 pF sets Lg + Ls\nshort fingers keep Rg low")
    sheet.link(m2["source"], m1["drain"], "MID", 40)

    # Wire loads
    sheet.capacitor("Cwg", 400, -360, "40f", "GATE", "VSS")
    sheet.capacitor("Cwm", 600, -360, "20f", "MID", "VSS")
    sheet.capacitor("Cwd", 800, -360, "30f", "DRAIN", "VSS")
    sheet.text(400, -260, "gate, cascode-node and drain wiring,\nestimates until the core is drawn")
    return sheet


# Input match
def draw_input_match():
    sheet = Sheet("Input match")
    sheet.ports([("iopin", "RFIN"), ("iopin", "GATE"), ("iopin", "SOURCE"), ("iopin", "VSS")])

    # Pad side and DC block
    sheet.capacitor("Cbp", -200, -540, "40f", "RFIN", "VSS",
                    note="Cdc bottom plate\nto substrate, estimate\nabout 2500 um2")
    sheet.mim("Cdc", 400, -540, 25, "RFIN", "A", multiplier=4,
              note="5 pF, 13 ohm at 2.4 GHz\ntaken into the Lg resonance\nbottom plate c0 on RFIN")

    # Gate and source inductors
    sheet.coil("Lg", 1000, -540, "6.7n", "A", "GATE",
               note="Lg and Ls tuned at tt for\nRe(Zin) about 46 ohm and zero\n"
                    "reactance at 2.4 GHz, with\nRe(Zin) = gm Ls (Ctot - Cgd) / Ctot^2\n"
                    "+ R(Lg) + R(Ls)")
    sheet.coil("Ls", 1000, -340, "0.7n", "SOURCE", "VSS")
    return sheet


# Output tank
def draw_tank():
    sheet = Sheet("Output tank")
    sheet.ports([("iopin", "VDD"), ("iopin", "DRAIN"), ("iopin", "RFOUT"), ("iopin", "VSS")])

    # Tank and its capacitive tap
    sheet.coil("Ld", -200, -540, "3n", "VDD", "DRAIN",
               note="3 nH resonates at 2.4 GHz\nwith C1 in series with C2\nplus the drain capacitance")
    sheet.mim("C1", 400, -540, 30.7, "RFOUT", "DRAIN", note="about 1.9 pF\nbottom plate c0 on RFOUT")
    sheet.mim("C2", 1000, -540, 43.5, "VSS", "RFOUT",
              note="about 3.8 pF, the 1:3 tap\nturns 50 ohm into about 450 ohm\n"
                   "at the drain, loaded Q under 5")

    # Parasitic and decoupling
    sheet.capacitor("Cbp1", 400, -340, "20f", "RFOUT", "VSS",
                    note="C1 bottom plate\nto substrate, estimate")
    sheet.mim("Cdec", -200, -340, 30, "VDD", "VSS", multiplier=10,
              note="ten 30 um squares, about 18 pF\nsupply decoupling at the tank")
    return sheet


# Constant-gm bias loop
def draw_cgm_bias():
    sheet = Sheet("Constant-gm bias loop")
    sheet.ports([("iopin", "VDD"), ("iopin", "VSS"), ("iopin", "PG"), ("iopin", "VG"),
                 ("iopin", "VCAS"), ("opin", "GATE")])

    # PMOS mirror
    top = -560
    m3 = sheet.mos("pfet_01v8_lvt", "M3", -200, top, 160, 1, 16, gate="PG", source="VDD", body="VDD",
                   note="16 x 10/1 LVT, diode near 0.67 V at tt and 0.82 V\n"
                        "at ss, -40 C, which leaves Mb2 and Mb headroom at 1.62 V")
    m4 = sheet.mos("pfet_01v8_lvt", "M4", 400, top, 160, 1, 16, gate="PG", source="VDD", body="VDD",
                   note="same as M3, L = 1 um holds 1:1 with VDS\nnear 1 V against 0.67 V")
    m5 = sheet.mos("pfet_01v8_lvt", "M5", 1000, top, 80, 1, 8, gate="PG", source="VDD", body="VDD",
                   note="half of M4, about 0.1 mA into Mc")

    # Cascodes and the VCAS diode
    middle = -360
    mb2 = sheet.mos("nfet_01v8", "Mb2", -200, middle, 10, 0.15, 2, gate="VCAS", body="VSS",
                    note="2 x 5/0.15, at the current density of Ma2")
    ma2 = sheet.mos("nfet_01v8", "Ma2", 400, middle, 10, 0.15, 2, gate="VCAS", body="VSS",
                    note="2 x 5/0.15, 1/24 of M2 at its current\ndensity, so the Ma drain tracks M1")
    mc = sheet.mos("nfet_01v8", "Mc", 1000, middle, 1.5, 0.5, 1, gate="VCAS", source="VSS", body="VSS",
                   note="1.5/0.5, narrow, so VGS is VGS(Ma2) + 0.3 V\n"
                        "(VCAS near 1.18 V at tt) and the Ma and M1\ndrains sit near 0.3 V, above VDSAT")

    # Input replica and the K = 4 device
    bottom = -200
    mb = sheet.mos("nfet_01v8", "Mb", -200, bottom, 80, 0.15, 16, gate="VG", body="VSS",
                   note="16 x 5/0.15, K = 4, with Rset sets gm(Ma) near 1/Rset\n"
                        "(gm(Ma) Rset about 1.04 at tt with body effect)")
    ma = sheet.mos("nfet_01v8", "Ma", 400, bottom, 20, 0.15, 4, gate="VG", source="VSS", body="VSS",
                   note="4 x 5/0.15, 1/24 of M1, about 3.5 %\ncurrent mismatch to M1 (1 sigma)")
    rset = sheet.resistor("res_high_po_5p73", "Rset", -180, -100, 5.5, bottom="VSS", body="VSS",
                          note="5.73 x 5.5, about 0.39 kohm with heads,\n"
                               "gm(Ma) near 2.7 mS and 0.2 mA per leg")

    # Stack wiring
    sheet.link(m3["drain"], mb2["drain"], "PG", 40)
    sheet.link(mb2["source"], mb["drain"], "NB", 10)
    sheet.link(mb["source"], rset["top"], "NR", 10)
    sheet.link(m4["drain"], ma2["drain"], "VG", 40)
    sheet.link(ma2["source"], ma["drain"], "NA", 10)
    sheet.link(m5["drain"], mc["drain"], "VCAS", 40)

    # Gate feed and cascode decoupling
    sheet.resistor("res_high_po_0p35", "Rfeed", 1600, -540, 9.07, top="VG", bottom="GATE", body="VSS",
                   note="0.35 x 9.07, about 10 kohm, adds under 0.1 dB\n"
                        "of noise, sets 56 ns at the gate with Cdc and Cgs")
    sheet.mim("Ccas", 1600, -340, 41, "VCAS", "VSS",
              note="41 x 41, about 3.4 pF, under 20 ohm at 2.4 GHz")

    # Wire loads
    sheet.capacitor("Cwvg", 1600, -140, "10f", "VG", "VSS", note="wire load estimate")
    sheet.capacitor("Cwpg", 2000, -140, "10f", "PG", "VSS", note="wire load estimate")
    sheet.text(1600, -60, "Cwvg and Cwpg are estimates until the core is drawn")
    return sheet


# Bias start-up
def draw_startup():
    sheet = Sheet("Bias start-up")
    sheet.ports([("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "EN"), ("iopin", "PG")])

    # Loop current sense
    x = -200
    sense = sheet.mos("pfet_01v8_lvt", "Ms", x, -560, 10, 1, 1, gate="PG", source="VDD", body="VDD",
                      note="10/1 LVT, 1/16 of M3, about 13 uA\nwhen the loop runs")
    pull_downs = []
    for index in range(4):
        pull_downs.append(sheet.mos(
            "nfet_01v8", f"Mpd{index}", x, -420 + 100 * index, 0.42, 8, 1, gate="VDD", body="VSS",
            note="0.42/8, four in series for 1 to 2 uA" if index == 0 else None))
    sheet.link(sense["drain"], pull_downs[0]["drain"], "SNS", 20)
    for index in range(3):
        sheet.link(pull_downs[index]["source"], pull_downs[index + 1]["drain"], f"P{index + 1}", 20)
    sheet.stub(*pull_downs[3]["source"], "down", "VSS")
    sheet.text(x + 160, -300,
               "One long device is too strong at ff, -40 C, and a single\n"
               "20 um long device is outside the model range at ss.")

    # Kick inverter
    x = 500
    inverter_p = sheet.mos("pfet_01v8", "Mip", x, -560, 1, 0.15, 1, gate="SNS", source="VDD", body="VDD",
                           note="minimum inverter, KICK low\nonce SNS is high")
    inverter_n = sheet.mos("nfet_01v8", "Min", x, -420, 0.42, 0.15, 1, gate="SNS", source="VSS", body="VSS")
    sheet.link(inverter_p["drain"], inverter_n["drain"], "KICK", 20)

    # Pull-down on the mirror gates
    x = 1100
    kick = sheet.mos("nfet_01v8", "Mst", x, -520, 0.42, 1, 1, drain="PG", gate="KICK", body="VSS",
                     note="0.42/1, limits the kick to about\n40 uA through M3")
    enable = sheet.mos("nfet_01v8", "Men", x, -420, 0.42, 0.15, 1, gate="EN", source="VSS", body="VSS",
                       note="off while EN is low")
    sheet.link(kick["source"], enable["drain"], "NS", 20)

    sheet.text(500, -240,
               "The start-up senses the mirrored loop current rather than VG or VCAS,\n"
               "so it fires again after an EN-low pulse of any length.")
    return sheet


# Bias enable
def draw_enable():
    sheet = Sheet("Bias enable")
    sheet.ports([("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "EN"), ("iopin", "PG"),
                 ("iopin", "VG"), ("iopin", "VCAS")])

    # EN inverter
    x = -200
    inverter_p = sheet.mos("pfet_01v8", "Mip", x, -560, 2, 0.15, 1, gate="EN", source="VDD", body="VDD",
                           note="EN inverter for ENB")
    inverter_n = sheet.mos("nfet_01v8", "Min", x, -420, 1, 0.15, 1, gate="EN", source="VSS", body="VSS")
    sheet.link(inverter_p["drain"], inverter_n["drain"], "ENB", 20)

    # Hold the loop off while disabled
    sheet.mos("pfet_01v8", "Mpg", 400, -560, 2, 0.15, 1,
              drain="PG", gate="EN", source="VDD", body="VDD",
              note="holds the mirror gates at VDD")
    sheet.mos("nfet_01v8", "Mvg", 400, -380, 2, 0.15, 1,
              drain="VG", gate="ENB", source="VSS", body="VSS",
              note="holds VG at VSS, M1 gate\ndischarges through Rfeed")
    sheet.mos("nfet_01v8", "Mvc", 900, -380, 2, 0.15, 1,
              drain="VCAS", gate="ENB", source="VSS", body="VSS",
              note="holds VCAS at VSS")
    return sheet


# Fixed bias legs
def draw_fixed_bias():
    sheet = Sheet("Fixed bias legs")
    sheet.ports([("ipin", "VG"), ("ipin", "VCAS"), ("opin", "GATE"), ("iopin", "VSS")])

    # Input replica with its cascode
    ma2 = sheet.mos("nfet_01v8", "Ma2", -200, -500, 10, 0.15, 2, drain="VG", gate="VCAS", body="VSS",
                    note="2 x 5/0.15, 1/24 of M2 at its current\ndensity, so the Ma drain tracks M1")
    ma = sheet.mos("nfet_01v8", "Ma", -200, -340, 20, 0.15, 4, gate="VG", source="VSS", body="VSS",
                   note="4 x 5/0.15, 1/24 of M1, about 3.5 %\ncurrent mismatch to M1 (1 sigma)")
    sheet.link(ma2["source"], ma["drain"], "NA", 20)

    # VCAS diode
    sheet.mos("nfet_01v8", "Mc", 500, -500, 1.5, 0.5, 1,
              drain="VCAS", gate="VCAS", source="VSS", body="VSS",
              note="1.5/0.5, narrow, so VGS is VGS(Ma2) + 0.3 V\n"
                   "(VCAS near 1.18 V at tt) and the Ma and M1\ndrains sit near 0.3 V, above VDSAT")

    # Gate feed and cascode decoupling
    sheet.resistor("res_high_po_0p35", "Rfeed", 1200, -520, 9.07, top="VG", bottom="GATE", body="VSS",
                   note="0.35 x 9.07, about 10 kohm, adds under 0.1 dB\n"
                        "of noise, sets 56 ns at the gate with Cdc and Cgs")
    sheet.mim("Ccas", 1200, -320, 41, "VCAS", "VSS",
              note="41 x 41, about 3.4 pF, under 20 ohm at 2.4 GHz")
    sheet.capacitor("Cwvg", 1200, -120, "10f", "VG", "VSS",
                    note="wire load estimate until the core is drawn")
    return sheet


SHEETS = [
    ("coil.sch", draw_coil),
    ("lna_pair.sch", draw_lna_pair),
    ("input_match.sch", draw_input_match),
    ("tank.sch", draw_tank),
    ("cgm_bias.sch", draw_cgm_bias),
    ("startup.sch", draw_startup),
    ("enable.sch", draw_enable),
    ("fixed_bias.sch", draw_fixed_bias),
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
