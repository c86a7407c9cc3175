#!/usr/bin/env python3
"""Type out the mirror and decap schematics of the steering tree: python3 gen_mirrors.py OUTDIR"""
import sys

OUT = sys.argv[1] if len(sys.argv) > 1 else "."

P = dict(
    # mirror_n
    nb_w=40, nb_l=4, nb_nf=4,        # bottom unit
    nt_w=50, nt_l=1, nt_nf=2,        # top unit
    ntail_w=10, ntail_l=4, ntail_nf=1,
    # mirror_p
    pb_w=200, pb_l=2.5, pb_nf=8,
    pt_w=400, pt_l=2, pt_nf=8,
    ptail_w=50, ptail_l=2.5, ptail_nf=2,
    sw_w=1, sw_l=0.5,
    # decaps, cells of 30 x 30 um
    mim_w=30, mim_l=30,
    mim_na=3, mim_nb=1, mim_pa=5, mim_pb=2,
)
P.update({k: type(P[k])(v) for k, v in (a.split("=") for a in sys.argv[2:])})


def fmt(x):
    s = ("%.4f" % x).rstrip("0").rstrip(".")
    return s


class Sheet:
    def __init__(self):
        self.lines = []
        self.pins = 0
        self.labels = 0

    def text(self, x, y, s, size=0.3):
        self.lines.append("T {%s} %s %s 0 0 %s %s {}" % (s, x, y, size, size))

    def label(self, x, y, net, rot=0):
        self.labels += 1
        self.lines.append("C {devices/lab_pin.sym} %s %s %d 0 {name=l%d sig_type=std_logic lab=%s}"
                          % (x, y, rot, self.labels, net))

    def port(self, x, y, net):
        self.pins += 1
        self.lines.append("C {devices/iopin.sym} %s %s 0 0 {name=p%d lab=%s}" % (x, y, self.pins, net))

    def fet(self, kind, x, y, name, d, g, s, b, w, l, nf, note, model):
        body = ("{name=%s\nL=%s\nW=%s\nnf=%s\nmult=1\n"
                "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
                "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
                "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
                "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
                "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
                "sa=0 sb=0 sd=0\nmodel=%s\nspiceprefix=X\n}") % (name, fmt(l), fmt(w), nf, model)
        self.lines.append("C {sky130_fd_pr/%s.sym} %s %s 0 0 %s" % (model, x, y, body))
        top, bottom = (d, s) if kind == "n" else (s, d)
        self.label(x + 20, y - 30, top, 2)
        self.label(x + 20, y + 30, bottom, 2)
        self.label(x - 20, y, g, 0)
        self.label(x + 20, y, b, 2)
        self.text(x + 110, y - 20, note, 0.25)

    def mim(self, x, y, name, top, bottom, mult, note):
        self.lines.append("C {sky130_fd_pr/cap_mim_m3_1.sym} %s %s 0 0 {name=%s model=cap_mim_m3_1 W=%s L=%s MF=%d spiceprefix=X}"
                          % (x, y, name, fmt(P["mim_w"]), fmt(P["mim_l"]), mult))
        self.label(x, y - 30, top, 2)
        self.label(x, y + 30, bottom, 2)
        self.text(x + 100, y - 20, note, 0.25)

    def cap(self, x, y, name, a, b, value, note):
        self.lines.append("C {devices/capa.sym} %s %s 0 0 {name=%s\nm=1\nvalue=%s}"
                          % (x, y, name, value))
        self.label(x, y - 30, a, 2)
        self.label(x, y + 30, b, 2)
        self.text(x + 60, y - 20, note, 0.25)

    def diode(self, x, y, name, anode, cathode, area, perim, note):
        self.lines.append("C {sky130_fd_pr/diode.sym} %s %s 0 0 {name=%s\nmodel=model__parasitic__diode_ps2dn\narea=%s\nperim=%s\n}"
                          % (x, y, name, fmt(area), fmt(perim)))
        self.label(x, y + 30, anode, 2)
        self.label(x, y - 30, cathode, 2)
        self.text(x + 60, y - 20, note, 0.25)

    def write(self, name):
        head = "v {xschem version=3.4.5 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
        with open("%s/%s.sch" % (OUT, name), "w") as f:
            f.write(head + "\n".join(self.lines) + "\n")


def well(w, l, nf):
    """n-well of one top device: fingers in a row, 1.5 um margin around the diffusion"""
    width = w / nf + 3.0
    length = nf * (l + 0.8) + 0.8 + 3.0
    return width * length, 2 * (width + length)


