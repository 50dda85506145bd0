#!/usr/bin/env python3
"""Writes xschem/dco.sch, and the same circuit as a SPICE subcircuit for quick decks, from one parameter set.

Usage: python3 xschem/generate_dco.py xschem/dco.sch build/dco_quick.spice [JSON overrides]
"""
import json
import sys

P = dict(
    wn=24, ln=0.15, wp=72, lp=0.15, ring_mult=2, bl=4,
    nt_w=12, nt_l=1, pt_w=6, pt_l=1, dec_w=30, dec_mf=2, pdec_w=10, nref=1, boost=8,
    fix=80, seg=[21, 42, 84],
    pref_n=1, pref_p=1,
    cfix_w=3.6, cfix_mf=0, wire_ring=20,
    band_w=2.8, fine_w=0.42, fine_l=0.15, fine_scale=1,
    bsw_w=1.4, en_w=40, nsw_w=[4, 8, 16], psw_w=[4, 8, 16],
    mp9=4, mn51=4, mn53=4, mp12=2.7, mn54=0.95, mp13=3, mn55=3,
)

PORTS = ["vreg", "vdd", "vss", "en", "ibias", "range2", "range1", "range0", "band3", "band2", "band1",
         "band0"] + [f"fine{b}" for b in range(7, -1, -1)] + ["out"]
PORT_SYM = {"vreg": "iopin", "vdd": "iopin", "vss": "iopin", "out": "opin"}


def fmt(v):
    return f"{v:g}"


