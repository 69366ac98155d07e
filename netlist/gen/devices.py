MODELS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8",
          "nl": "sky130_fd_pr__nfet_01v8_lvt", "ph": "sky130_fd_pr__pfet_01v8_hvt", "pl": "sky130_fd_pr__pfet_01v8_lvt"}


def fmt(x):
    return f"{x:.4g}"


def fet(name, d, g, s, b, kind, w, l, note=""):
    area, perim = w * 0.29, 2 * (w + 0.29)
    line = (f"x{name} {d} {g} {s} {b} {MODELS[kind]} w={fmt(w)} l={fmt(l)} "
            f"ad={fmt(area)} as={fmt(area)} pd={fmt(perim)} ps={fmt(perim)}")
    return line + (f" ; {note}" if note else "")


def inv(name, a, y, wn, wp, l=0.15, note="", vdd="vdd", vss="vss", nkind="n", pkind="p", pl=None):
    return [fet(f"mp{name}", y, a, vdd, vdd, pkind, wp, pl or l, note),
            fet(f"mn{name}", y, a, vss, vss, nkind, wn, l)]


import re


def annotate(text, notes):
    """Add NOTES[pattern] to every device line that has no comment, by the first pattern its name matches."""
    out = []
    for line in text.splitlines():
        if line.startswith("x") and ";" not in line and " sky130_fd_pr__" in line:
            name = line.split()[0][1:]
            for pattern, note in notes:
                if re.fullmatch(pattern, name):
                    line += f" ; {note}"
                    break
            else:
                raise ValueError(f"no note for {name}")
        out.append(line)
    return "\n".join(out) + "\n"
