import sys
from devices import annotate, fet, inv

P = dict(stages=2, light=0, ps_w=11.5, ns_w=4.3, s_l=0.5, inv_wn=0.5, inv_wp=1.0, cap=(1.95, 0.7), detector="plain", det_n="nl", decap=None, finish=True, hvt=True, fin=(0.5, 1.0),
         det_wn=0.6, det_wp=2.5, det_p="pl", det_pl=0.5, ptype="pl", hi=(0.42, 0.5, 2.0), lo=(2.0, 0.42, 1.0),
         ton_wn=0.42, ton_wp=0.84, ton_l=0.18, ton_n=6, nand_pa=(0.84, 0.84), toff_n=3, toff_w=((0.42, 0.84), (0.42, 0.84), (0.42, 0.84)), delay_l=0.155,
         drive={"pa_en": (3.5, 12.5), "pa_enb": (3.5, 12.5), "pc": (3.5, 12.5), "pd": (2.0, 7.2)},
         mid={"pa_en": (1.0, 3.0), "pa_enb": (1.0, 3.0), "pc": (1.0, 3.0), "pd": (0.6, 1.8)},
         first={"pa_en": (0.5, 1.25), "pd": (0.42, 0.84)},
         tg={"pa_enb": (0.5, 1.0), "pc": (0.42, 0.84)},
         split_tg=(0.42, 0.84), couple={"pa_en": ((0, 0), (0.42, 1.0)), "pd": ((0, 0), (0.42, 1.0))}, split_first=(0.84, 1.68), split_couple=(0.42, 1.0), split_out=(0.84, 1.68))


def split(name, x, true, comp, p):
    """x to true (two inverters) and comp (pass gate, one inverter), matched in delay."""
    n1, n2 = f"{name}_i", f"{name}_t"
    tn, tp = p["split_tg"]
    fn, fp = p["split_first"]
    on, op = p["split_out"]
    lines = inv(f"{name}a", x, n1, fn, fp)
    lines += inv(f"{name}b", n1, true, on, op)
    lines += [fet(f"mn{name}tg", x, "vdd", n2, "vss", "n", tn, 0.15, "always on, stands in for the first inverter"),
              fet(f"mp{name}tg", x, "vss", n2, "vdd", "p", tp, 0.15)]
    lines += inv(f"{name}c", n2, comp, on, op)
    cn, cp = p["split_couple"]
    if cn:
        lines += inv(f"{name}x", true, comp, cn, cp, note="couples the pair so both cross together")
        lines += inv(f"{name}y", comp, true, cn, cp)
    return lines


def driver(x, odd, even, p):
    """NOT x onto odd (three inverters), x onto even (pass gate and two inverters)."""
    lines = []
    fn, fp = p["first"][odd]
    lines += inv(f"{odd}1", x, f"{odd}_1", fn, fp)
    mn, mp = p["mid"][odd]
    lines += inv(f"{odd}2", f"{odd}_1", f"{odd}_2", mn, mp)
    dn, dp = p["drive"][odd]
    lines += inv(f"{odd}3", f"{odd}_2", odd, dn, dp)
    tn, tp = p["tg"][even]
    lines += [fet(f"mn{even}tg", x, "vdd", f"{even}_1", "vss", "n", tn, 0.15, "always on, matches the first inverter of the other side"),
              fet(f"mp{even}tg", x, "vss", f"{even}_1", "vdd", "p", tp, 0.15)]
    mn, mp = p["mid"][even]
    lines += inv(f"{even}2", f"{even}_1", f"{even}_2", mn, mp)
    dn, dp = p["drive"][even]
    lines += inv(f"{even}3", f"{even}_2", even, dn, dp)
    # cross-coupled pairs pull the two sides through together
    for stage, size in enumerate(p["couple"][odd], start=1):
        wn, wp, l = (size + (0.15,))[:3]
        a, b = (f"{odd}_{stage}", f"{even}_{stage}") if stage < 3 else (odd, even)
        if wn:
            lines += inv(f"x{odd}{stage}", a, b, wn, wp, l=l, note="couples the two sides so they cross together")
            lines += inv(f"x{even}{stage}", b, a, wn, wp, l=l)
    return lines