def build(p):
    groups = []

    def group(title):
        groups.append((title, []))
        return groups[-1][1]

    def mos(g, name, kind, d, gate, s, w, l, mult, label):
        bulk = "vss" if kind == "n" else ("vdd" if s == "vdd" else "vreg")
        g.append(dict(name=name, kind=kind, pins=(d, gate, s, bulk),
                      W=w, L=l, mult=mult, label=label))

    def mim(g, name, a, b, w, mf, label):
        g.append(dict(name=name, kind="mim", pins=(a, b), W=w, mult=mf, label=label))

    def cap(g, name, a, value, label):
        g.append(dict(name=name, kind="c", pins=(a, "vss"), value=value, label=label))

    seg = p["seg"]
    ratio = (p["fix"] + sum(seg)) / p["fix"]

    g = group("ring between vreg and vstarve, the sink sets the current")
    for i in (1, 2, 3):
        prev = f"ring{3 if i == 1 else i - 1}"
        mos(g, f"MP{i}", "p", f"ring{i}", prev, "vreg", p["wp"], p["lp"], p["ring_mult"],
            "Lmin, 3x MN1 for equal edges, two of 72 um for the model bin" if i == 1 else "as MP1")
    for i in (1, 2, 3):
        prev = f"ring{3 if i == 1 else i - 1}"
        mos(g, f"MN{i}", "n", f"ring{i}", prev, f"switch{i}", p["wn"], p["ln"], p["ring_mult"],
            "Lmin so the ring passes the top range current on 1.3 V at ss, the sink sets the noise" if i == 1 else "as MN1")
    for i in (1, 2, 3):
        mos(g, f"MN{3 + i}", "n", f"switch{i}", "en", "vstarve", p["en_w"], 0.15, 1,
            "enable, drops under 20 mV at the top range" if i == 1 else "as MN4")
    mos(g, "MP4", "p", "ring1", "en", "vreg", 0.42, 0.15, 1, "min size, holds ring1 high when off")
    c = 1
    mim(g, f"C{c}", "vstarve", "vreg", p["dec_w"], p["dec_mf"], "3.6 pF to vreg, holds vstarve over a cycle and moves it with vreg")
    c += 1

    g = group("starving sink, fixed part and range segments of 1/4, 1/2 and 1 of it")
    n = 7
    m = 5
    mos(g, f"MN{n}", "n", "vstarve", "nbias", "vss", p["nt_w"], p["nt_l"], p["fix"],
        f"fixed, {p['fix']} units, L=1 and large area for flicker, saturated above 0.15 V")
    n += 1
    for k in range(3):
        mos(g, f"MN{n}", "n", f"segment{k}", "nbias", "vss", p["nt_w"], p["nt_l"], seg[k],
            f"range{k}, {seg[k]} units, {seg[k] / p['fix']:.2f} of fixed")
        n += 1
        mos(g, f"MN{n}", "n", "vstarve", f"range{k}", f"segment{k}", p["nsw_w"][k], 0.15, 1,
            f"range{k} switch, scaled with its segment")
        n += 1
    g = group("bias, ibias scaled up 8x so that the sink gate settles within 40 ns of a range step")
    mos(g, f"MN{n}", "n", "ibias", "ibias", "vss", p["bl"] * 2, p["bl"], 1, "diode, 10 uA, long for matching")
    n += 1
    mos(g, f"MN{n}", "n", "boost", "ibias", "vss", p["bl"] * 2, p["bl"], p["boost"], f"{p['boost']}x the diode, long against vdd")
    n += 1
    mos(g, f"MP{m}", "p", "boost", "boost", "vdd", 2 * p["boost"] * p["bl"], p["bl"], 1, "diode on vdd, long for matching")
    m += 1
    mos(g, f"MP{m}", "p", "nbias", "boost", "vdd", 2 * p["boost"] * p["bl"], p["bl"], 1, "matches the diode, long against vdd")
    m += 1
    mos(g, f"MN{n}", "n", "nbias", "nbias", "vss", p["nt_w"], p["nt_l"], p["boost"],
        f"{p['boost']} sink units at 80 uA, sets the sink ratio")
    n += 1

    g = group("band inverters on vdd")
    for b in (3, 2, 1, 0):
        mos(g, f"MP{m}", "p", f"band{b}_b", f"band{b}", "vdd", 0.84, 0.15, 1, "static gate drive only")
        m += 1
        mos(g, f"MN{n}", "n", f"band{b}_b", f"band{b}", "vss", 0.42, 0.15, 1, "minimum size")
        n += 1

    g = group("band bank, binary, a set bit removes its capacitors, the same on every node")
    for i in (1, 2, 3):
        for b, mf in zip((3, 2, 1, 0), (8, 4, 2, 1)):
            mim(g, f"C{c}", f"ring{i}", f"plate{i}_{b}", p["band_w"], mf,
                f"{mf} units of 2.8 um, band 15 reaches past band 8 of the next range" if i == 1 else f"as ring1 band{b}")
            c += 1
            mos(g, f"MN{n}", "n", f"plate{i}_{b}", f"band{b}_b", "vss", p["bsw_w"], 0.15, mf,
                "Q near 10 at 1 GHz" if (i == 1 and b == 3) else "scaled with its capacitor")
            n += 1

    g = group("fine bank, nmos varactors with source and drain on the bit, the same on every node")
    for i in (1, 2, 3):
        for b in range(7, -1, -1):
            mos(g, f"MN{n}", "n", f"fine{b}", f"ring{i}", f"fine{b}", p["fine_w"], p["fine_l"],
                (2 ** b) * p["fine_scale"], f"{2 ** b} min-size units, 0.3 MHz a code at 0.75 GHz" if i == 1 else f"as ring1 fine{b}")
            n += 1

    g = group("output stage on vdd, switches where ring1 and ring2 cross")
    mos(g, f"MP{m}", "p", "mirror", "mirror", "vdd", p["mp9"], 0.15, 1, "mirror load")
    m += 1
    mos(g, f"MP{m}", "p", "diff_out", "mirror", "vdd", p["mp9"], 0.15, 1, "matches the mirror load")
    m += 1
    mos(g, f"MP{m}", "p", "diff_out", "en", "vdd", 0.42, 0.15, 1, "min size, out high when off")
    m += 1
    mos(g, f"MN{n}", "n", "mirror", "ring1", "pair_tail", p["mn51"], 0.15, 1, "small ring load")
    n += 1
    mos(g, f"MN{n}", "n", "diff_out", "ring2", "pair_tail", p["mn51"], 0.15, 1, "matches the pair")
    n += 1
    mos(g, f"MN{n}", "n", "pair_tail", "en", "vss", p["mn53"], 0.15, 1, "tail and enable in one")
    n += 1
    mos(g, f"MP{m}", "p", "out_b", "diff_out", "vdd", p["mp12"], 0.15, 1, "skewed with the nmos, duty near 50% at 0.8 GHz")
    m += 1
    mos(g, f"MN{n}", "n", "out_b", "diff_out", "vss", p["mn54"], 0.15, 1, "weak, sets the threshold with the pmos")
    n += 1
    mos(g, f"MP{m}", "p", "out", "out_b", "vdd", p["mp13"], 0.15, 1, "drives divider and switch")
    m += 1
    mos(g, f"MN{n}", "n", "out", "out_b", "vss", p["mn55"], 0.15, 1, "balanced with the pmos")
    n += 1

    g = group("estimated wire loads")
    wires = [("ring1", p["wire_ring"], "about 100 um of metal")]
    wires += [(f"ring{i}", p["wire_ring"], "as ring1") for i in (2, 3)]
    wires += [("vstarve", 10, "starving bus"), ("ibias", 3, "short"), ("boost", 3, "short"), ("nbias", 15, "along the sink array")]
    wires += [(f"switch{i}", 2, "short") for i in (1, 2, 3)]
    wires += [(f"segment{k}", 2, "short") for k in range(3)]
    wires += [(f"band{b}_b", 10, "runs along three banks") for b in (3, 2, 1, 0)]
    wires += [(f"plate{i}_{b}", 1, "short") for i in (1, 2, 3) for b in (3, 2, 1, 0)]
    wires += [("mirror", 2, "short"), ("diff_out", 2, "short"), ("pair_tail", 1, "short"),
              ("out_b", 2, "short"), ("out", 3, "to the cell edge")]
    for net, value, label in wires:
        cap(g, f"Cw_{net}", net, f"{value}f", label)
    return groups, ratio


