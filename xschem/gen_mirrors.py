#!/usr/bin/env python3
"""Type out the mirror and decap schematics of the steering tree: python3 gen_mirrors.py OUTDIR"""
import sys

from sheet import Sheet, number

OUT = sys.argv[1] if len(sys.argv) > 1 else "."

P = dict(
    # mirror_n
    nb_w=40, nb_l=4, nb_nf=4,        # bottom unit
    nt_w=50, nt_l=1, nt_nf=4,        # top unit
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


def mirror(pol):
    n = pol == "n"
    s = Sheet(__file__)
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
                  % (number(bw * bl), "0.1" if n else "0.08"))
    why_top = ("top unit, wide for weak inversion, L %s um for output resistance" % number(tl))
    why_input = why_top + ("" if n else ", n-well on VDD as in the output tops, so Q1 sits at their VDS")
    why_return = why_top + ("" if n else ", own n-well at its source, which lifts PA for the N feed's headroom")
    why_output = why_top + ("" if n else ", n-well on VDD so no well charge reaches the output")

    # the top of a stack faces the output, the bottom sits on the rail
    def stack(col, name, bottom_drain, top_gate, top_drain, bottom_gate, note):
        x = 200 + 500 * col
        ytop, ybot = (-400, -200) if n else (-200, -400)
        top_body = "VSS" if n else (bottom_drain if name == "2" else "VDD")
        s.fet(x, ytop, "MT" + name, model, top_drain, top_gate, bottom_drain, top_body,
              tw, tl, tnf, note)
        s.fet(x, ybot, "MB" + name, model, bottom_drain, bottom_gate, rail, rail,
              bw, bl, bnf, why_bottom)

    # wilson master
    s.title(150, -600, "Wilson master")
    mid = "NM" if n else "PM"
    # q1 takes its gate from its own port, so a bench can open the loop there
    stack(0, "1", mid, inp, inp, loop, why_input)        # Q1 below, Q4 diode on the input
    stack(1, "2", diode, inp, other, diode, why_return)  # Q2 diode below, Q3 returns to the rail

    # output stacks
    for k, out in enumerate(outs):
        stack(2 + k, "O%d" % k, ("N" if n else "P") + "MID%d" % k, inp, out, diode, why_output)

    # comparator tails
    tw_, tl_, tnf_ = P[key + "tail_w"], P[key + "tail_l"], P[key + "tail_nf"]
    for k in range(2):
        x = 3200 + 500 * k
        s.fet(x, -300, "MTAIL%d" % k, model, "TAIL%d" % k, diode, rail, rail, tw_, tl_, tnf_,
              "5 uA comparator tail, quarter of a bottom unit")

    # enable switches
    swmodel = "nfet_01v8" if n else "pfet_01v8"
    for k, line in enumerate([inp, diode]):
        x = 3200 + 500 * k
        s.fet(x, 100, "MEN%d" % k, swmodel, line, en, rail, rail, P["sw_w"], P["sw_l"], 1,
              "enable switch, regular threshold for low leakage")
    return s


def decap(pol):
    n = pol == "n"
    s = Sheet(__file__)
    rail = "VSS" if n else "VDD"
    inp, diode = ("NA", "NB") if n else ("PA", "PB")
    # decap_p keeps vss for its own substrate tie
    ports = [rail, inp, diode] if n else [rail, "VSS", inp, diode]
    for i, net in enumerate(ports):
        s.port(-300, -400 + 40 * i, net)
    k = "n" if n else "p"
    unit = P["mim_w"] * P["mim_l"] * 2e-3 + 2 * (P["mim_w"] + P["mim_l"]) * 0.19e-3

    # caps low is 12 % under typical
    def size(units):
        return "%s pF (%s pF with caps low)" % (number(round(unit * units, 1)),
                                                 number(round(0.88 * unit * units, 1)))

    count_a, count_b = P["mim_" + k + "a"], P["mim_" + k + "b"]
    s.mim(100, -200, "C" + inp, inp, rail, P["mim_w"], P["mim_l"], count_a,
          "%s, dominant pole of the Wilson loop, over 60 deg at every corner" % size(count_a))
    s.mim(700, -200, "C" + diode, diode, rail, P["mim_w"], P["mim_l"], count_b,
          "%s, holds the output gates against ripple, small beside %s to keep the second pole high"
          % (size(count_b), inp))
    return s


for pol in "np":
    mirror(pol).write(OUT, "mirror_" + pol)
    decap(pol).write(OUT, "decap_" + pol)
