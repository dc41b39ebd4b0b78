# korq_ota layout
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds", "korq_ota.gds")
SPICE = os.path.join(ROOT, "spice", "korq_ota.spice")

# Set every device size here, as in spice/korq_ota.spice: (type, W, L, nf)
DEV = {
    "MT": ("p", 150, 1, 30),
    "MP1": ("p", 80, 0.3, 8), "MP2": ("p", 80, 0.3, 8),
    "MSP": ("p", 75, 1, 15), "MSN": ("p", 75, 1, 15),
    "MCP": ("p", 75, 0.5, 15), "MCN": ("p", 75, 0.5, 15),
    "MKP": ("n", 60, 0.5, 15), "MKN": ("n", 60, 0.5, 15),
    "MBP": ("n", 84, 1.5, 14), "MBN": ("n", 84, 1.5, 14),
    "MGP": ("n", 25.55, 0.4, 7), "MGN": ("n", 25.55, 0.4, 7),
    "MSPN": ("n", 2, 0.15, 1), "MAPN": ("n", 1, 0.15, 2), "MSNN": ("n", 2, 0.15, 1), "MANN": ("n", 1, 0.15, 2),
    "MCPN": ("n", 2, 0.15, 1), "MHPN": ("n", 1, 0.15, 2), "MCNN": ("n", 2, 0.15, 1), "MHNN": ("n", 1, 0.15, 2),
    "MSPP": ("p", 2, 0.15, 2), "MAPP": ("p", 1, 0.15, 2), "MSNP": ("p", 2, 0.15, 2), "MANP": ("p", 1, 0.15, 2),
    "MCPP": ("p", 2, 0.15, 2), "MHPP": ("p", 1, 0.15, 2), "MCNP": ("p", 2, 0.15, 2), "MHNP": ("p", 1, 0.15, 2),
    "MF": ("n", 60, 0.5, 6), "MR": ("n", 60, 0.5, 6),
    "MFS": ("n", 36, 1.5, 6), "MRS": ("n", 36, 1.5, 6),
    "MCT": ("p", 160, 1, 32),
    "MC1": ("p", 68, 0.3, 8), "MC2": ("p", 68, 0.3, 8),
    "MD": ("n", 25.55, 0.4, 7), "MDX": ("n", 25.55, 0.4, 7),
}
# Set the MIM units here: name: (w, l, top plate net, bottom plate net)
BAL = 5.3
CAP = {"XCAP": (16, 16, "avg", "outp"), "XCSP": (6.5, 6.5, "ap", "sp"),
       "XCSN": (6.5, 6.5, "an", "sn"), "XCAN": (16, 16, "avg", "outn"), "XCB": (BAL, BAL, "avg", "vss")}

PORTS = "inp inn outp outn vbp vbpc vbnc vbn vcm vcmh sh shb ch chb vdd vss".split()
INNER = ["avg", "x", "xr", "tail"]

# Define the GDS layers (kit .lyp and Magic's gds input)
L = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
     "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
     "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nwell": (64, 20), "dnwell": (64, 18),
     "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "capm": (89, 44), "capvia": (70, 44), "m3lbl": (70, 5), "m4lbl": (71, 5)}

# Set the drawing rules used (um)
SD = 0.42      # source/drain strip between gates
GB = 0.36      # diffusion edge to gate bar
HB = 0.35      # gate bar height
TW = 0.41      # tap strip width
TP = 0.44      # met2 track pitch
TRW = 0.30     # met2 track width
CUT = {"licon": 0.17, "mcon": 0.17, "via1": 0.15, "via2": 0.2, "via3": 0.2, "capvia": 0.2}

shapes = []    # (layer, x0, y0, x1, y1, net)


def nm(v):
    return int(round(v * 1000))


def add(layer, x0, y0, x1, y1, net=None):
    shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net))


def cut(layer, xc, yc, net=None):
    h = CUT[layer] / 2
    add(layer, xc - h, yc - h, xc + h, yc + h, net)


def column(layer, xc, y0, y1, pitch, net=None):
    # Fill a vertical span with centred cuts
    size = CUT[layer]
    n = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    start = (y0 + y1) / 2 - (n - 1) * pitch / 2
    ys = [round(start + i * pitch, 3) for i in range(n)]
    for y in ys:
        cut(layer, xc, y, net)
    return ys


def row_of(layer, yc, x0, x1, pitch, net=None):
    # Fill a horizontal span with centred cuts
    size = CUT[layer]
    n = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    start = (x0 + x1) / 2 - (n - 1) * pitch / 2
    for i in range(n):
        cut(layer, round(start + i * pitch, 3), yc, net)


def finger(dev, gate, side="t", tie=None):
    return {"dev": dev, "g": gate, "side": side, "tie": tie}


def interleave(order, devs, source, drains, gates):
    # Build the nodes and fingers of devices interleaved in the given order around one source net
    tokens, kind = [], "s" if order[0] == order[1] else "d"
    for i, letter in enumerate(order):
        if kind == "d":
            near = [c for c in (order[i - 1] if i else None, letter) if c]
            assert len(set(near)) == 1, order
            tokens.append(drains[letter])
        else:
            tokens.append(source)
        tokens.append(finger(devs[letter], *gates[letter]))
        kind = "s" if kind == "d" else "d"
    tokens.append(drains[order[-1]] if kind == "d" else source)
    return tokens