MOS_TAIL = ("nf=1 ad=\"'W * 0.29'\" as=\"'W * 0.29'\" pd=\"'2*(W + 0.29)'\" ps=\"'2*(W + 0.29)'\" "
            "nrd=0 nrs=0 sa=0 sb=0 sd=0")
LVS = ("lvs_format=\"@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as "
       "pd=@pd ps=@ps m=@mult\"")


def schematic(groups, path):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {Starved ring DCO with range trim, band and fine banks} 0 -1400 0 0 0.4 0.4 {}",
             "T {Written by xschem/generate_dco.py, whose parameters are the ones to edit} 0 -1440 0 0 0.3 0.3 {}",
             "T {lvs_format is set on every MOSFET so that the netlist keeps ad, as, pd and ps} "
             "0 -1360 0 0 0.3 0.3 {}"]
    label_count = 0
    for index, port in enumerate(PORTS):
        x = 200 * (index // 7)
        y = -1300 + 30 * (index % 7)
        sym = PORT_SYM.get(port, "ipin")
        lines.append(f"C {{devices/{sym}.sym}} {x} {y} 0 0 {{name=p{index + 1} lab={port}}}")

    def lab(x, y, flip, net):
        nonlocal label_count
        label_count += 1
        lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label_count} sig_type=std_logic lab={net}}}")

    y0 = -1000
    for title, items in groups:
        lines.append(f"T {{{title}}} 0 {y0} 0 0 0.3 0.3 {{}}")
        y = y0 + 150
        for index, dev in enumerate(items):
            x = 250 * (index % 12)
            yy = y + 250 * (index // 12)
            if dev["kind"] in ("n", "p"):
                d, gate, s, b = dev["pins"]
                sym = "nfet_01v8" if dev["kind"] == "n" else "pfet_01v8"
                lines.append(f"C {{sky130_fd_pr/{sym}.sym}} {x} {yy} 0 0 {{name={dev['name']} L={fmt(dev['L'])} "
                             f"W={fmt(dev['W'])} {MOS_TAIL} mult={dev['mult']} model={sym} spiceprefix=X {LVS}}}")
                top, bottom = (d, s) if dev["kind"] == "n" else (s, d)
                lab(x + 20, yy - 30, 1, top)
                lab(x - 20, yy, 0, gate)
                lab(x + 20, yy + 30, 1, bottom)
                lab(x + 20, yy, 1, b)
            elif dev["kind"] == "mim":
                a, b = dev["pins"]
                w = fmt(dev["W"])
                lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {yy} 0 0 {{name={dev['name']} "
                             f"model=cap_mim_m3_1 W={w} L={w} MF={dev['mult']} spiceprefix=X}}")
                lab(x, yy - 30, 1, a)
                lab(x, yy + 30, 1, b)
            else:
                a, b = dev["pins"]
                lines.append(f"C {{devices/capa.sym}} {x} {yy} 0 0 {{name={dev['name']} m=1 value={dev['value']} "
                             "footprint=1206 device=\"ceramic capacitor\"}")
                lab(x, yy - 30, 1, a)
                lab(x, yy + 30, 1, b)
            lines.append(f"T {{{dev['label']}}} {x + 20} {yy - 80} 0 0 0.2 0.2 {{}}")
        y0 = y + 250 * ((len(items) - 1) // 12 + 1) + 100
    open(path, "w").write("\n".join(lines) + "\n")


def spice(groups, path):
    lines = [".subckt dco " + " ".join(PORTS)]
    for title, items in groups:
        for dev in items:
            if dev["kind"] in ("n", "p"):
                model = "sky130_fd_pr__nfet_01v8" if dev["kind"] == "n" else "sky130_fd_pr__pfet_01v8"
                w = dev["W"]
                lines.append(f"X{dev['name']} {' '.join(dev['pins'])} {model} L={fmt(dev['L'])} W={fmt(w)} nf=1 "
                             f"ad={fmt(w * 0.29)} as={fmt(w * 0.29)} pd={fmt(2 * (w + 0.29))} ps={fmt(2 * (w + 0.29))} "
                             f"mult={dev['mult']} m={dev['mult']}")
            elif dev["kind"] == "mim":
                w = fmt(dev["W"])
                lines.append(f"X{dev['name']} {' '.join(dev['pins'])} sky130_fd_pr__cap_mim_m3_1 W={w} L={w} "
                             f"MF={dev['mult']} m={dev['mult']}")
            else:
                lines.append(f"{dev['name']} {' '.join(dev['pins'])} {dev['value']}")
    lines.append(".ends")
    open(path, "w").write("\n".join(lines) + "\n")


if __name__ == "__main__":
    params = dict(P)
    if len(sys.argv) > 3:
        params.update(json.loads(sys.argv[3]))
    groups, ratio = build(params)
    if sys.argv[1] != "-":
        schematic(groups, sys.argv[1])
    spice(groups, sys.argv[2])
    print(f"range ratio {ratio:.3f}", file=sys.stderr)