def mirror(pol):
    n = pol == "n"
    s = Sheet()
    rail, other = ("VSS", "VDD") if n else ("VDD", "VSS")
    inp, diode = ("NA", "NB") if n else ("PA", "PB")
    loop = diode + "1"
    en = "ENB" if n else "EN"
    outs = ["SNK%d" % k if n else "SRC%d" % k for k in range(4)]
    for i, net in enumerate(["VDD", "VSS", en, inp, diode, loop] + outs + ["TAIL0", "TAIL1"]):
        s.port(-300, -800 + 40 * i, net)

    model = "nfet_01v8_lvt" if n else "pfet_01v8_lvt"
    key = "n" if n else "p"
    bw, bl, bnf = P[key + "b_w"], P[key + "b_l"], P[key + "b_nf"]
    tw, tl, tnf = P[key + "t_w"], P[key + "t_l"], P[key + "t_nf"]
    why_bottom = ("bottom unit, W L %s um2 for matching, overdrive near %s V"
                  % (fmt(bw * bl), "0.1" if n else "0.08"))
    why_top = ("top unit, wide for weak inversion, L %s um for output resistance" % fmt(tl))
    why_master = why_top + ("" if n else ", own n-well at its source for headroom")
    why_output = why_top + ("" if n else ", n-well on VDD so no well charge reaches the output")

    # the top of a stack faces the output, the bottom sits on the rail
    def stack(col, name, bottom_drain, top_gate, top_drain, bottom_gate, master):
        x = 200 + 500 * col
        ytop, ybot = (-400, -200) if n else (-200, -400)
        top_body = "VSS" if n else (bottom_drain if master else "VDD")
        s.fet(pol, x, ytop, "MT" + name, top_drain, top_gate, bottom_drain, top_body,
              tw, tl, tnf, why_master if master else why_output, model)
        s.fet(pol, x, ybot, "MB" + name, bottom_drain, bottom_gate, rail, rail,
              bw, bl, bnf, why_bottom, model)
        if not n and master:
            area, perim = well(tw, tl, tnf)
            s.diode(x + 300, -100, "DW" + name, "VSS", bottom_drain, area, perim,
                    "n-well to substrate of MT%s, estimate for a %s x %s um well" % (name, fmt(tw / tnf + 3.0), fmt(tnf * (tl + 0.8) + 3.8)))

    # wilson master
    s.text(150, -600, "Wilson master", 0.4)
    mid = "NM" if n else "PM"
    # q1 takes its gate from its own port, so a bench can open the loop there
    stack(0, "1", mid, inp, inp, loop, True)          # Q1 below, Q4 diode on the input
    stack(1, "2", diode, inp, other, diode, True)     # Q2 diode below, Q3 returns to the rail

    # output stacks
    for k, out in enumerate(outs):
        stack(2 + k, "O%d" % k, ("N" if n else "P") + "MID%d" % k, inp, out, diode, False)

    # comparator tails
    tw_, tl_, tnf_ = P[key + "tail_w"], P[key + "tail_l"], P[key + "tail_nf"]
    for k in range(2):
        x = 3200 + 500 * k
        s.fet(pol, x, -300, "MTAIL%d" % k, "TAIL%d" % k, diode, rail, rail, tw_, tl_, tnf_,
              "5 uA comparator tail, quarter of a bottom unit", model)

    # enable switches
    swmodel = "nfet_01v8" if n else "pfet_01v8"
    for k, line in enumerate([inp, diode]):
        x = 3200 + 500 * k
        s.fet(pol, x, 100, "MEN%d" % k, line, en, rail, rail, P["sw_w"], P["sw_l"], 1,
              "enable switch, regular threshold for low leakage", swmodel)
    # wire loads to the other rail
    s.cap(4300, -300, "CX" + inp, inp, other, "5f", "wire-load estimate, line to the other rail")
    s.cap(4300, 100, "CX" + diode, diode, other, "2f",
          "wire-load estimate, line shielded by its own rail")
    if not n:
        area = P["mim_w"] * P["mim_l"] * (P["mim_pa"] + P["mim_pb"])
        s.cap(4800, -300, "CBP", "VDD", "VSS", "%sf" % fmt(area * 0.04),
              "bottom plate of the PA and PB decoupling over substrate, estimate")
    return s


def decap(pol):
    n = pol == "n"
    s = Sheet()
    rail = "VSS" if n else "VDD"
    inp, diode = ("NA", "NB") if n else ("PA", "PB")
    for i, net in enumerate([rail, inp, diode]):
        s.port(-300, -400 + 40 * i, net)
    k = "n" if n else "p"
    unit = P["mim_w"] * P["mim_l"] * 2e-3
    s.mim(100, -200, "C" + inp, inp, rail, P["mim_" + k + "a"],
          "about %s pF, dominant pole of the Wilson loop" % fmt(unit * P["mim_" + k + "a"]))
    s.mim(700, -200, "C" + diode, diode, rail, P["mim_" + k + "b"],
          "about %s pF" % fmt(unit * P["mim_" + k + "b"]))
    # line wire loads
    s.cap(100, 100, "CW" + inp, inp, rail, "50f", "wire-load estimate, line to its own rail")
    s.cap(700, 100, "CW" + diode, diode, rail, "50f", "wire-load estimate, line to its own rail")
    return s


for pol in "np":
    mirror(pol).write("mirror_" + pol)
    decap(pol).write("decap_" + pol)