def dummies(tokens, net):
    # Add a dummy finger tied to net at both island ends
    return [net, finger(None, net, "t", "l")] + tokens + [finger(None, net, "t", "r"), net]


def alternating(dev, gate, outer, inner, side="t"):
    # Fingers of one device with outer on both island ends and inner between
    tokens = [outer]
    for i in range(DEV[dev][3]):
        tokens += [finger(dev, gate, side), inner if i % 2 == 0 else outer]
    return tokens


def island(name, kind, tokens, body):
    devs = [t["dev"] for t in tokens[1::2] if t["dev"]]
    widths = {DEV[d][1] / DEV[d][3] for d in devs}
    assert len(widths) == 1 and all(DEV[d][0] == kind for d in devs), name
    lengths = [DEV[t["dev"]][2] if t["dev"] else None for t in tokens[1::2]]
    lengths = [x if x else next(v for v in lengths if v) for x in lengths]
    return {"name": name, "kind": kind, "W": widths.pop(), "tokens": tokens, "L": lengths, "body": body}


def width_of(isl):
    return len(isl["tokens"][0::2]) * SD + sum(isl["L"])


def draw_island(isl, xl, dt):
    # Draw diffusion, gates, contacts and gate bars of one island with its top edge at dt
    w, kind = isl["W"], isl["kind"]
    y0 = dt - w
    xr = xl + width_of(isl)
    add("diff", xl, y0, xr, dt)
    add("nsdm" if kind == "n" else "psdm", xl - 0.125, y0 - 0.125, xr + 0.125, dt + 0.125)
    nodes, gates, x = [], [], xl
    for i, tok in enumerate(isl["tokens"]):
        if i % 2 == 0:
            xc = x + SD / 2
            lys = column("licon", xc, y0 + 0.06, dt - 0.06, 0.34, tok)
            ys = column("mcon", xc, y0 + 0.1, dt - 0.1, 0.36, tok)
            add("li", xc - 0.085, min(lys[0] - 0.165, ys[0] - 0.085), xc + 0.085, max(lys[-1] + 0.165, ys[-1] + 0.085), tok)
            nodes.append({"x": xc, "net": tok, "y0": ys[0] - 0.115, "y1": ys[-1] + 0.115, "iy0": y0})
            x += SD
        else:
            length = isl["L"][i // 2]
            gates.append(dict(tok, x0=x, x1=x + length, i=i // 2))
            x += length
    isl.update(xl=xl, xr=xr, y0=y0, dt=dt, nodes=nodes, gates=gates)
    bars = {"t": (dt + GB, dt + GB + HB), "b": (y0 - GB - HB, y0 - GB)}
    isl["has_b"] = any(g["side"] == "b" for g in gates)
    for g in gates:
        lo, hi = (y0 - 0.13, bars["t"][0]) if g["side"] == "t" else (bars["b"][1], dt + 0.13)
        add("poly", g["x0"], lo, g["x1"], hi, g["g"])
    segs = []
    for side in "tb":
        run = []
        for g in [g for g in gates if g["side"] == side] + [None]:
            if run and (g is None or g["g"] != run[-1]["g"] or g["tie"] or run[-1]["tie"]):
                segs.append((side, run))
                run = []
            if g:
                run.append(g)
    isl["segs"] = []
    for side, run in segs:
        b0, b1 = bars[side]
        yc = (b0 + b1) / 2
        net = run[0]["g"]
        xs = [(g["x0"] + g["x1"]) / 2 for g in run]
        half = [max((g["x1"] - g["x0"]) / 2, 0.135) for g in run]
        add("poly", xs[0] - half[0], b0, xs[-1] + half[-1], b1, net)
        for xc in xs:
            cut("licon", xc, yc, net)
            cut("mcon", xc, yc, net)
        add("li", xs[0] - 0.165, yc - 0.115, xs[-1] + 0.165, yc + 0.115, net)
        add("m1", xs[0] - 0.145, yc - 0.145, xs[-1] + 0.145, yc + 0.145, net)
        tie = run[0]["tie"]
        if tie:
            # Tie the dummy gate to its outer source/drain with li
            node = nodes[0] if tie == "l" else nodes[-1]
            assert node["net"] == net
            add("li", node["x"] - 0.085, dt - 0.2, node["x"] + 0.085, yc + 0.115, net)
            add("li", min(node["x"] - 0.085, xs[0]), yc - 0.115, max(node["x"] + 0.085, xs[-1]), yc + 0.115, net)
        else:
            isl["segs"].append({"side": side, "net": net, "xs": xs, "yc": yc})
    # Cover all poly contacts of each side with one npc strip
    for side in "tb":
        ss = [s for s in isl["segs"] if s["side"] == side]
        ties = [g for g in gates if g["tie"] and g["side"] == side]
        xs = [x for s in ss for x in s["xs"]] + [(g["x0"] + g["x1"]) / 2 for g in ties]
        if xs:
            yc = sum(bars[side]) / 2
            add("npc", min(xs) - 0.185, yc - 0.185, max(xs) + 0.185, yc + 0.185)
    return isl


def ring(x0, y0, x1, y1, kind, net, m1_all=True):
    # Draw a tap ring whose inner edge is the box x0,y0,x1,y1
    a0, b0, a1, b1 = x0 - TW, y0 - TW, x1 + TW, y1 + TW
    imp = "psdm" if kind == "p" else "nsdm"
    for (u0, v0, u1, v1) in [(a0, b0, a1, y0), (a0, y1, a1, b1), (a0, b0, x0, b1), (x1, b0, a1, b1)]:
        add("tap", u0, v0, u1, v1)
        add("li", u0 + 0.04, v0 + 0.04, u1 - 0.04, v1 - 0.04, net)
        add(imp, u0 - 0.125, v0 - 0.125, u1 + 0.125, v1 + 0.125)
    h = TW / 2
    row_of("licon", b0 + h, a0 + 0.2, a1 - 0.2, 0.51, net)
    row_of("licon", b1 - h, a0 + 0.2, a1 - 0.2, 0.51, net)
    column("licon", a0 + h, y0 + 0.1, y1 - 0.1, 0.51, net)
    column("licon", a1 - h, y0 + 0.1, y1 - 0.1, 0.51, net)
    for xc in (a0 + h, a1 - h):
        column("mcon", xc, y0 + 0.1, y1 - 0.1, 0.5, net)
        add("m1", xc - 0.145, b0 + 0.03, xc + 0.145, b1 - 0.03, net)
    if m1_all:
        for yc in (b0 + h, b1 - h):
            row_of("mcon", yc, a0 + 0.6, a1 - 0.6, 0.5, net)
            add("m1", a0 + 0.03, yc - 0.145, a1 - 0.03, yc + 0.145, net)
    return {"net": net, "xs": [a0 + h, a1 - h], "box": (a0, b0, a1, b1)}


# Plan the islands: fingers in order, with the nets between them
S = {"A": "MP1", "B": "MP2"}
mp = island("MP", "p", dummies(interleave("AABBBBAABBAAAABB", S, "tail", {"A": "fn", "B": "fp"},
                                          {"A": ("inp", "t"), "B": ("inn", "b")}), "tail"), "tail")
# Draw the comparison pair as a common centroid, its dummies tied to the x side's drain
mc = island("MC", "p", dummies(interleave("ABBAABBAABBAABBA", {"A": "MC1", "B": "MC2"}, "ct", {"A": "gx", "B": "g"},
                                          {"A": ("x", "t"), "B": ("xr", "b")}), "gx"), "ct")
# the followers' sources on the inner strips, so that x and xr carry less junction
mf = island("MF", "n", alternating("MF", "avg", "vdd", "x"), "x")
mr = island("MR", "n", alternating("MR", "vcmh", "vdd", "xr", "b"), "xr")
VBN = {"A": ("vbn", "t"), "B": ("vbn", "t")}
mba = island("MBa", "n", interleave("ABBAABBAABBAAB", {"A": "MBP", "B": "MBN"}, "vss",
                                    {"A": "fp", "B": "fn"}, VBN), "vss")
mbb = island("MBb", "n", interleave("BAABBAABBAABBA", {"A": "MBP", "B": "MBN"}, "vss",
                                    {"A": "fp", "B": "fn"}, VBN), "vss")
# the follower sinks share their middle vss strip
mfs = island("MFS", "n", alternating("MFS", "vbn", "vss", "x")[:-1] + alternating("MRS", "vbn", "vss", "xr"), "vss")
# Place the diode and the dummy diode side by side, sharing the middle vss strip
md_toks = []
for i, node in enumerate(["g", "vss"] * 4 + ["gx", "vss"] * 3):
    md_toks += [node, finger("MD", "g") if i < 7 else finger("MDX", "gx")]
md = island("MD", "n", md_toks + ["gx"], "vss")
mk = []
for i, letter in enumerate("ABBAABBAAB"):
    dev, s, d = ("MKP", "fp", "outp") if letter == "A" else ("MKN", "fn", "outn")
    mk.append(island(f"MK{i}", "n", [s, finger(dev, "vbnc"), d, finger(dev, "vbnc"), s, finger(dev, "vbnc"), d], "vss"))
mg = island("MG", "n", interleave("ABBAABBAABBAAB", {"A": "MGP", "B": "MGN"}, "vss", {"A": "fp", "B": "fn"},
                                  {"A": ("g", "t"), "B": ("g", "t")}), "vss")
mct = island("MCT", "p", interleave("T" * 32, {"T": "MCT"}, "vdd", {"T": "ct"}, {"T": ("vbp", "t")}), "vdd")
mcc = []
for i, letter in enumerate("ABBAABBAAB"):
    dev, s, d = ("MCP", "cp", "outp") if letter == "A" else ("MCN", "cn", "outn")
    mcc.append(island(f"MC{i}", "p", [s, finger(dev, "vbpc"), d, finger(dev, "vbpc"), s, finger(dev, "vbpc"), d], "vdd"))

# Refresh switches, p side then its mirror: output-side gates share their sp strips, and each
# avg-side finger shares its ap strip with a charge finger, so that ap and sp stay short stubs
REFRESH = {
    "n": (["outp", finger("MSPN", "sh"), "sp", finger("MCPN", "ch"), "vcm"],
          ["vcmh", finger("MHPN", "ch"), "ap", finger("MAPN", "sh"), "avg", finger("MAPN", "sh"), "ap",
           finger("MHPN", "ch"), "vcmh"]),
    "p": (["outp", finger("MSPP", "shb"), "sp", finger("MCPP", "chb"), "vcm", finger("MCPP", "chb"), "sp",
           finger("MSPP", "shb"), "outp"],
          ["vcmh", finger("MHPP", "chb"), "ap", finger("MAPP", "shb"), "avg", finger("MAPP", "shb"), "ap",
           finger("MHPP", "chb"), "vcmh"]),
}
MIRROR = {"outp": "outn", "sp": "sn", "ap": "an", "MSPN": "MSNN", "MCPN": "MCNN", "MHPN": "MHNN", "MAPN": "MANN",
          "MSPP": "MSNP", "MCPP": "MCNP", "MHPP": "MHNP", "MAPP": "MANP"}
XMID = 24.5     # mirror line of the refresh switches and capacitors, midway between trunk slots 15 and 16


def mirrored(tokens):
    # Swap the p side's nets and devices for the n side's, in reverse order
    out = []
    for tok in reversed(tokens):
        if isinstance(tok, dict):
            out.append(dict(tok, dev=MIRROR.get(tok["dev"], tok["dev"])))
        else:
            out.append(MIRROR.get(tok, tok))
    return out


def refresh_row(kind, parts=("ap", "out"), body=None):
    # Place the refresh islands of one device type about XMID, avg strips innermost
    body = body or ("vss" if kind == "n" else "vdd")
    out_toks, ap_toks = REFRESH[kind]
    pap = island(f"R{kind}ap", kind, ap_toks, body)
    pout = island(f"R{kind}sp", kind, out_toks, body)
    nap = island(f"R{kind}an", kind, mirrored(ap_toks), body)
    nout = island(f"R{kind}sn", kind, mirrored(out_toks), body)
    gap, mid = 1.0, 0.65
    xap = XMID - mid - width_of(pap)
    placed = {"ap": [(pap, xap), (nap, XMID + mid)],
              "out": [(pout, xap - gap - width_of(pout)), (nout, XMID + mid + width_of(nap) + gap)]}
    return [(isl, round(x, 3)) for part in parts for isl, x in placed[part]]


ms = island("MS", "p", interleave("A" + "BBAA" * 7 + "B", {"A": "MSP", "B": "MSN"}, "vdd", {"A": "cp", "B": "cn"},
                                  {"A": ("vbp", "t"), "B": ("vbp", "t")}), "vdd")
mt = island("MT", "p", dummies(interleave("T" * 30, {"T": "MT"}, "vdd", {"T": "tail"}, {"T": ("vbp", "t")}), "vdd"), "vdd")

# Give each net's met3 trunk a slot, 1.5 um apart. The refresh nets live only in the top rows,
# so they share slots with nets whose trunks end below them; slots 15 and 16 stay empty on
# both sides of the avg trunk, which runs on met4 between them. outp and outn, and cp and cn,
# sit in slots mirrored about XMID, with no supply trunk beside the outputs
SLOTS = ("inp inn vbpc fp tail fn cp - outp vbnc - vbn vbp - - - - g ct gx x vcmh - outn xr cn").split()
TOP_SLOTS = {"vcm": 9, "sh": 11, "sp": 12, "ch": 13, "ap": 14, "an": 17, "shb": 18, "sn": 19, "chb": 20}
# the supply trunks at the cell's edges, mirrored about XMID; vss shares its slot with inn,
# whose trunk ends below it
EDGE_SLOTS = {"vss": 1, "vdd": 30}
TX = {net: 1.25 + 1.5 * i for i, net in enumerate(SLOTS) if net != "-"}
TX.update({net: 1.25 + 1.5 * i for net, i in TOP_SLOTS.items()})
TX.update({net: 1.25 + 1.5 * i for net, i in EDGE_SLOTS.items()})
TX["avg"] = 24.5
M4TRUNK = {"avg"}    # trunks drawn on met4: avg, for a low wiring capacitance
# inner edges of the row rings: row E, with the followers' deep n-well at its right, sets XB
XA, XB = 0.0, 57.7

# List the rows bottom to top: islands with their left x, the ring, the S/D tracks from the top down
ROWS = [
    {"name": "E", "ring": ("p", "vss"), "iso": True,
     "tracks": "tail fn fp ct gx g vdd x xr vss".split()},
    {"name": "A", "ring": ("p", "vss"), "islands": [(mba, 0.6), (mfs, 28.6)], "tracks": "fp fn vss x xr".split()},
    {"name": "B", "ring": ("p", "vss"), "islands": [(mbb, 0.6), (md, 33.0)], "tracks": "g gx vss fp fn".split()},
    # rows C and G: each output track between the other output's and its own half's
    {"name": "C", "ring": ("p", "vss"), "islands": [(m, 5.1 + 3.98 * i) for i, m in enumerate(mk)],
     "tracks": "vss fp outp outn fn".split()},
    {"name": "D", "ring": ("p", "vss"), "islands": [(mg, 18.0)], "tracks": "fp fn vss".split()},
    {"name": "F", "ring": ("n", "vdd"), "islands": [(mct, 4.2)], "tracks": "ct vdd".split()},
    {"name": "G", "ring": ("n", "vdd"), "islands": [(m, 4.3 + 3.98 * i) for i, m in enumerate(mcc)],
     "tracks": "vdd cp outp outn cn".split()},
    {"name": "H", "ring": ("n", "vdd"), "islands": [(ms, 1.3)], "tracks": ["cp", "cn", "vdd"]},
    {"name": "I", "ring": ("n", "vdd"), "islands": [(mt, 1.3)], "tracks": ["vdd", "tail"]},
    # the refresh switches under Cs, gates on top and the source/drain tracks below the short
    # islands; p- and n-side nets share a track height where their spans do not meet
    # the refresh PMOS in a well of their own at vcmh, near their source and drain
    # voltages: without the back bias of a vdd well they conduct at 0.9 V, ss_cold
    {"name": "J", "ring": ("n", "vcmh"), "islands": refresh_row("p", body="vcmh"), "hmin": 3.8,
     "tracks": "vcm ap|an vcmh avg sp|sn outp|outn".split()},
    {"name": "K", "ring": ("p", "vss"), "islands": refresh_row("n"), "hmin": 3.8,
     "tracks": "vcm ap|an vcmh avg sp|sn outp|outn vss".split()},
]

trunk_y = {}     # net: the y of each landing on its trunk
via3_at = set()  # (net, y) of the landings that have their via3 already
m4_only = set()  # (net, y) of met4 trunk landings made on met4 itself


def land(net, y):
    trunk_y.setdefault(net, []).append(y)


def track(net, y, xs):
    # Draw a met2 track through the given x points and its trunk landing
    pts = list(xs)
    if net in TX:
        pts.append(TX[net])
        cut("via2", TX[net], y, net)
        land(net, y)
    add("m2", min(pts) - 0.2, y - TRW / 2, max(pts) + 0.2, y + TRW / 2, net)


def iso_block():
    # Place the input pair, the comparison pair and the follower pair in their own wells
    isl_ring = 0.3
    pieces, x = [], XA + 0.3
    # Place the input pair, its n-well tied to tail, then the comparison pair
    x += 0.18 + TW + isl_ring
    pieces.append((mp, x))
    x += width_of(mp) + isl_ring + TW + 0.18 + 1.6
    x += 0.18 + TW + isl_ring
    pieces.append((mc, x))
    x += width_of(mc) + isl_ring + TW + 0.18
    dn0 = x + 4.6
    x = dn0 + 1.2 + 0.3 + TW + isl_ring
    pieces.append((mf, x))
    x += width_of(mf) + isl_ring + TW + 0.3
    div0 = x
    x += 1.0 + 0.3 + TW + isl_ring
    pieces.append((mr, x))
    x += width_of(mr) + isl_ring + TW + 0.3
    dn1 = x + 1.2
    return pieces, (dn0, dn1, div0)


MI_ISO = 0.3 + TW + 0.3 + 1.7   # gate bar edge to the outer edge of the deep n-well ring


def build_row(row, yrb):
    # Place one row with its bottom ring strip at yrb; return the top ring strip's bottom
    if row.get("iso"):
        pieces, dn = iso_block()
        row["islands"] = pieces
    isls = [i for i, _ in row["islands"]]
    wmax = max([i["W"] for i in isls] + [row.get("hmin", 0)])
    gnets = {"t": [], "b": []}
    for isl in isls:
        for g in isl["tokens"][1::2]:
            if not g["tie"] and g["g"] not in gnets[g["side"]]:
                gnets[g["side"]].append(g["g"])
    mi = MI_ISO + 0.3 if row.get("iso") else 0.3

    def depth(n):
        return max(mi, (0.35 + TP * (n - 1) + 0.14 + 0.3) if n else 0)
    ybb = yrb + TW + depth(len(gnets["b"]))
    dt = ybb + HB + GB + wmax
    for isl, xl in row["islands"]:
        draw_island(isl, xl, dt)
        assert XA + 0.55 <= isl["xl"] and isl["xr"] <= XB - 0.55, isl["name"]
    ytb = dt + GB + HB
    yrt = ytb + depth(len(gnets["t"]))
    rg = ring(XA, yrb + TW, XB, yrt, *row["ring"])
    sides = [rg]
    if row.get("iso"):
        sides += iso_wells(row, ybb, ytb, dn)
    # Run a met2 gate track for each gate net, with met1 tabs up from the bars
    for side, nets in gnets.items():
        for k, net in enumerate(nets):
            y = ytb + 0.35 + TP * k if side == "t" else ybb - 0.35 - TP * k
            xs = []
            for isl in isls:
                for s in isl["segs"]:
                    if s["side"] == side and s["net"] == net:
                        xt = min(max(TX.get(net, s["xs"][0]), s["xs"][0]), s["xs"][-1])
                        xt = min(s["xs"], key=lambda v: abs(v - xt))
                        add("m1", xt - 0.145, min(y - 0.16, s["yc"]), xt + 0.145, max(y + 0.16, s["yc"]), net)
                        cut("via1", xt, y, net)
                        xs.append(xt)
            track(net, y, xs)
    # Run the met2 source/drain tracks and drop vias from the strips and ring sides
    for k, entry in enumerate(row["tracks"]):
        y = dt - 0.2 - TP * k
        assert y > dt - wmax + 0.15, (row["name"], entry)
        for net in entry.split("|"):
            xs = []
            for isl in isls:
                for n in isl["nodes"]:
                    if n["net"] != net:
                        continue
                    if isl["has_b"]:
                        assert isl["y0"] + 0.15 < y, (isl["name"], net)
                    add("m1", n["x"] - 0.145, min(n["y0"], y - 0.16), n["x"] + 0.145, max(n["y1"], y + 0.16), net)
                    cut("via1", n["x"], y, net)
                    xs.append(n["x"])
            for rg in sides:
                if rg["net"] == net:
                    for xc in rg["xs"]:
                        cut("via1", xc, y, net)
                        xs.append(xc)
            assert xs, (row["name"], net)
            track(net, y, xs)
    names = {net for entry in row["tracks"] for net in entry.split("|")}
    for isl in isls:
        for n in isl["nodes"]:
            add("m1", n["x"] - 0.145, n["y0"], n["x"] + 0.145, n["y1"], n["net"])
            assert n["net"] in names, (isl["name"], n["net"])
    row.update(yrb=yrb, yrt=yrt, dt=dt)
    return yrt



def iso_wells(row, ybb, ytb, dn):
    # Draw the n-wells of the input and comparison pairs and the deep n-well of the followers
    sides = []
    dn0, dn1, div0 = dn
    b0, b1 = ybb - 0.3, ytb + 0.3
    for isl, _ in row["islands"]:
        rg = ring(isl["xl"] - 0.3, b0, isl["xr"] + 0.3, b1, "n" if isl["kind"] == "p" else "p", isl["body"], False)
        sides.append(rg)
        if isl["kind"] == "p":
            a0, c0, a1, c1 = rg["box"]
            add("nwell", a0 - 0.18, c0 - 0.18, a1 + 0.18, c1 + 0.18)
    # Draw the deep n-well with an n-well ring and a divider, tied to vdd
    e0, e1 = b0 - TW - 0.3 - 1.2, b1 + TW + 0.3 + 1.2
    add("dnwell", dn0, e0, dn1, e1)
    o0, o1, p0, p1 = dn0 - 0.5, dn1 + 0.5, e0 - 0.5, e1 + 0.5
    for (u0, v0, u1, v1) in [(o0, p0, o1, p0 + 1.7), (o0, p1 - 1.7, o1, p1), (o0, p0, o0 + 1.7, p1),
                             (o1 - 1.7, p0, o1, p1), (div0, p0, div0 + 1.0, p1)]:
        add("nwell", u0, v0, u1, v1)
    c = 0.85 - TW / 2
    rg = ring(o0 + c + TW, p0 + c + TW, o1 - c - TW, p1 - c - TW, "n", "vdd", False)
    sides.append(rg)
    # Tie the divider to the ring with an n-tap strip
    xm = div0 + 0.5
    add("tap", xm - TW / 2, p0 + c, xm + TW / 2, p1 - c)
    add("nsdm", xm - TW / 2 - 0.125, p0 + c - 0.125, xm + TW / 2 + 0.125, p1 - c + 0.125)
    add("li", xm - TW / 2 + 0.04, p0 + c + 0.04, xm + TW / 2 - 0.04, p1 - c - 0.04, "vdd")
    column("licon", xm, p0 + c + TW + 0.1, p1 - c - TW - 0.1, 0.51, "vdd")
    column("mcon", xm, p0 + c + TW + 0.1, p1 - c - TW - 0.1, 0.5, "vdd")
    add("m1", xm - 0.145, p0 + c + 0.03, xm + 0.145, p1 - c - 0.03, "vdd")
    sides.append({"net": "vdd", "xs": [xm], "box": None})
    row["iso_box"] = (o0, p0, o1, p1)
    return sides


CGAP = 1.7     # space between MIM units: capm.11 wants 1.34 from the next bottom plate
SGAP = 3.0     # space between the two Cs: the balance unit's vss strap passes 1.34 from both


def mim(name, x0, y0):
    # Draw one MIM unit: bottom plate on met3, top plate on met4 through the cap vias
    w, l, top, bot = CAP[name]
    x1, y1 = x0 + w, y0 + l
    add("capm", x0, y0, x1, y1)
    add("m3", x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3, bot)
    add("m4", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, top)
    n = int((w - 1.0) / 0.8) + 1
    for i in range(n):
        for j in range(n):
            cut("capvia", x0 + w / 2 + (i - (n - 1) / 2) * 0.8, y0 + l / 2 + (j - (n - 1) / 2) * 0.8, top)
    return (x0 + x1) / 2


def caps(ybase, yring):
    # Draw Cc, Cs, Cs, Cc side by side about XMID, and the balance unit above the two Cs
    order = ["XCAP", "XCSP", "XCSN", "XCAN"]
    gaps = [CGAP, SGAP, CGAP, 0]
    total = sum(CAP[c][0] for c in order) + sum(gaps)
    x = XMID - total / 2
    ym4 = ybase - 2.0      # Cs top plates come down to their trunks here
    yavg = ybase - 3.2     # the avg bus, below them
    legs = {}
    for name, gap in zip(order, gaps):
        w, l, top, bot = CAP[name]
        xc = mim(name, x, ybase)
        assert x + 0.5 < TX[bot] < x + w - 0.5, name
        land(bot, ybase + 1.0)
        legs.setdefault(top, []).append(xc)
        x += w + gap
    # Hang the balance unit above the Cs pair: its avg plate comes down the gap between them on
    # met4, its vss plate on a met3 strap to the ring of the row below
    wb, lb, _, _ = CAP["XCB"]
    yb = ybase + CAP["XCSP"][1] + CGAP
    mim("XCB", XMID - wb / 2, yb)
    legs["avg"].append(XMID)
    add("m3", XMID - 0.15, yring - 0.15, XMID + 0.15, yb, "vss")
    add("m3", XMID - 0.2, yring - 0.2, XMID + 0.2, yring + 0.2, "vss")
    add("m2", XMID - 0.3, yring - 0.15, XMID + 0.3, yring + 0.15, "vss")
    cut("via2", XMID, yring, "vss")
    cut("via1", XMID, yring, "vss")
    # Bring each top plate down on met4: Cs to a via onto its own short trunk, Cc and the
    # balance unit onto the avg bus, which the avg trunk (met4) joins
    for top, xs in legs.items():
        yb_top = yavg if top == "avg" else ym4
        for xc in xs:
            ytop = ybase + 0.5 if xc != XMID else yb + 0.5
            half = 0.25 if xc == XMID else 0.5
            add("m4", xc - half, yb_top - 0.3, xc + half, ytop, top)
        xt = TX[top]
        add("m4", min(xs + [xt]) - 0.5, yb_top - 0.3, max(xs + [xt]) + 0.5, yb_top + 0.3, top)
        if top in M4TRUNK:
            m4_only.add((top, yb_top))
        else:
            cut("via3", xt, yb_top, top)
            via3_at.add((top, yb_top))
        land(top, yb_top)
    return yb + lb + 0.3


# Shield beside outp, one slot out: (net, first row, last row) of each piece
OUT_SHIELD = [("vss", "C", "D"), ("vdd", "F", "F"), ("vcmh", "H", "J"), ("vss", "K", "K")]


def out_shield():
    # Equal wiring on outp and outn so that a differential swing couples no common mode:
    # outn's outer side is open to the substrate and wells, outp's faces the tail and cp
    # trunks. The pieces are sized so that both see the same to vdd, to vss and in all
    rows = {r["name"]: r for r in ROWS}
    x = TX["outp"] - 1.5
    for net, first, last in OUT_SHIELD:
        y0 = max(rows[first]["yrb"] + TW, min(trunk_y["outp"]) - 0.2)
        y1 = rows[last]["yrt"]
        add("m3", x - 0.2, y0, x + 0.2, y1, net)
        for y in trunk_y[net]:
            if y0 + 0.2 < y < y1 - 0.2:
                cut("via2", x, y, net)


def check_spice():
    # Compare the table and every finger's terminals with the schematic
    text = open(SPICE).read().replace("\n+", " ")
    sch = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "MX":
            vals = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
            sch[words[0]] = (words[1:5], words[5] if words[0][0] == "M" else words[3], vals)
    bad = []
    for name, (typ, w, l, nf) in DEV.items():
        nets, model, vals = sch[name]
        if (float(vals["w"]), float(vals["l"]), int(vals.get("nf", 1))) != (w, l, nf):
            bad.append(f"{name}: table {w}/{l}/{nf} vs schematic {vals}")
    for name, (w, l, top, bot) in CAP.items():
        nets, model, vals = sch[name]
        if (float(vals["w"]), float(vals["l"]), nets[0], nets[1]) != (w, l, top, bot):
            bad.append(f"{name}: table differs from the schematic")
    missing = set(sch) - set(DEV) - set(CAP)
    bad += [f"{m}: in the schematic only" for m in sorted(missing)]
    count = {}
    for row in ROWS:
        for isl, _ in row["islands"]:
            toks = isl["tokens"]
            for i in range(1, len(toks), 2):
                f, a, b = toks[i], toks[i - 1], toks[i + 1]
                if f["dev"] is None:
                    if not (a == b == f["g"]):
                        bad.append(f"{isl['name']}: dummy not shorted")
                    continue
                nets = sch[f["dev"]][0]
                if {a, b} != {nets[0], nets[2]} or f["g"] != nets[1] or isl["body"] != nets[3]:
                    bad.append(f"{isl['name']}: finger of {f['dev']} wired {a} {f['g']} {b} body {isl['body']}")
                count[f["dev"]] = count.get(f["dev"], 0) + 1
    bad += [f"{d}: {count.get(d, 0)} fingers drawn, nf={DEV[d][3]}" for d in DEV if count.get(d, 0) != DEV[d][3]]
    return bad


def check_shorts():
    # Find touching shapes of different nets on each conducting layer
    bad = []
    for layer in ["poly", "li", "m1", "m2", "m3", "m4"]:
        regions = {}
        for (lay, x0, y0, x1, y1, net) in shapes:
            if lay == layer and net:
                regions.setdefault(net, db.Region()).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))
        nets = sorted(regions)
        merged = {n: regions[n].merged() for n in nets}
        for i, a in enumerate(nets):
            for b in nets[i + 1:]:
                hit = merged[a].interacting(merged[b])
                if not hit.is_empty():
                    bad.append(f"{layer}: {a} touches {b} near {hit.bbox()}")
    below = {"via1": "m1", "via2": "m2", "via3": "m3", "mcon": "li"}
    above = {"via1": "m2", "via2": "m3", "via3": "m4", "mcon": "m1"}
    metal = {}
    for (lay, x0, y0, x1, y1, net) in shapes:
        if net:
            metal.setdefault((lay, net), db.Region()).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))
    for (lay, x0, y0, x1, y1, net) in shapes:
        if lay in below:
            v = db.Region(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))
            for m in (below[lay], above[lay]):
                if (v - metal.get((m, net), db.Region())).count():
                    bad.append(f"{lay} of {net} at {x0:.3f},{y0:.3f} not inside its {m}")
    return bad