def build(p=P):
    lines = [".subckt frotx_pwgen vdd vss en vbn vbp trig pa_en pa_enb pc pd", "", "* ENABLE"]
    lines += inv("en1", "en", "enbb", 0.42, 0.84)
    lines += inv("en2", "enbb", "enp", 0.42, 0.84)
    lines += ["", "* INPUT"]
    lines += inv("in1", "trig", "trigb", 0.42, 0.84)
    lines += inv("in2", "trigb", "x0", 0.84, 1.68)

    dw, dl = p["decap"] or (0, 0)
    if dw:
      lines += ["", "* BIAS DECOUPLING"]
      lines += [fet("mdn", "vss", "vbn", "vss", "vss", "nl", dw, dl, "holds vbn against the kick of the starving drains"),
              fet("mdp", "vdd", "vbp", "vdd", "vdd", "pl", dw, dl, "holds vbp likewise")]

    lines += ["", "* STARVED LINE"]
    node = "x0"
    for k in range(1, p["stages"] + 1):
        out = f"s{k}"
        first = k == 1
        lines += [fet(f"mps{k}", f"a{k}", "vbp", "vdd", "vdd", p["ptype"], p["ps_w"], p["s_l"], "starving pfet, mirror of vbp" if first else ""),
                  fet(f"mpy{k}", f"a{k}", "enp", "vdd", "vdd", "p", 1.0, 0.15, "bypass, plain inverter while en is low" if first else ""),
                  fet(f"mpi{k}", out, node, f"a{k}", "vdd", "p", p["inv_wp"], 0.15),
                  fet(f"mni{k}", out, node, f"b{k}", "vss", "n", p["inv_wn"], 0.15),
                  fet(f"mny{k}", f"b{k}", "enbb", "vss", "vss", "n", 0.5, 0.15),
                  fet(f"mns{k}", f"b{k}", "vbn", "vss", "vss", "n", p["ns_w"], p["s_l"], "starving nfet, mirror of vbn" if first else "")]
        cw, cl = p["cap"] or (0, 0)
        if cw:
          lines += [fet(f"mcn{k}", "vss", out, "vss", "vss", "n", cw, cl, "gate load, tracks the devices better than a MIM capacitor" if first else ""),
                  fet(f"mcp{k}", "vdd", out, "vdd", "vdd", "p", cw, cl)]
        if p["detector"] == "plain":
            lines += inv(f"r{k}", out, f"r{k}", p["det_wn"], p["det_wp"], nkind=p.get("det_n", "n"), pkind=p.get("det_p", "p"), pl=p.get("det_pl"), note="plain inverter reads the ramp near vdd/2" if first else "")
            if p.get("finish"):
                lines += [fet(f"mpfin{k}", f"a{k}", f"r{k}", "vdd", "vdd", "p", p["fin"][1], 0.15,
                              "once the ramp is read, takes the node to its rail so the next window starts alike" if first else ""),
                          fet(f"mnfin{k}", f"b{k}", f"r{k}", "vss", "vss", "n", p["fin"][0], 0.15)]
            lines += inv(f"q{k}", f"r{k}", f"q{k}", 0.5 if k < p["stages"] else 1.0, 1.0 if k < p["stages"] else 2.0)
        else:
            # later of a high and a low threshold, so each ramp runs about vdd less one vt
            wn, ln_, wp = p["hi"]
            lines += [fet(f"mph{k}", f"h{k}", out, "vdd", "vdd", "p", wp, 0.15, "high threshold: strong pfet, long nfet" if first else ""),
                      fet(f"mnh{k}", f"h{k}", out, "vss", "vss", "n", wn, ln_)]
            wn, lp, wp = p["lo"]
            lines += [fet(f"mpl{k}", f"l{k}", out, "vdd", "vdd", "p", wp, lp, "low threshold: long pfet, strong nfet" if first else ""),
                      fet(f"mnl{k}", f"l{k}", out, "vss", "vss", "n", wn, 0.15)]
            lines += [fet(f"mpc{k}a", f"pc{k}", f"h{k}", "vdd", "vdd", "p", 1.0, 0.15, "C-element, moves when both thresholds agree" if first else ""),
                      fet(f"mpc{k}b", f"q{k}", f"l{k}", f"pc{k}", "vdd", "p", 1.0, 0.15),
                      fet(f"mnc{k}a", f"q{k}", f"h{k}", f"nc{k}", "vss", "n", 0.5, 0.15),
                      fet(f"mnc{k}b", f"nc{k}", f"l{k}", "vss", "vss", "n", 0.5, 0.15)]
        node = f"q{k}"
    ln_node = node

    lines += ["", "* COMPLEMENTS"]
    lines += split("ca", "x0", "ta", "tab", p)
    lines += split("cb", ln_node, "tb", "tbb", p)

    # the line inverts for an odd stage count, so the window is open while ta equals tb
    lines += ["", "* WINDOW"]
    if p["stages"] % 2:
        hi, lo = ("ta", "tb"), ("tab", "tbb")
    else:
        hi, lo = ("ta", "tbb"), ("tab", "tb")
    # xo high when the pair differs: pull-down when ta == tb (odd line) and so on
    a, ab = "ta", "tab"
    b, bb = (lo[1], hi[1]) if False else (("tbb", "tb") if p["stages"] % 2 else ("tb", "tbb"))
    # b is the line copy that equals trig once the line has caught up
    lines += [fet("mxp1", "xm1", ab, "vdd", "vdd", "p", 1.0, 0.15), fet("mxp2", "xo", b, "xm1", "vdd", "p", 1.0, 0.15),
              fet("mxp3", "xm2", a, "vdd", "vdd", "p", 1.0, 0.15), fet("mxp4", "xo", bb, "xm2", "vdd", "p", 1.0, 0.15),
              fet("mxn1", "xo", a, "xn1", "vss", "n", 0.5, 0.15), fet("mxn2", "xn1", b, "vss", "vss", "n", 0.5, 0.15),
              fet("mxn3", "xo", ab, "xn2", "vss", "n", 0.5, 0.15), fet("mxn4", "xn2", bb, "vss", "vss", "n", 0.5, 0.15)]
    lines += [fet("mgp1", "wb", "xo", "vdd", "vdd", "p", 0.84, 0.15), fet("mgp2", "wb", "enp", "vdd", "vdd", "p", 0.84, 0.15),
              fet("mgn1", "wb", "xo", "gm", "vss", "n", 0.84, 0.15), fet("mgn2", "gm", "enp", "vss", "vss", "n", 0.84, 0.15)]
    lines += inv("w", "wb", "w", 0.84, 1.68)

    lines += ["", "* TURN-ON AND TURN-OFF DELAYS"]
    node = "w"
    for k in range(1, p["ton_n"] + 1):
        lines += inv(f"don{k}", node, f"won{k}", p["ton_wn"], p["ton_wp"], l=p["ton_l"])
        node = f"won{k}"
    on = node
    node = "w"
    for k in range(1, p["toff_n"] + 1):
        wn, wp = p["toff_w"][k - 1]
        lines += inv(f"doff{k}", node, f"woff{k}", wn, wp, l=p["delay_l"])
        node = f"woff{k}"
    offb = node

    # both outputs come from NAND gates, so opening and closing see the same gate
    lines += ["", "* GATES"]
    gn, gp = p["nand_pa"]
    lines += [fet("mnap1", "pn", "w", "vdd", "vdd", "p", gp, 0.15), fet("mnap2", "pn", on, "vdd", "vdd", "p", gp, 0.15),
              fet("mnan1", "pn", "w", "pm", "vss", "n", gn, 0.15), fet("mnan2", "pm", on, "vss", "vss", "n", gn, 0.15),
              fet("mncp1", "cn", "wb", "vdd", "vdd", "p", 0.84, 0.15), fet("mncp2", "cn", offb, "vdd", "vdd", "p", 0.84, 0.15),
              fet("mncn1", "cn", "wb", "cm", "vss", "n", 0.84, 0.15), fet("mncn2", "cm", offb, "vss", "vss", "n", 0.84, 0.15)]
    lines += ["", "* DRIVERS"]
    lines += driver("pn", "pa_en", "pa_enb", p)
    lines += driver("cn", "pd", "pc", p)
    lines += [".ends frotx_pwgen", ""]
    text = "\n".join(lines)
    if p.get("hvt"):
        # plain logic pfets are hvt: the standard pfet leaks about 40 nA/um at ff_hot
        text = text.replace("sky130_fd_pr__pfet_01v8 ", "sky130_fd_pr__pfet_01v8_hvt ")
    return annotate(text, NOTES)


