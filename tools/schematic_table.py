#!/usr/bin/env python3
"""Types out an xschem schematic from a device table: tools/schematic_table.py TABLE OUT.sch

The table (cells/hp_servo.table) is the design source, with the reasons for
the sizes beside the devices; the schematic places each device in a column
of its group and joins its terminals by net labels."""
import sys

MOS = {"n": "nfet_01v8", "nl": "nfet_01v8_lvt", "p": "pfet_01v8", "pl": "pfet_01v8_lvt"}
AREA = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
        'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
        'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')

PORTS = ["EN", "OUT", "IIN", "VBF", "RANGE", "RANGE_W", "VDD", "VSS"]

groups = []   # (title, [devices])
def group(title):
    groups.append((title, []))
def m(name, kind, d, g, s, b, w, l, nf=1, note=""):
    groups[-1][1].append(("mos", name, kind, (d, g, s, b), w, l, nf, note))
def r(name, a, b, l, w=0.69, note=""):
    groups[-1][1].append(("res", name, (a, b), w, l, note))
def c(name, top, bot, w, l, note=""):
    groups[-1][1].append(("cap", name, (top, bot), w, l, note))

def inv(name, a, y, note=""):
    m(name + "P", "p", y, a, "VDD", "VDD", 0.84, 0.15)
    m(name + "N", "n", y, a, "VSS", "VSS", 0.42, 0.15, note=note)
def nand2(name, a, b, y, note=""):
    m(name + "PA", "p", y, a, "VDD", "VDD", 0.84, 0.15)
    m(name + "PB", "p", y, b, "VDD", "VDD", 0.84, 0.15)
    m(name + "NA", "n", y, a, name.lower() + "_mid", "VSS", 0.84, 0.15)
    m(name + "NB", "n", name.lower() + "_mid", b, "VSS", "VSS", 0.84, 0.15, note=note)
def nand3(name, a, b, cc, y, note=""):
    m(name + "PA", "p", y, a, "VDD", "VDD", 0.84, 0.15)
    m(name + "PB", "p", y, b, "VDD", "VDD", 0.84, 0.15)
    m(name + "PC", "p", y, cc, "VDD", "VDD", 0.84, 0.15)
    m(name + "NA", "n", y, a, name.lower() + "_m1", "VSS", 1.26, 0.15)
    m(name + "NB", "n", name.lower() + "_m1", b, name.lower() + "_m2", "VSS", 1.26, 0.15)
    m(name + "NC", "n", name.lower() + "_m2", cc, "VSS", "VSS", 1.26, 0.15, note=note)
def nor2(name, a, b, y, note=""):
    m(name + "PA", "p", name.lower() + "_mid", a, "VDD", "VDD", 1.68, 0.15)
    m(name + "PB", "p", y, b, name.lower() + "_mid", "VDD", 1.68, 0.15)
    m(name + "NA", "n", y, a, "VSS", "VSS", 0.42, 0.15)
    m(name + "NB", "n", y, b, "VSS", "VSS", 0.42, 0.15, note=note)
def tgate(name, x, y, gn, gp, note=""):
    m(name + "N", "n", x, gn, y, "VSS", 0.42, 0.15)
    m(name + "P", "p", x, gp, y, "VDD", 0.42, 0.15, note=note)

exec(open(sys.argv[1]).read())

out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
out.append("T {%s} -600 -680 0 0 0.4 0.4 {}" % TITLE)
out.append("T {Typed out by tools/schematic_table.py from %s: edit the table, not this file} -600 -630 0 0 0.2 0.2 {}" % sys.argv[1])
for i, p in enumerate(PORTS):
    out.append("C {devices/iopin.sym} -560 %d 0 0 {name=p%d lab=%s}" % (-560 + 40 * i, i + 1, p))
lab = [0]
def pin(x, y, net, left=False):
    lab[0] += 1
    flip = "0 0" if left else "0 1"
    out.append("C {devices/lab_pin.sym} %d %d %s {name=l%d sig_type=std_logic lab=%s}" % (x, y, flip, lab[0], net))
def text(x, y, s):
    if s:
        out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (s, x, y))
for col, (title, devs) in enumerate(groups):
    x0 = col * 1000
    y = -560
    out.append("T {%s} %d %d 0 0 0.3 0.3 {}" % (title, x0 - 20, y - 120))
    for dev in devs:
        if dev[0] == "mos":
            _, name, kind, (d, g, s, b), w, l, nf, note = dev
            model = MOS[kind]
            out.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=M%s L=%s W=%s nf=%d mult=1 %s model=%s spiceprefix=X}"
                       % (model, x0, y, name, l, w, nf, AREA, model))
            top, bot = (s, d) if kind.startswith("p") else (d, s)
            pin(x0 + 20, y - 30, top); pin(x0 - 20, y, g, left=True)
            pin(x0 + 20, y + 30, bot); pin(x0 + 20, y, b)
            text(x0 + 150, y - 8, note)
        elif dev[0] == "res":
            _, name, (a, b), w, l, note = dev
            out.append("C {sky130_fd_pr/res_high_po.sym} %d %d 2 0 {name=R%s W=%s L=%s model=res_high_po spiceprefix=X mult=1}"
                       % (x0 + 20, y, name, w, l))
            pin(x0 + 20, y - 30, a); pin(x0 + 20, y + 30, b); pin(x0 + 40, y, "VSS")
            text(x0 + 110, y - 8, note)
        else:
            _, name, (top, bot), w, l, note = dev
            out.append("C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=C%s model=cap_mim_m3_1 W=%s L=%s MF=1 spiceprefix=X}"
                       % (x0 + 20, y, name, w, l))
            pin(x0 + 20, y - 30, top); pin(x0 + 20, y + 30, bot)
            text(x0 + 90, y - 8, note)
        y += 120
open(sys.argv[2], "w").write("\n".join(out) + "\n")
