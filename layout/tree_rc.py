#!/usr/bin/env python3
"""hopjit tree resistance from the drawn geometry"""

import collections
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import fingers  # noqa: E402
import hopjit_layout as layout  # noqa: E402

# Typical values of the kit's Magic extraction deck, in ohms per square and ohms per cut. They serve every
# corner: both trees scale alike, so the spread between them hardly depends on the absolute value.
SHEET_OHM = {"metal2": 0.088, "metal3": 0.088, "metal4": 0.088, "metal5": 0.088}
VIA_OHM = 9.0
POLY_CONTACT_OHM = 15.0
# One piece a segment: 5 um pieces of about 1 ohm left KLU with a singular matrix in the operating
# point of the whole circuit at ss_cold, and a piece's own RC is far below a picosecond.
PIECE_NM = 50000
TREES = {"r": ("xtreer", 0), "s": ("xtrees", 1)}
# Coupling to nets of one tile lands on that tile's leaf stub
TILE_NET = re.compile(r"^(?:lr|ls|q|xcmp)(\d+)(?:_|$)")


def pieces(prefix, side):
    """Resistors of one tree, in an order that is the same for both trees: (a, b, ohm, area nm2, leaf)."""
    out = []
    dx, dy = layout.PAIR_X[side], layout.PAIR_Y[side]
    width = layout.TREE_WIDTH

    def wire(a, b, length, layer, leaf=None, nominal=None):
        count = max(1, -(-(nominal or length) // PIECE_NM))
        nodes = [a] + [f"{b}_{k}" for k in range(1, count)] + [b]
        for k in range(count):
            out.append((nodes[k], nodes[k + 1], SHEET_OHM[layer] * length / count / width,
                        length / count * width, leaf))

    # driver output track to the feed, then the feed up to the root
    _, tracks, _ = layout.driver("drv_geometry", False)
    out_y = layout.DRIVER_Y + tracks["out"]
    tap = layout.FEED_TAP - abs(dx)
    out.append((f"{prefix}_root", f"{prefix}_tap", SHEET_OHM["metal2"] * tap / 200, tap * 200, None))
    out.append((f"{prefix}_tap", f"{prefix}_feed", 3 * VIA_OHM, 0, None))
    root_y = 4 * layout.TILE_H + dy
    wire(f"{prefix}_feed", f"{prefix}_t", root_y - out_y, "metal5", nominal=4 * layout.TILE_H - out_y)
    out.append((f"{prefix}_t", f"{prefix}_t_via", VIA_OHM, 0, None))

    # each node: parent segment, one via, child segments
    segments, _ = layout.tree_segments()
    paths = {(4 * layout.TILE_W, 4 * layout.TILE_H): ""}
    for level, x0, y0, x1, y1 in segments:
        parent = paths[(x0, y0)]
        bit = "0" if (x1 < x0 or y1 < y0) else "1"
        paths[(x1, y1)] = parent + bit
    for level, x0, y0, x1, y1 in segments:
        parent, child = paths[(x0, y0)], paths[(x1, y1)]
        layer = "metal4" if y0 == y1 else "metal5"
        end = f"{prefix}_t{child}" if len(child) < 6 else f"{prefix}_t{child}_end"
        wire(f"{prefix}_t{parent}_via", end, abs(x1 - x0) + abs(y1 - y0), layer)
        if len(child) < 6:
            out.append((end, f"{end}_via", VIA_OHM, 0, None))

    # leaf point to the leaf buffer's gate: Metal4 stub, vias down, poly contact
    for index in range(64):
        path = format(index, "06b")
        leaf_x = layout.LEAF_POINTS[side][0]
        length = abs(leaf_x - (layout.LEAF_IN_X if side == 0 else layout.TILE_W - layout.LEAF_IN_X))
        out.append((f"{prefix}_t{path}_end", f"{prefix}_t{path}_stub", VIA_OHM, 0, index))
        wire(f"{prefix}_t{path}_stub", f"{prefix}_t{path}_down", length, "metal4", index)
        # the S stub steps down on Metal3 by one pair pitch
        jog = SHEET_OHM["metal3"] * abs(layout.PAIR_Y[1] - layout.PAIR_Y[0]) / 400 if side == 1 else 0.0
        out.append((f"{prefix}_t{path}_down", f"{prefix}_t{path}", 3 * VIA_OHM + jog + POLY_CONTACT_OHM, 0, index))
    return out


def value(text):
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def main():
    """Split each tree net of Magic's capacitance-only netlist into its drawn segments, and merge its fingers."""
    source = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/magic/hopjit_core.spice")
    target = pathlib.Path(sys.argv[2] if len(sys.argv) > 2 else "build/extracted/hopjit_core_rc.spice")
    lines = source.read_text().splitlines()
    trees = {side: pieces(prefix, number) for side, (prefix, number) in TREES.items()}
    names = {f"{prefix}_root": side for side, (prefix, _) in TREES.items()}
    for name in names:
        if not any(name in line.split() for line in lines if line.startswith("X")):
            raise SystemExit(f"{source} has no device on the tree net {name}")

    # take the trees' capacitors out and give each leaf buffer its own leaf
    kept, coupling = [], {side: collections.Counter() for side in TREES}
    between = 0.0
    moved = 0
    for line in lines:
        fields = line.split()
        if fields and fields[0].upper().startswith("C") and set(fields[1:3]) & set(names):
            a, b = fields[1:3]
            if a in names and b in names:
                between += value(fields[3])
                continue
            if a not in names:
                a, b = b, a
            coupling[names[a]][b] += value(fields[3])
            continue
        if fields and fields[0].upper().startswith("X") and len(fields) > 5 and fields[2] in names:
            # the leaf buffer's gate moves to its own leaf of the tree
            side = names[fields[2]]
            leaf = re.match(rf"^l{side}(\d+)$", fields[1]) or re.match(rf"^l{side}(\d+)$", fields[3])
            if leaf:
                fields[2] = f"{TREES[side][0]}_t{int(leaf.group(1)):06b}"
                line = " ".join(fields)
                moved += 1
        kept.append(line)
    if moved != 256:
        raise SystemExit(f"found {moved} leaf-buffer gates on the trees, expected 256")

    # segments, with the capacitance spread by area
    added = ["* tree segments from the drawn geometry"]
    for side, (prefix, _) in TREES.items():
        tree = trees[side]
        area = sum(piece[3] for piece in tree)
        stubs = collections.defaultdict(list)
        for number, (a, b, ohm, piece_area, leaf) in enumerate(tree):
            added.append(f"Rtree{side}{number} {a} {b} {ohm:.4g}")
            if leaf is not None and piece_area:
                stubs[leaf].append(number)
        if side == "r":
            # the pair runs side by side, so each piece couples to its partner
            for number, piece in enumerate(tree):
                if piece[3]:
                    partner = trees["s"][number][1]
                    added.append(f"Ctreex{number} {piece[1]} {partner} {between * piece[3] / area:.4g}")
        for net, farads in coupling[side].items():
            match = TILE_NET.match(net)
            if match and int(match.group(1)) in stubs:
                numbers = stubs[int(match.group(1))]
                for number in numbers:
                    added.append(f"Ctree{side}{net}_{number} {tree[number][1]} {net} {farads / len(numbers):.4g}")
            else:
                for number, piece in enumerate(tree):
                    if piece[3]:
                        added.append(f"Ctree{side}{net}_{number} {piece[1]} {net} {farads * piece[3] / area:.4g}")
        print(f"{prefix}: {len(tree)} resistors, {sum(p[2] for p in tree):.0f} ohm in all, "
              f"{(sum(coupling[side].values()) + between) * 1e15:.1f} fF spread over the segments")

    end = max(index for index, line in enumerate(kept) if line.strip().lower().startswith(".ends"))
    # parallel fingers as one device each, and shorted dummies out, for the benches that simulate it
    try:
        merged, count = fingers.merge(kept[:end] + added + kept[end:], f"{source} with the tree segments")
    except fingers.FingerError as error:
        raise SystemExit(str(error))
    target.write_text("\n".join(merged) + "\n")
    print(f"wrote {target}: {fingers.summary(count)}")


if __name__ == "__main__":
    main()