NOTES = [
    (r"m[pn]en\d", "enable buffer, minimum"),
    (r"m[pn]in1", "trig input, light load on the driving buffer"),
    (r"m[pn]in2", "drives the first stage and the split"),
    (r"mps\d", "starving pfet, as stage 1"),
    (r"mns\d", "starving nfet, as stage 1"),
    (r"m[pn]y\d", "bypass, makes a plain inverter in sleep"),
    (r"m[pn]i\d", "switch of the starved stage, well above the starving current"),
    (r"mc[np]\d", "gate load, as stage 1"),
    (r"m[pn]r\d", "reads the ramp near vdd/2, lvt to stay fast at ss_cold"),
    (r"m[pn]fin\d", "takes the node to its rail after the read"),
    (r"m[pn]q\d", "restores a sharp edge for the next stage"),
    (r"m[pn]c[ab]a", "split, first inverter of the true side"),
    (r"m[pn]c[ab][bc]", "split output, drives four XOR gates"),
    (r"m[pn]c[ab][xy]", "weak cross-coupling of the split pair"),
    (r"m[pn]c[ab]tg", "pass gate of the complement side"),
    (r"mx[pn]\d", "XOR, pfets twice the nfets"),
    (r"mg[pn]\d", "en gate of the window"),
    (r"m[pn]w", "window buffer, drives both delay chains and gates"),
    (r"m[pn]don\d", "turn-on delay, length sets t_on"),
    (r"m[pn]doff\d", "turn-off delay, length sets t_off"),
    (r"mna[pn]\d", "NAND for pa_en"),
    (r"mnc[pn]\d", "NAND for pc and pd"),
    (r"m[pn]x(pa_enb?|pc|pd)\d", "cross-coupling of the output pair"),
    (r"m[pn](pa_enb?|pc|pd)tg", "pass gate, stands in for the first inverter"),
    (r"m[pn](pa_enb?|pc|pd)1", "first stage of the taper"),
    (r"m[pn](pa_enb?|pc|pd)2", "middle of the taper"),
    (r"m[pn](pa_enb?|pc|pd)3", "drives the PA core input and its wire"),
    (r"md[np]", "decoupling of the bias lines"),
]


if __name__ == "__main__":
    sys.stdout.write(f"* Generated by netlist/gen/pwgen.py: edit the generator, not this file.\n" + build())