def main():
    print("korq_ota: placing rows")
    y = 0.0
    for i, row in enumerate(ROWS):
        if i and row["ring"] != ROWS[i - 1]["ring"]:
            # n-wells on different nets keep 1.27 um apart
            y += TW + 0.7 + (1.3 if row["ring"][0] == ROWS[i - 1]["ring"][0] == "n" else 0)
        y = build_row(row, y)
        print(f"  row {row['name']}: y {row['yrb']:.2f} to {row['yrt'] + TW:.2f}")
    ytop = y + TW
    # Cover the p-channel rows with one n-well
    for net in ("vdd", "vcmh"):
        prow = [r for r in ROWS if r["ring"] == ("n", net)]
        add("nwell", XA - TW - 0.3, prow[0]["yrb"] - 0.3, XB + TW + 0.3, prow[-1]["yrt"] + TW + 0.3)
    print("korq_ota: placing capacitors")
    ycap = ytop + 4.2
    caps(ycap, ytop - TW / 2)
    print("korq_ota: drawing trunks")
    for net, ys in trunk_y.items():
        w = 1.0 if net in ("vdd", "vss") else 0.4
        xt = TX[net]
        lo, hi = min(ys) - 0.2, max(ys) + 0.2
        if hi - lo < 1.0:
            lo, hi = (lo + hi) / 2 - 0.5, (lo + hi) / 2 + 0.5
        if net in M4TRUNK:
            # Lift the trunk to met4, away from the substrate and the met3 trunks, with a via3 at each landing
            add("m4", xt - w / 2, lo, xt + w / 2, hi, net)
            for y in ys:
                if (net, y) in m4_only:
                    continue
                add("m3", xt - 0.2, y - 0.3, xt + 0.2, y + 0.6, net)
                if (net, y) not in via3_at:
                    cut("via3", xt, y + 0.3, net)
        else:
            add("m3", xt - w / 2, lo, xt + w / 2, hi, net)
    out_shield()
    for net in PORTS + INNER:
        assert net in trunk_y, net
    problems = check_spice() + check_shorts()
    for p in problems:
        print("  problem:", p)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("korq_ota")
    for (lay, x0, y0, x1, y1, net) in shapes:
        box = [nm(v) for v in (x0, y0, x1, y1)]
        assert all(v % 5 == 0 for v in box), (lay, x0, y0, x1, y1)
        top.shapes(layout.layer(*L[lay])).insert(db.Box(*box))
    # Merge implants and wells, closing gaps under their spacing rules
    for lay, gap in [("nsdm", 190), ("psdm", 190), ("nwell", 640), ("npc", 140)]:
        idx = layout.layer(*L[lay])
        merged = db.Region(top.shapes(idx)).sized(gap).sized(-gap).merged()
        top.shapes(idx).clear()
        top.shapes(idx).insert(merged)
    # Label ports and named inner nets on their trunks
    for net in PORTS + INNER:
        ys = trunk_y[net]
        lbl = "m4lbl" if net in M4TRUNK else "m3lbl"
        top.shapes(layout.layer(*L[lbl])).insert(db.Text(net, db.Trans(nm(TX[net]), nm((min(ys) + max(ys)) / 2))))
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    layout.write(OUT)
    box = top.dbbox()
    print(f"korq_ota: wrote {OUT}, {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um2")
    if problems:
        sys.exit(1)


if __name__ == "__main__":
    main()
