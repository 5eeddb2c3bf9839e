#!/usr/bin/env python3
"""Type out xschem/pdctl.sch: python3 xschem/pdctl.py xschem/pdctl.sch"""
import argparse

LOGIC_L = 0.5
KEEP_L = 4
DRIVER_L = 0.5
GAP_L = 8
GAP_CAP = 7          # MIM side in um for the gap delay nodes
LADDER_L = 46       # res_high_po length in um at W = 0.35
LADDER_K = 48
LADDER_CAP = 7

SYMBOLS = {
    "nfet_01v8": "sky130_fd_pr/nfet_01v8.sym",
    "nfet_01v8_lvt": "sky130_fd_pr/nfet_01v8_lvt.sym",
    "pfet_01v8": "sky130_fd_pr/pfet_01v8.sym",
    "pfet_01v8_hvt": "sky130_fd_pr/pfet_01v8_hvt.sym",
}


class Sheet:
    def __init__(self):
        self.items = []

    def mos(self, name, model, w, l, d, g, s, b, reason):
        self.items.append(("M", name, model, w, l, d, g, s, b, reason))

    def mim(self, name, side, top, bottom, reason):
        self.items.append(("C", name, side, top, bottom, reason))

    def res(self, name, w, l, top, bottom, reason):
        self.items.append(("R", name, w, l, top, bottom, reason))

    def wire(self, name, value, node, reason="wire"):
        self.items.append(("W", name, value, node, reason))

    def title(self, text):
        self.items.append(("T", text))

    # gates built of kit devices
    def inv(self, tag, a, y, reason, wp=0.84, wn=0.42, l=LOGIC_L, lp=None, ln=None):
        self.mos("MP" + tag, "pfet_01v8_hvt", wp, lp or l, y, a, "VDDA", "VDDA", reason)
        self.mos("MN" + tag, "nfet_01v8", wn, ln or l, y, a, "VSS", "VSS", reason)

    def nand(self, tag, a, b, y, reason, wp=0.84, wn=0.84, l=LOGIC_L):
        mid = tag + "_M"
        self.mos("MP" + tag + "A", "pfet_01v8_hvt", wp, l, y, a, "VDDA", "VDDA", reason)
        self.mos("MP" + tag + "B", "pfet_01v8_hvt", wp, l, y, b, "VDDA", "VDDA", reason)
        self.mos("MN" + tag + "A", "nfet_01v8", wn, l, y, a, mid, "VSS", reason)
        self.mos("MN" + tag + "B", "nfet_01v8", wn, l, mid, b, "VSS", "VSS", reason)

    def nor(self, tag, a, b, y, reason, wp=0.84, wn=0.42, l=LOGIC_L, la=None):
        # a is the input next to the output on the PMOS side
        mid = tag + "_M"
        self.mos("MP" + tag + "B", "pfet_01v8_hvt", wp, l, mid, b, "VDDA", "VDDA", reason)
        self.mos("MP" + tag + "A", "pfet_01v8_hvt", wp, la or l, y, a, mid, "VDDA", reason)
        self.mos("MN" + tag + "A", "nfet_01v8", wn, la or l, y, a, "VSS", "VSS", reason)
        self.mos("MN" + tag + "B", "nfet_01v8", wn, l, y, b, "VSS", "VSS", reason)

    def tgate(self, tag, x, y, on, onb, reason):
        self.mos("MN" + tag, "nfet_01v8", 0.42, LOGIC_L, x, on, y, "VSS", reason)
        self.mos("MP" + tag, "pfet_01v8_hvt", 0.5, LOGIC_L, x, onb, y, "VDDA", reason)

    def flop(self, tag, label, d, q, clear, clearb, take, takeb, hold, holdb):
        """Master open on take, slave open on hold; weak keepers close whenever their input opens."""
        a, b, af = tag + "_A", tag + "_B", tag + "_AF"
        c, cf = tag + "_C", tag + "_CF"
        self.tgate(tag + "T1", a, d, take, takeb, f"{label} master in")
        self.nand(tag + "G1", a, clearb, b, f"{label} master, reset")
        self.inv(tag + "I1", b, af, f"{label} master keep, L {KEEP_L:g} so that the input always wins",
                 wp=0.5, wn=0.42, l=KEEP_L)
        self.tgate(tag + "T2", a, af, takeb, take, f"{label} master keep")
        self.tgate(tag + "T3", c, b, hold, holdb, f"{label} slave in")
        self.nor(tag + "G2", c, clear, q, f"{label} slave, reset")
        self.inv(tag + "I2", q, cf, f"{label} slave keep, L {KEEP_L:g} so that the input always wins",
                 wp=0.5, wn=0.42, l=KEEP_L)
        self.tgate(tag + "T4", c, cf, holdb, hold, f"{label} slave keep")

    def render(self):
        out = [
            "v {xschem version=3.4.5 file_version=1.2}",
            "G {}", "K {}", "V {}", "S {}", "E {}",
            "T {Power-down control and release sequence, typed out by xschem/pdctl.py} 0 -700 0 0 0.5 0.5 {}",
            "C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDDA}",
            "C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}",
            "C {ipin.sym} -400 -540 0 0 {name=p3 lab=PD_N}",
            "C {ipin.sym} -400 -510 0 0 {name=p4 lab=CK}",
            "C {ipin.sym} -400 -300 0 0 {name=p11 lab=CLK}",
            "C {opin.sym} -400 -480 0 0 {name=p5 lab=PD}",
            "C {opin.sym} -400 -450 0 0 {name=p6 lab=PDB}",
            "C {opin.sym} -400 -420 0 0 {name=p7 lab=HX}",
            "C {opin.sym} -400 -390 0 0 {name=p8 lab=HXB}",
            "C {opin.sym} -400 -360 0 0 {name=p9 lab=HVY}",
            "C {opin.sym} -400 -330 0 0 {name=p10 lab=HVYB}",
        ]
        labels = 0
        column, row = 0, 0
        top = -560

        def place():
            nonlocal column, row
            x = 100 + 420 * column
            y = top + 170 * row
            column += 1
            if column == 6:
                column, row = 0, row + 1
            return x, y

        def lab(x, y, net):
            nonlocal labels
            labels += 1
            out.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{labels} lab={net}}}")

        for item in self.items:
            kind = item[0]
            if kind == "T":
                if column:
                    column, row = 0, row + 1
                row += 1
                out.append(f"T {{{item[1]}}} 0 {top + 170 * row - 140} 0 0 0.5 0.5 {{}}")
                continue
            x, y = place()
            if kind == "M":
                _, name, model, w, l, d, g, s_, b, reason = item
                out.append(f"C {{{SYMBOLS[model]}}} {x} {y} 0 0 {{name={name} L={l:g} W={w:g} nf=1 "
                           f"mult=1 model={model} spiceprefix=X}}")
                upper, lower = (s_, d) if model.startswith("pfet") else (d, s_)
                lab(x + 20, y - 30, upper)
                lab(x - 20, y, g)
                lab(x + 20, y + 30, lower)
                lab(x + 20, y, b)
            elif kind == "R":
                _, name, w, l, top_net, bottom_net, reason = item
                out.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name} W={w:g} L={l:g} "
                           f"model=res_high_po spiceprefix=X mult=1}}")
                lab(x, y - 30, top_net)
                lab(x, y + 30, bottom_net)
                lab(x - 20, y, "VSS")
            elif kind == "C":
                _, name, side, top_net, bottom_net, reason = item
                out.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} W={side:g} "
                           f"L={side:g} MF=1 model=cap_mim_m3_1 spiceprefix=X}}")
                lab(x, y - 30, top_net)
                lab(x, y + 30, bottom_net)
            else:
                _, name, value, node, reason = item
                out.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value} "
                           f"footprint=1206 device=\"ceramic capacitor\"}}")
                lab(x, y - 30, node)
                lab(x, y + 30, "VSS")
            out.append(f"T {{{reason}}} {x + 60} {y - 45} 0 0 0.2 0.2 {{}}")
        return "\n".join(out) + "\n"


def build():
    s = Sheet()

    # power-on latch
    s.mos("MPOR", "pfet_01v8", 0.42, 0.5, "UP", "VSS", "VDDA", "VDDA", "POR pull-up, beats MNOR near |Vtp| + 0.2 V")
    s.mos("MNOR1", "nfet_01v8_lvt", 0.42, 4, "UP", "UPB", "UPS", "VSS", "POR pull-down, lvt holds UP low at low VDDA")
    s.mos("MNOR2", "nfet_01v8_lvt", 0.42, 4, "UPS", "UPB", "VSS", "VSS", "stacked, two off once up")
    s.mos("MPPOR", "pfet_01v8", 0.42, 0.5, "UPB", "UP", "VDDA", "VDDA", "POR feedback, standard Vt keeps UPB up at low VDDA")
    s.mos("MNPOR", "nfet_01v8", 0.42, 0.5, "UPB", "UP", "VSS", "VSS", "POR feedback")
    s.mim("CUP", 4, "UP", "VSS", "32 fF, UP starts low")
    s.mim("CUPB", 4, "VDDA", "UPB", "32 fF, UPB starts high")

    # power-down gate and drivers
    s.nand("PDG", "PD_N", "UP", "PD0", "PD unless PD_N and UP")
    s.inv("PDB", "PD0", "PDB", "PDB driver", wp=2.6, wn=1.3, l=DRIVER_L)
    s.inv("PD", "PDB", "PD", "PD driver", wp=4, wn=2, l=DRIVER_L)

    # release phases
    s.inv("CKB", "CK", "CKB", "CK complement, L 0.15 for a light CK load", l=0.15)
    s.nor("GL", "CK", "PHD", "PL", "low phase, waits for PHD to fall", la=0.15)
    s.nor("GH", "CKB", "PLD", "PH", "high phase, waits for PLD to fall")
    s.inv("PLB", "PL", "PLB", "low phase complement, 6 gates", wp=1.3, wn=0.65)
    s.inv("PHB", "PH", "PHB", "high phase complement, 6 gates", wp=1.3, wn=0.65)
    s.inv("PLD", "PLB", "PLD", f"gap delay, L={GAP_L:g} NMOS into 100 fF, about 25 ns at ff",
          wp=0.5, wn=0.42, lp=LOGIC_L, ln=GAP_L)
    s.inv("PHD", "PHB", "PHD", f"gap delay, L={GAP_L:g} NMOS into 100 fF, about 25 ns at ff",
          wp=0.5, wn=0.42, lp=LOGIC_L, ln=GAP_L)
    s.mim("CPLD", GAP_CAP, "PLD", "VSS", "gap delay, about 100 fF")
    s.mim("CPHD", GAP_CAP, "PHD", "VSS", "gap delay, about 100 fF")

    # release flops: rising CK, then falling CK
    s.flop("F1", "flop 1", "GO", "Q1", "PD", "PDB", "PL", "PLB", "PH", "PHB")
    s.flop("F2", "flop 2", "Q1", "Q2", "PD", "PDB", "PH", "PHB", "PL", "PLB")

    # output drivers and the HX delay
    s.inv("HD", "Q2", "HD", "drives the HVY and HX ladder", wp=2.6, wn=1.3, l=DRIVER_L)
    s.res("RHVY", 0.35, LADDER_L, "HD", "HVY", f"HVY edge, {LADDER_K} kOhm into CHVY")
    s.mim("CHVY", LADDER_CAP, "HVY", "VSS", "HVY edge, about 100 fF")
    s.res("RHX", 0.35, LADDER_L, "HVY", "HX", f"HX follows HVY, {LADDER_K} kOhm into CHX")
    s.mim("CHX", LADDER_CAP, "HX", "VSS", "HX follows HVY, about 100 fF")
    s.inv("HVYB", "HVY", "HVYB", "HVYB driver", wp=2.6, wn=1.3, l=DRIVER_L)
    s.inv("HXB", "HX", "HXB", "HXB driver", wp=2.6, wn=1.3, l=DRIVER_L)
    s.nand("GO", "PDB", "RDY", "GON", "release waits for RDY")
    s.inv("GOI", "GON", "GO", "GO into flop 1")
    for number, (value, node) in enumerate([("1f", "UP"), ("2f", "PD0"), ("1f", "CKB"), ("2f", "PL"),
                                            ("2f", "PH"), ("1f", "Q1"), ("2f", "Q2"), ("1f", "GO"),
                                            ("2f", "HD")], 1):
        s.wire(f"Cw{number}", value, node)

    s.title("Power-on delay, 16 falling CLK edges after UP")

    # counter reset and clock
    s.inv("RST", "UP", "RST", "reset while UP is low, one small load on UP")
    s.inv("RSTB", "RST", "RSTB", "reset, active low")
    s.tgate("ENT1", "EN_A", "FR_CF", "CL", "CLB", "enable latch in, open only while CLK is low")
    s.inv("ENI1", "EN_A", "EN_B", "enable latch")
    s.inv("ENI2", "EN_B", "EN", f"enable latch, L {KEEP_L:g} so that the input always wins", wp=0.5, wn=0.42,
          l=KEEP_L)
    s.tgate("ENT2", "EN_A", "EN", "CLB", "CL", "enable latch keep")
    s.nand("CG", "EN", "CLK", "CGB", "CLK gate, EN on top so that CG_M stays low when gated")
    s.inv("CGI", "CGB", "CG", "gated clock")
    s.nor("GCL", "CG", "CHD", "CL", "counter low phase, waits for CHD to fall")
    s.nor("GCH", "CGB", "CLD", "CH", "counter high phase, waits for CLD to fall")
    s.inv("CLB", "CL", "CLB", "counter low phase complement, 20 gates", wp=1.3, wn=0.65)
    s.inv("CHB", "CH", "CHB", "counter high phase complement, 20 gates", wp=1.3, wn=0.65)
    s.inv("CLD", "CLB", "CLD", f"gap delay, L={GAP_L:g} NMOS into 100 fF, about 25 ns at ff",
          wp=0.5, wn=0.42, lp=LOGIC_L, ln=GAP_L)
    s.inv("CHD", "CHB", "CHD", f"gap delay, L={GAP_L:g} NMOS into 100 fF, about 25 ns at ff",
          wp=0.5, wn=0.42, lp=LOGIC_L, ln=GAP_L)
    s.mim("CCLD", GAP_CAP, "CLD", "VSS", "gap delay, about 100 fF")
    s.mim("CCHD", GAP_CAP, "CHD", "VSS", "gap delay, about 100 fF")

    # twisted ring on falling CLK edges
    source = "J8_CF"
    for k in range(1, 9):
        s.flop(f"J{k}", f"stage {k}", source, f"JQ{k}", "RST", "RSTB", "CH", "CHB", "CL", "CLB")
        source = f"JQ{k}"
    s.nor("TC", "J8_CF", "JQ7", "TC", "count 15, JQ8 and not JQ7")
    s.flop("FR", "ready", "TC", "RDY", "RST", "RSTB", "CH", "CHB", "CL", "CLB")
    for number, (value, node) in enumerate([("2f", "RDY"), ("2f", "CLK"), ("4f", "CL"), ("4f", "CLB"),
                                            ("4f", "CH"), ("4f", "CHB"), ("3f", "RST"), ("3f", "RSTB")], 10):
        s.wire(f"Cw{number}", value, node)
    return s


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output")
    args = parser.parse_args()
    sheet = build()
    with open(args.output, "w") as handle:
        handle.write(sheet.render())
    devices = sum(1 for item in sheet.items if item[0] in "MC")
    print(f"wrote {args.output}: {devices} devices")


if __name__ == "__main__":
    main()
