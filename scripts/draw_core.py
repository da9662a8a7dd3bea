import klayout.db as db

LAYERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "pSD": 14, "NWell": 31, "Metal1": 8, "Via1": 19, "Metal2": 10,
          "Via2": 29, "Metal3": 30, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125,
          "TopMetal1": 126}
LABEL = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
# cut between METALS[i] and METALS[i + 1]: name, size, space, enclosure
CUTS = [("Via1", 0.19, 0.29, 0.05), ("Via2", 0.19, 0.29, 0.05), ("Via3", 0.19, 0.29, 0.05),
        ("Via4", 0.19, 0.29, 0.05), ("TopVia1", 0.42, 0.42, 0.42)]
GRID = 0.005
# mos PCell with ng=1: source strip 0.07 to 0.23, gate from 0.34, drain strip from l + 0.45, active l + 0.68 wide

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layout.layer(LAYERS[name], 0)).insert(db.DBox(x1, y1, x2, y2))


def place(cell, device, x, y, **params):
    master = layout.create_cell(device, "SG13_dev", {key: str(value) for key, value in params.items()})
    cell.insert(db.DCellInstArray(master.cell_index(), db.DTrans(x, y)))
    return master


def wire(cell, metal, points, width):
    path = db.DPath([db.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
    cell.shapes(layout.layer(LAYERS[metal], 0)).insert(path.polygon())


def cut_array(cell, name, box, size, space):
    columns = max(1, int((box.width() - size) / (size + space) + 1e-6) + 1)
    rows = max(1, int((box.height() - size) / (size + space) + 1e-6) + 1)
    left = snap(box.center().x - (columns * size + (columns - 1) * space) / 2)
    bottom = snap(box.center().y - (rows * size + (rows - 1) * space) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * (size + space), bottom + j * (size + space)
            rect(cell, name, x, y, x + size, y + size)


def via(cell, x1, y1, x2, y2, bottom="Metal1", top="Metal2"):
    # a box side too short for the 0.05 um end cap keeps the side enclosure of 0.01 um instead
    box = db.DBox(x1, y1, x2, y2)
    for index in range(METALS.index(bottom), METALS.index(top)):
        name, size, space, enclosure = CUTS[index]
        margin_x = min(enclosure, (box.width() - size) / 2)
        margin_y = min(enclosure, (box.height() - size) / 2)
        cut_array(cell, name, box.enlarged(-margin_x, -margin_y), size, space)
        rect(cell, METALS[index], x1, y1, x2, y2)
        rect(cell, METALS[index + 1], x1, y1, x2, y2)


def port(cell, metal, name, x, y):
    cell.shapes(layout.layer(LAYERS[metal], LABEL)).insert(db.DText(name, x, y))


def frame(cell, name, outer, inner):
    ring = db.Region(outer.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))
    cell.shapes(layout.layer(LAYERS[name], 0)).insert(ring)


def tie_ring(cell, x1, y1, x2, y2, width=1.0):
    # the side strips stop 0.3 um short of the others, since abutted strips would put their contacts 0.16 um apart;
    # the pSD and Metal1 frames close the corners
    gap = 0.3
    place(cell, "ptap1", x1, y1, w=f"{x2 - x1:.3f}u", l=f"{width}u")
    place(cell, "ptap1", x1, y2 - width, w=f"{x2 - x1:.3f}u", l=f"{width}u")
    side = y2 - y1 - 2 * (width + gap)
    place(cell, "ptap1", x1, y1 + width + gap, w=f"{width}u", l=f"{side:.3f}u")
    place(cell, "ptap1", x2 - width, y1 + width + gap, w=f"{width}u", l=f"{side:.3f}u")
    outer, inner = db.DBox(x1, y1, x2, y2), db.DBox(x1 + width, y1 + width, x2 - width, y2 - width)
    frame(cell, "pSD", outer.enlarged(0.03, 0.03), inner.enlarged(-0.03, -0.03))
    frame(cell, "Metal1", outer, inner)


def well(cell, x1, y1, x2, y2, ties):
    rect(cell, "NWell", x1, y1, x2, y2)
    for tx1, ty1, tx2, ty2 in ties:
        place(cell, "ntap1", tx1, ty1, w=f"{tx2 - tx1:.3f}u", l=f"{ty2 - ty1:.3f}u")
        rect(cell, "Metal1", tx1, ty1, tx2, ty2)


def band(edge, near, far, below=False):
    return (edge - far, edge - near) if below else (edge + near, edge + far)


def gate_bar(cell, x1, x2, edge, below=False):
    # edge is the active's upper edge, or its lower one for a bar below; contacts 0.2 um off it keep the
    # bar's Metal1 clear of the strips
    poly, metal = band(edge, 0.07, 0.43, below), band(edge, 0.2, 0.36, below)
    rect(cell, "GatPoly", x1, poly[0], x2, poly[1])
    cut_array(cell, "Cont", db.DBox(x1 + 0.07, metal[0], x2 - 0.07, metal[1]), 0.16, 0.18)
    rect(cell, "Metal1", x1, metal[0], x2, metal[1])


def cap(cell, x, y, side):
    master = place(cell, "cmim", x, y, w=f"{side}u", l=f"{side}u")
    return y + master.dbbox(layout.layer(LAYERS["TopMetal1"], 0)).top


def cap_tab(cell, x, plate_top, stack_y):
    # top plate down to Metal2
    rect(cell, "TopMetal1", x, plate_top - 0.5, x + 2.0, stack_y + 1.7)
    via(cell, x, stack_y, x + 2.0, stack_y + 1.7, "Metal2", "TopMetal1")


UNIT_W, UNIT_L = 2.0, 10.0
UNIT_PITCH, ROW_PITCH = UNIT_L + 0.98, 4.44


def unit_array(cell, x, y, rows, spines, drains):
    # rows holds each unit's (drain, gate), bottom row first, and a ring of dummies goes around them. Gates
    # drop on Metal2 to Metal3 buses over their own row, which end on the Metal2 spines. Drains rise to
    # Metal4 lines down the columns, over the strip for drains[0] and 5 um to its left for drains[1].
    columns = max(map(len, rows)) + 2
    right = x + UNIT_PITCH * (columns - 1) + UNIT_L + 0.68
    buses, lines, ties = {}, {}, []
    for index, row in enumerate([[]] + rows + [[]]):
        cursor = y + ROW_PITCH * index
        yu, top, stack = cursor + 1.4, cursor + 1.4 + UNIT_W, cursor + 2.35
        ties.append((x - 1.6, cursor, right, cursor + 1.0))
        gates = dict.fromkeys(unit[1] for unit in row)
        levels = {net: cursor + offset for net, offset in zip(gates, (0, 0.55, 1.1, 1.65, 3.0, 3.55))}
        start = {}
        for column in range(columns):
            ux = x + UNIT_PITCH * column
            unit = row[column - 1] if 0 < column <= len(row) else None
            place(cell, "pmos", ux, yu, w=f"{UNIT_W}u", l=f"{UNIT_L}u", ng=1)
            gate_bar(cell, ux + 0.34, ux + UNIT_L + 0.34, top)
            rect(cell, "Metal1", ux + 0.07, yu - 0.4, ux + 0.23, yu)
            drain = ux + UNIT_L + 0.53
            if unit is None:
                rect(cell, "Metal1", ux + 0.07, top - 0.2, ux + UNIT_L + 0.61, top + 0.36)
                rect(cell, "Metal1", drain - 0.08, yu - 0.4, drain + 0.08, yu)
                continue

            # drain up to its column line
            line = drain if unit[0] == drains[0] else ux + 5.5
            via(cell, drain - 0.105, yu + 0.3, drain + 0.105, top - 0.3)
            rect(cell, "Metal2", line - 0.15, stack, drain + 0.15, stack + 0.3)
            via(cell, line - 0.25, stack, line + 0.25, stack + 0.3, "Metal2", "Metal4")
            lines.setdefault((unit[0], line), []).append(stack)

            # gate down to its bus
            gate, bus = ux + 1.0, levels[unit[1]]
            via(cell, gate - 0.145, top + 0.18, gate + 0.145, top + 0.44)
            rect(cell, "Metal2", gate - 0.1, bus, gate + 0.1, top + 0.44)
            via(cell, gate - 0.15, bus, gate + 0.15, bus + 0.3, "Metal2", "Metal3")
            start.setdefault(unit[1], gate)
        for net, bus in levels.items():
            rect(cell, "Metal3", start[net] - 0.15, bus, spines[net] + 0.15, bus + 0.3)
            via(cell, spines[net] - 0.15, bus, spines[net] + 0.15, bus + 0.3, "Metal2", "Metal3")
            buses.setdefault(net, []).append(bus)

    # drain lines and their collectors over the top and bottom dummy rows. Drain buses among the gate
    # buses had put 240 fF of wiring on pc, against 50 fF this way.
    collectors = {drains[0]: ties[-1][1] + 2.35, drains[1]: y + 2.35}
    for (net, line), stacks in lines.items():
        ends = stacks + [collectors[net]]
        rect(cell, "Metal4", line - 0.15, min(ends), line + 0.15, max(ends) + 0.3)
    for net, level in collectors.items():
        first = min(line for name, line in lines if name == net)
        rect(cell, "Metal4", first - 0.15, level, spines[net] + 0.15, level + 0.3)

    # ties and well
    rect(cell, "Metal1", x - 1.6, y, x - 1.2, ties[-1][3])
    well(cell, x - 1.84, y - 0.24, right + 0.31, ties[-1][1] + 1.4 + UNIT_W + 0.31, ties)
    return right, buses, collectors


SWITCH_PITCH = 3.96


def switch(cell, x, y):
    # one bit of one DAC: the gate switch XGN with XGP, the pull-up XGU and the inverter XIN, XIP; y is the
    # bottom of the NMOS row. The gate g and pb leave on Metal2 at x + 0.66 and x + 0.15, TRIM on Metal3.
    # XGP, XGU and XIP share their inner strips, with XGP and XGU 0.15 um up so that the contacts coincide.
    top = y + 1.25
    place(cell, "nmos", x, y, w="0.3u", l="0.13u", ng=1)
    place(cell, "nmos", x + 2.82, y, w="0.3u", l="0.13u", ng=1)
    place(cell, "pmos", x, top + 0.15, w="0.3u", l="1u", ng=1)
    place(cell, "pmos", x + 1.38, top + 0.15, w="0.15u", l="1u", ng=1)
    place(cell, "pmos", x + 2.82, top, w="0.6u", l="0.13u", ng=1)

    # TRIM on a poly bar over the NMOS row, up to XGU and XIP
    rect(cell, "GatPoly", x + 0.34, y + 0.4, x + 3.29, y + 0.58)
    rect(cell, "GatPoly", x + 2.0, y + 0.5, x + 2.13, top + 0.2)
    rect(cell, "GatPoly", x + 3.16, y + 0.45, x + 3.29, top)
    rect(cell, "GatPoly", x + 1.2, y + 0.34, x + 1.5, y + 0.64)
    rect(cell, "Cont", x + 1.27, y + 0.41, x + 1.43, y + 0.57)
    via(cell, x + 1.2, y + 0.34, x + 1.5, y + 0.64, "Metal1", "Metal3")
    rect(cell, "Metal2", x + 1.2, y + 0.34, x + 1.7, y + 0.64)

    # inverted TRIM to XGP
    rect(cell, "GatPoly", x + 0.34, y + 1.0, x + 0.555, top + 0.2)
    rect(cell, "GatPoly", x + 0.255, y + 0.78, x + 0.555, y + 1.08)
    rect(cell, "Cont", x + 0.325, y + 0.85, x + 0.485, y + 1.01)
    rect(cell, "Metal1", x + 0.275, y + 0.85, x + 3.56, y + 1.01)
    rect(cell, "Metal1", x + 3.4, y, x + 3.56, top + 0.6)

    # rails, then g and pb across both rows
    rect(cell, "Metal1", x + 2.89, y - 0.4, x + 3.05, y)
    rect(cell, "Metal1", x + 2.89, top + 0.45, x + 3.05, top + 1.3)
    via(cell, x + 0.045, y - 0.15, x + 0.255, y + 0.3)
    via(cell, x + 0.555, y - 0.15, x + 0.765, y + 0.3)
    via(cell, x + 0.045, top + 0.15, x + 0.255, top + 0.6)
    via(cell, x + 1.425, top + 0.15, x + 1.635, top + 0.6)
    rect(cell, "Metal2", x + 0.56, top + 0.15, x + 1.635, top + 0.45)
    rect(cell, "Metal2", x, y - 0.15, x + 0.3, top + 0.45)
    via(cell, x, y + 0.9, x + 0.3, y + 1.2, "Metal2", "Metal3")


def divider(copy_w=16.0, copy_l=2.0):
    cell = layout.create_cell("divider")
    width, height = 76.2, 37.7
    tie_ring(cell, 0, 0, width, height)

    # bypass caps over the string
    plate_top = max(cap(cell, x, 0.6, 36.5) for x in (0.6, 39.1))
    rect(cell, "Metal5", 0, 0, width, height)
    for x in (10, 30, 50, 66):
        via(cell, x, 0.1, x + 2, 0.9, "Metal1", "Metal5")
        via(cell, x, height - 0.9, x + 2, height - 0.1, "Metal1", "Metal5")

    # resistor string in one row, vt at the free end of unit 1 and a tap after every listed unit
    units, rx, ry, pitch = 29, 3.0, 3.4, 2.0
    taps = {11: "vh", 18: "vl", 21: "vd"}
    low, high = (ry - 0.43, ry - 0.13), (ry + 12.13, ry + 12.43)
    for column in range(units + 2):
        place(cell, "rppd", rx + pitch * column, ry, w="1u", l="12u", b=0)
    for k in range(1, units):
        y1, y2 = high if k % 2 else low
        rect(cell, "Metal1", rx + pitch * k + 0.02, y1, rx + pitch * (k + 1) + 0.98, y2)

    # dummies shorted to VSS
    last, spine = rx + pitch * units, rx + pitch * (units + 1) + 1.5
    free = high if units % 2 else low
    for y1, y2 in (low, high):
        rect(cell, "Metal1", 0.5, y1, rx + 0.98, y2)
        rect(cell, "Metal1", (last if (y1, y2) == free else last + pitch) + 0.02, y1, spine + 0.4, y2)
    rect(cell, "Metal1", spine, 0.5, spine + 0.4, high[1])

    # HP0 copies feeding vt, above the string
    px, py, device_pitch = 6.0, 19.5, copy_l + 1.5
    for i in range(4):
        x = px + device_pitch * i
        drain = x + copy_l + 0.53
        place(cell, "pmos", x, py, w=f"{copy_w}u", l=f"{copy_l}u", ng=1)
        gate_bar(cell, x + 0.34, x + copy_l + 0.34, py + copy_w)
        rect(cell, "Metal1", x + 0.07, py - 0.4, x + 0.23, py)
        via(cell, drain - 0.105, py + 0.3, drain + 0.105, py + copy_w - 0.3)
        rect(cell, "Metal2", drain - 0.1, 17.2, drain + 0.1, py + copy_w - 0.3)
    end = px + device_pitch * 3 + copy_l
    rect(cell, "Metal1", px + 0.34, py + copy_w + 0.2, end + 0.34, py + copy_w + 0.36)
    well(cell, px - 0.31, py - 1.64, end + 0.99, py + copy_w + 0.31, [(px, py - 1.4, end + 0.68, py - 0.4)])

    # vt, then the taps, on Metal2; vh and vl rise to their caps
    via(cell, rx + pitch + 0.1, low[0], rx + pitch + 0.9, low[1])
    start = (rx + pitch + 0.5, low[0] + 0.15)
    wire(cell, "Metal2", [start, (4.5, start[1]), (4.5, 17.4), (end + 0.63, 17.4)], 0.4)
    port(cell, "Metal2", "vt", 4.5, 10.0)
    for k, net in taps.items():
        tap, (y1, y2) = rx + pitch * k + 1.5, high if k % 2 else low
        via(cell, tap - 0.5, y1, tap + 0.5, y2)
        if net == "vd":
            port(cell, "Metal2", net, tap, y1 + 0.15)
            continue
        wire(cell, "Metal2", [(tap, y1), (tap, height + 0.5)], 0.4)
        cap_tab(cell, tap - 1.0, plate_top, height + 0.3)
        port(cell, "Metal2", net, tap, 25.0)

    port(cell, "Metal1", "pbh", px + 1.0, py + copy_w + 0.28)
    port(cell, "Metal1", "VDD", px + 1.0, py - 0.9)
    port(cell, "Metal1", "VSS", 0.5, 10.0)
    return cell


def ramp_cap(side=10.0):
    cell = layout.create_cell("ramp_cap")
    size = side + 1.2
    tie_ring(cell, 0, 0, size, size)
    plate_top = cap(cell, 0.6, 0.6, side)
    via(cell, 1.5, 0.1, size - 1.5, 0.9, "Metal1", "Metal5")
    cap_tab(cell, size / 2 - 1.0, plate_top, size + 0.3)
    port(cell, "Metal2", "ramp", size / 2, size + 1.15)
    port(cell, "Metal1", "VSS", 0.5, size / 2)
    return cell


def on_levels(side=45.0):
    # XCBP (von_p over VSS) below XCBN (von_n over VDD). XCBP's top plate leaves on TopMetal1 to the
    # west and XCBN's over the north edge, where XCBN's bottom plate also takes VDD on Metal5.
    cell = layout.create_cell("on_levels")
    width, height = side + 2.4, 2 * side + 4.8
    tie_ring(cell, 0, 0, width, height)
    low = cap(cell, 1.2, 1.2, side)
    cap(cell, 1.2, side + 3.0, side)
    for box in ((8.0, 0.1, 10.0, 0.9), (30.0, 0.1, 32.0, 0.9), (0.1, 20.0, 0.9, 22.0)):
        via(cell, *box, "Metal1", "Metal5")

    # von_p west, von_n north onto the channel's Metal4 track, VDD north to the trunk
    rect(cell, "TopMetal1", -3.0, 24.0, 2.15, 26.0)
    via(cell, -3.0, 24.0, -1.0, 26.0, "Metal3", "TopMetal1")
    rect(cell, "TopMetal1", 23.5, low + side + 1.3, 25.5, height + 3.4)
    via(cell, 23.5, height + 1.7, 25.5, height + 3.4, "Metal4", "TopMetal1")
    rect(cell, "Metal5", 30.0, height - 2.0, 33.0, height + 3.2)
    via(cell, 30.0, height + 1.56, 31.64, height + 3.2, "Metal5", "TopMetal1")
    rect(cell, "TopMetal1", 30.0, height + 1.56, 31.64, height + 7.2)
    port(cell, "Metal3", "von_p", -2.0, 25.0)
    port(cell, "Metal4", "von_n", 24.5, height + 2.5)
    port(cell, "Metal1", "VSS", 0.5, height / 2)
    return cell


DAC_ROWS = ["Af Bf Af B3 A3 Bf A3 B3 Af Bf Af", "Bf Af Bf A2 B2 A1 B2 A2 Bf Af Bf", "A3 B3 Af Bf A0 B1 Af Bf Af B3 A3"]


def dac_pair():
    # A token names the DAC and the bit, f for a fixed unit. The upper three rows are the point reflection
    # of the lower three, so every group but bit 0 has its centroid in the middle; A0 reflects into B0,
    # which leaves each LSB half a row and a column off it.
    cell = layout.create_cell("dac_pair")
    lower = [row.split() for row in DAC_ROWS]
    upper = [[token.replace("A0", "B0") for token in reversed(row)] for row in reversed(lower)]
    rows = [[("pc" if token[0] == "A" else "db", "pb" if token[1] == "f" else "g" + token.lower()) for token in row]
            for row in lower + upper]

    # switch bank right of the array, under the spines. Its tie stays 2 um clear of the array's, because
    # ntap1 draws nBuLay, which wants 1.5 um of space, and joined wells leave a notch in the derived one.
    x, y = 2.0, 4.0
    bank = x + UNIT_PITCH * (len(rows[0]) + 1) + UNIT_L + 0.68 + 2.0
    slices = [f"g{dac}{bit}" for bit in range(4) for dac in "ab"]
    length = SWITCH_PITCH * len(slices)
    spines = {"pb": bank + 0.15} | {net: bank + SWITCH_PITCH * i + 0.66 for i, net in enumerate(slices)}
    spines |= {"pc": bank + length + 0.2, "db": bank + length + 0.8}  # where the drain collectors end
    right, buses, collectors = unit_array(cell, x, y, rows, spines, ("pc", "db"))
    for i in range(len(slices)):
        switch(cell, bank + SWITCH_PITCH * i, y - 2.55)

    # TRIM buses, each to its bit in both DACs, and the pb bus
    for bit in range(4):
        first = bank + 2 * SWITCH_PITCH * bit
        rect(cell, "Metal3", first + 1.2, y - 2.21, first + SWITCH_PITCH + 1.5, y - 1.91)
        port(cell, "Metal3", f"TRIM{bit}", first + 2.0, y - 2.06)
    rect(cell, "Metal3", bank, y - 1.65, bank + SWITCH_PITCH * 7 + 0.3, y - 1.35)

    # bank well and ties
    well(cell, bank - 0.31, y - 1.61, bank + length, y + 1.24, [(bank, y, bank + length, y + 1.0)])
    rect(cell, "Metal1", right - 0.1, y, bank + 0.1, y + 1.0)
    place(cell, "ptap1", bank, y - 3.95, w=f"{length:.2f}u", l="1u")
    rect(cell, "Metal1", bank, y - 3.95, bank + length, y - 2.95)

    # gate and pb spines down into the bank
    for net in buses:
        rect(cell, "Metal2", spines[net] - 0.1, y - 2.55, spines[net] + 0.1, max(buses[net]) + 0.3)
    port(cell, "Metal2", "ICH", spines["pb"], max(buses["pb"]) + 0.15)
    port(cell, "Metal4", "pc", spines["pc"], collectors["pc"] + 0.15)
    port(cell, "Metal4", "db", spines["db"], collectors["db"] + 0.15)
    port(cell, "Metal1", "VDD", x - 1.4, y + 0.5)
    port(cell, "Metal1", "VSS", bank + 14.4, y - 3.45)
    return cell


MIRROR_ORDER = "ABBAAB"
SEGMENTS, ROWS, TOP_ROWS = 66, 115, 16


def ramp_mirror():
    # N0 (A) and Nc (B), three columns each, side by side in the order above. A column is one run of gates
    # in series along every row: its drain strip, the top segment, the 66 segments and its VSS strip, with
    # the drain on the left in even columns. Each of the 115 rows gives one finger of every segment, and
    # the top segment runs in the upper 16 rows only, so the drain strips stay 11 um long.
    # Neighbouring columns face each other with their drain or VSS strips, with a substrate tie column
    # between them, which keeps every N+ within the 20 um of LU.b.
    cell = layout.create_cell("ramp_mirror")
    x0, y0, pitch, gap = 10.0, 2.0, 0.51, 1.02
    span = (SEGMENTS + 1) * pitch

    def strip(column, index):
        base = x0 + column * (span + gap)
        return base + pitch * (index if column % 2 == 0 else SEGMENTS + 1 - index)

    # rows; the first row with a top segment sits 0.09 um higher, or the end caps of those gates come
    # within 0.07 um of the active below
    rows, cursor = [], y0
    for row in range(ROWS):
        if row == ROWS - TOP_ROWS:
            cursor += 0.09
        rows.append(cursor)
        cursor += 0.71
    top = rows[-1] + 0.5
    first_top = rows[ROWS - TOP_ROWS]
    for index, y in enumerate(rows):
        first = 0 if index >= ROWS - TOP_ROWS else 1
        ng = SEGMENTS + 1 - first
        for column in range(len(MIRROR_ORDER)):
            left = min(strip(column, first), strip(column, SEGMENTS + 1))
            place(cell, "nmos", left - 0.15, y, w=f"{0.5 * ng}u", l="0.13u", ng=ng)
    for column in range(len(MIRROR_ORDER)):
        for index in range(SEGMENTS + 2):
            x = strip(column, index)
            rect(cell, "Metal1", x - 0.08, first_top if index == 0 else y0, x + 0.08, top)

    # tie columns, VSS strips joined to theirs
    width, height = strip(len(MIRROR_ORDER) - 1, 0) + 0.15 + 1.6, top + 1.7
    openings = []
    for column in range(len(MIRROR_ORDER) - 1):
        left = x0 + column * (span + gap) + span
        tie = left + 0.36
        place(cell, "ptap1", tie, y0, w="0.3u", l=f"{top - y0:.3f}u")
        rect(cell, "Metal1", tie, 0.5, tie + 0.3, height - 0.5)
        if column % 2 == 0:
            rect(cell, "Metal1", left - 0.08, y0, left + gap + 0.08, top)
            openings.append((left - 0.3, left + gap + 0.3))
        else:
            openings.append((left + 0.04, left + 0.98))

    # a tie column left of the first column too, strapped to the ring on Metal3 under the gate bars' reach
    place(cell, "ptap1", x0 - 0.66, y0, w="0.3u", l=f"{top - y0:.3f}u")
    rect(cell, "Metal1", x0 - 0.66, y0, x0 - 0.36, top)
    for y in (20.0, 50.0):
        via(cell, x0 - 0.66, y, x0 - 0.36, y + 0.6, "Metal1", "Metal3")
        via(cell, 0.3, y, 0.9, y + 0.6, "Metal1", "Metal3")
        rect(cell, "Metal3", 0.3, y + 0.15, x0 - 0.36, y + 0.45)

    # gate bars, open where the ties pass, with the poly running on under the openings
    end = strip(len(MIRROR_ORDER) - 1, 0) - 0.19
    starts = [x0 - 1.3] + [high for _, high in openings]
    stops = [low for low, _ in openings] + [end]
    for edge, below in ((y0, True), (top, False)):
        for start, stop in zip(starts, stops):
            gate_bar(cell, start, stop, edge, below)
        low, high = band(edge, 0.07, 0.43, below)
        rect(cell, "GatPoly", x0 - 1.3, low, end, high)
        low, high = band(edge, 0.14, 0.42, below)
        via(cell, x0 - 1.3, low, x0 - 0.8, high)
    rect(cell, "Metal2", x0 - 1.2, y0 - 0.44, x0 - 0.9, top + 0.44)

    # drains: n0d on Metal3 and dn on Metal5, across the rows with the top segment
    drains = {"A": (first_top + 3.0, "Metal3"), "B": (first_top + 5.6, "Metal5")}
    for stack, (track, metal) in drains.items():
        xs = [strip(column, 0) for column, name in enumerate(MIRROR_ORDER) if name == stack]
        for x in xs:
            via(cell, x - 0.13, track - 0.13, x + 0.13, track + 0.43, "Metal1", metal)
        rect(cell, metal, min(xs) - 0.13, track, max(xs) + 0.13, track + 0.3)

    # ring
    tie_ring(cell, 0, 0, width, height)

    # XMN, its gate bar above and its sources joined below; its drains run to nn on Metal2
    xn, yn = 1.6, first_top + 3.6
    place(cell, "nmos", xn, yn, w="6u", l="0.13u", ng=12)
    gate_bar(cell, xn + 0.34, xn + 6.08, yn + 0.5)
    for k in range(13):
        x = xn + 0.15 + pitch * k
        if k % 2 == 0:
            rect(cell, "Metal1", x - 0.08, yn - 0.6, x + 0.08, yn)
        else:
            via(cell, x - 0.105, yn + 0.05, x + 0.105, yn + 0.45)
    rect(cell, "Metal1", xn + 0.07, yn - 0.6, xn + 6.33, yn - 0.3)
    rect(cell, "Metal2", xn + 0.56, yn + 0.1, x0 - 0.9, yn + 0.4)
    via(cell, xn + 5.8, yn - 0.6, xn + 6.33, yn - 0.3, "Metal1", "Metal3")
    rect(cell, "Metal3", xn + 5.8, yn - 0.6, x0 + 0.13, yn - 0.3)
    via(cell, xn + 2.4, yn + 0.7, xn + 2.8, yn + 1.1)
    rect(cell, "Metal2", xn + 2.45, yn + 0.7, xn + 2.75, height)

    # XMR below XMN in its own well: db on its source, nn on its drain
    xm, yp = 2.0, yn - 16.0
    place(cell, "pmos", xm, yp, w="9u", l="0.3u", ng=1)
    gate_bar(cell, xm + 0.1, xm + 0.88, yp + 9.0)
    well(cell, xm - 0.31, yp - 1.64, xm + 1.29, yp + 9.31, [(xm, yp - 1.4, xm + 1.0, yp - 0.4)])
    via(cell, xm + 0.725, yp + 4.0, xm + 0.935, yp + 5.0)
    rect(cell, "Metal2", xm + 0.725, yp + 4.35, x0 - 0.9, yp + 4.65)
    via(cell, xm + 0.1, yp + 9.2, xm + 0.5, yp + 9.6, "Metal1", "Metal3")
    rect(cell, "Metal3", xm + 0.15, yp + 9.2, xm + 0.45, height)
    via(cell, xm + 0.045, yp + 1.0, xm + 0.255, yp + 2.0, "Metal1", "Metal4")
    rect(cell, "Metal4", xm + 0.045, yp + 1.35, xm + 3.8, yp + 1.65)
    rect(cell, "Metal4", xm + 3.5, yp + 1.35, xm + 3.8, height)
    via(cell, xm, yp - 1.4, xm + 1.0, yp - 0.4, "Metal1", "Metal5")
    rect(cell, "Metal5", xm, yp - 1.4, xm + 1.0, height)

    port(cell, "Metal2", "nn", x0 - 1.05, (y0 + top) / 2)
    port(cell, "Metal2", "von_n", xn + 2.6, height - 0.5)
    port(cell, "Metal3", "von_p", xm + 0.3, height - 0.5)
    port(cell, "Metal4", "db", xm + 3.65, height - 0.5)
    port(cell, "Metal5", "VDD", xm + 0.5, height - 0.5)
    port(cell, "Metal5", "dn", strip(5, 0) - 5.0, drains["B"][0] + 0.15)
    port(cell, "Metal1", "VSS", 0.5, height / 2)
    return cell


def comparator():
    cell = layout.create_cell("comparator")
    width, height = 35.0, 31.2
    tie_ring(cell, 0, 0, width, height)

    # tail, eight fingers with the copies paired on shared drains, which halves the drain strips that cs
    # carries; gate bar below, VDD tie above, drains down to the cs bus under the bar
    tx, ty, pitch = 2.0, 12.0, 2.38
    place(cell, "pmos", tx, ty, w="128u", l="2u", ng=8)
    gate_bar(cell, tx + 0.34, tx + 0.34 + pitch * 7 + 2.0, ty, below=True)
    for k in range(9):
        strip = tx + 0.15 + pitch * k
        if k % 2 == 0:
            rect(cell, "Metal1", strip - 0.08, ty + 16.0, strip + 0.08, ty + 16.4)
        else:
            via(cell, strip - 0.105, ty + 0.3, strip + 0.105, ty + 1.2)
            rect(cell, "Metal2", strip - 0.1, ty - 1.2, strip + 0.1, ty + 1.2)
    rect(cell, "Metal1", 1.3, ty - 0.36, tx + 0.34 + pitch * 7 + 2.0, ty - 0.2)
    via(cell, 1.3, ty - 0.48, 1.7, ty - 0.08)
    rect(cell, "Metal2", tx + 0.15 + pitch - 0.1, ty - 1.2, 26.95, ty - 0.9)
    well(cell, tx - 0.31, ty - 0.31, 33.3, ty + 17.64, [(tx, ty + 16.4, 33.0, ty + 17.4)])

    # input pair on one active, sharing cs; its well is tied to cs on the right
    xp, yp = 24.0, 6.0
    place(cell, "pmos", xp, yp, w="4u", l="0.3u", ng=2)
    gate_bar(cell, xp - 0.6, xp + 0.64, yp + 2.0)
    gate_bar(cell, xp + 1.02, xp + 1.9, yp + 2.0)
    well(cell, xp - 0.31, yp - 0.74, xp + 3.54, yp + 2.31, [(xp + 2.3, yp - 0.5, xp + 3.3, yp + 2.0)])
    rect(cell, "Metal1", xp + 0.75, yp - 0.5, xp + 0.91, yp)
    rect(cell, "Metal1", xp + 0.75, yp - 0.5, xp + 2.4, yp - 0.3)
    via(cell, xp + 2.5, yp + 1.2, xp + 3.1, yp + 1.8)
    rect(cell, "Metal2", xp + 2.7, yp + 1.2, xp + 2.9, ty - 0.9)

    # mirror load under the pair, d1 strips straight down and d2 with a jog; the tie's buried layer keeps
    # the mirror 1 um below the cs well
    xm, ym = xp, yp - 3.8
    place(cell, "nmos", xm, ym, w="4u", l="0.5u", ng=2)
    gate_bar(cell, xm + 0.07, xm + 1.72, ym + 2.0)
    rect(cell, "Metal1", xm + 0.07, ym + 2.0, xm + 0.23, ym + 2.36)
    rect(cell, "Metal1", xm + 0.95, 1.0, xm + 1.11, ym)
    for strip, base in ((xp + 0.15, yp), (xp + 1.51, yp), (xm + 0.15, ym), (xm + 1.91, ym)):
        via(cell, strip - 0.105, base + 0.05, strip + 0.105, base + 0.45)
    rect(cell, "Metal2", xp + 0.05, ym + 0.05, xp + 0.25, yp + 0.45)
    wire(cell, "Metal2", [(xm + 1.91, ym + 0.25), (xm + 1.91, yp - 1.0), (xp + 1.51, yp - 1.0), (xp + 1.51, yp + 0.25)], 0.2)

    # d2 up to the first inverter
    wire(cell, "Metal2", [(xp + 1.51, yp + 0.25), (29.6, yp + 0.25), (29.6, ty - 0.31)], 0.2)
    via(cell, 29.4, ty - 0.51, 29.8, ty - 0.11)

    # inverters beside the tail, gates joined across the well edge
    yn = ty - 0.31 - 0.31 - 0.5
    gap = ty - 0.31
    for xi, w in ((30.0, "0.3u"), (31.5, "1u")):
        place(cell, "nmos", xi, yn, w="0.5u", l="0.13u", ng=1)
        place(cell, "pmos", xi, ty, w=w, l="0.13u", ng=1)
        rect(cell, "GatPoly", xi + 0.34, yn + 0.5, xi + 0.47, ty)
        rect(cell, "GatPoly", xi, gap - 0.15, xi + 0.47, gap + 0.15)
        rect(cell, "Cont", xi + 0.07, gap - 0.08, xi + 0.23, gap + 0.08)
        rect(cell, "Metal1", xi + 0.58, yn + 0.5, xi + 0.74, ty)
        rect(cell, "Metal1", xi + 0.07, 10.2, xi + 0.23, yn)
        rect(cell, "Metal1", xi + 0.07, ty + 0.3, xi + 0.23, ty + 16.4)
        via(cell, xi + 0.555, yn + 0.05, xi + 0.765, yn + 0.45)
        rect(cell, "Metal2", xi + 0.56, 1.2, xi + 0.76, yn + 0.45)
    rect(cell, "Metal1", 29.4, gap - 0.08, 30.28, gap + 0.08)
    rect(cell, "Metal1", 30.58, gap - 0.08, 31.78, gap + 0.08)
    rect(cell, "Metal1", 30.07, 10.2, width - 1.0, 10.4)

    # tap switches sharing ref, qb gate above and q below
    xs, ys = 19.0, 2.0
    place(cell, "nmos", xs, ys, w="8u", l="0.13u", ng=2)
    gate_bar(cell, xs - 0.7, xs + 0.555, ys + 4.0)
    gate_bar(cell, xs + 0.765, xs + 2.0, ys, below=True)
    via(cell, xs - 0.7, ys + 4.2, xs - 0.3, ys + 4.6)
    rect(cell, "Metal2", xs - 0.6, 1.2, xs - 0.4, ys + 4.6)
    via(cell, xs + 1.6, ys - 0.6, xs + 2.0, ys - 0.2)
    rect(cell, "Metal2", xs + 1.6, 1.2, xs + 2.0, ys - 0.2)
    via(cell, xs + 0.045, ys + 2.5, xs + 0.255, ys + 3.7, "Metal1", "Metal3")
    rect(cell, "Metal3", 1.3, ys + 2.95, xs + 0.255, ys + 3.25)
    via(cell, xs + 1.065, ys + 0.3, xs + 1.275, ys + 1.3, "Metal1", "Metal3")
    rect(cell, "Metal3", 1.3, ys + 0.65, xs + 1.275, ys + 0.95)
    via(cell, xs + 0.555, ys + 1.5, xs + 0.765, ys + 2.5)
    wire(cell, "Metal2", [(xs + 0.66, ys + 1.95), (21.5, ys + 1.95), (21.5, yp + 3.05), (xp + 1.7, yp + 3.05),
                          (xp + 1.7, yp + 2.4)], 0.2)
    via(cell, xp + 1.5, yp + 2.2, xp + 1.9, yp + 2.6)

    # ramp down to the lower edge on Metal3
    via(cell, xp - 0.7, yp + 2.2, xp - 0.2, yp + 2.6, "Metal1", "Metal3")
    rect(cell, "Metal3", xp - 0.55, 1.2, xp - 0.35, yp + 2.6)

    port(cell, "Metal3", "ramp", xp - 0.45, 1.5)
    port(cell, "Metal2", "ref", 21.5, 5.0)
    port(cell, "Metal3", "vh", 1.5, ys + 3.1)
    port(cell, "Metal3", "vl", 1.5, ys + 0.8)
    port(cell, "Metal2", "qb", xs - 0.5, 1.5)
    port(cell, "Metal2", "q", xs + 1.8, 1.5)
    port(cell, "Metal2", "cmpb", 30.66, 1.5)
    port(cell, "Metal2", "cmp", 32.16, 1.5)
    port(cell, "Metal2", "pbh", 1.5, ty - 0.28)
    port(cell, "Metal1", "VDD", tx + 1.0, ty + 16.9)
    port(cell, "Metal1", "VSS", 0.5, height / 2)
    return cell


def boxes(master, name):
    region = db.Region(master.begin_shapes_rec(layout.layer(LAYERS[name], 0))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: box.left)


# bottom edge of each net's 0.3 um Metal3 bus in the steer; nets with disjoint spans share a height
# the steering gates' buses lie next to the logic row, since each gate has three drops on the drivers' side
# and one on the pair's; IN and inb run under the row, away from the comparator's nets
STEER_BUSES = {"nandc": 24.0, "chg": 24.75, "cmp": 24.75, "qb": 25.75, "q": 27.0,
               "gate_pr": 22.2, "gate_pd": 23.0, "gate_nr": 14.9, "gate_nd": 14.1, "IN": 14.9, "inb": 14.1,
               "nandd": 13.3, "dis": 12.5, "von_n": 11.7, "von_p": 10.9, "vt": 6.3, "sg": 6.3}


def drop(cell, taps, net, x, y):
    # M2 from a terminal to its net's Metal3 bus; a net with no bus leaves on a wire of its own
    bus = STEER_BUSES.get(net)
    if bus is None:
        return
    rect(cell, "Metal2", x - 0.1, min(y, bus), x + 0.1, max(y, bus + 0.3))
    taps.setdefault(net, []).append(x)


def buses(cell, taps):
    for net, xs in taps.items():
        bus = STEER_BUSES[net]
        rect(cell, "Metal3", min(xs) - 0.105, bus, max(xs) + 0.105, bus + 0.3)
        for x in xs:
            via(cell, x - 0.105, bus, x + 0.105, bus + 0.3, "Metal2", "Metal3")


def stage(cell, taps, y, devices, tracks, vias):
    # one gate stage: NMOS tops at y, PMOS bottoms 1.92 higher, the gap between them holding one Metal1
    # track per input, each gate contacted on its net's track; devices are (kind, x, w, l, strips, gates)
    # with w per finger, and a strip named None is left unconnected
    levels = {net: y + 0.33 + 0.42 * k for k, net in enumerate(tracks)}
    spans = {net: [x] for net, x in vias}
    contacts = {net: [] for net in tracks}
    for kind, x, w, l, strips, gates in devices:
        nmos = kind == "nmos"
        base = y - max(w, 0.3) if nmos else y + 1.92
        master = place(cell, kind, x, base, w=f"{w * len(gates):.3f}u", l=f"{l}u", ng=len(gates))
        for box, net in zip(boxes(master, "GatPoly"), gates):
            box, level, center = box.moved(db.DVector(x, base)), levels[net], box.center().x + x
            end = box.top if nmos else box.bottom
            rect(cell, "GatPoly", box.left, min(end, level - 0.15), box.right, max(end, level + 0.15))
            rect(cell, "GatPoly", min(box.left, center - 0.15), level - 0.15, max(box.right, center + 0.15),
                 level + 0.15)
            contacts[net].append(center)
            spans.setdefault(net, []).append(center)
        # strip pads are 0.36 um long from the gap end, which clears the Metal1 area rule on short strips
        for box, net in zip(boxes(master, "Metal1"), strips):
            box = box.moved(db.DVector(x, base))
            middle = box.center().x
            low, high = (box.top - 0.36, box.top) if nmos else (box.bottom, box.bottom + 0.36)
            if net == "VSS":
                rect(cell, "Metal1", box.left, y - 1.6, box.right, box.bottom)
            elif net == "VDD":
                rect(cell, "Metal1", box.left, box.top, box.right, y + 4.5)
            elif net:
                via(cell, middle - 0.13, low, middle + 0.13, high)
                drop(cell, taps, net, middle, (low + high) / 2)
            else:
                rect(cell, "Metal1", middle - 0.13, low, middle + 0.13, high)
    for net, xs in spans.items():
        rect(cell, "Metal1", min(xs) - 0.13, levels[net] - 0.08, max(xs) + 0.13, levels[net] + 0.08)

    # a PMOS and an NMOS gate on one column share a contact
    for net, centers in contacts.items():
        drawn = []
        for center in sorted(centers):
            if not drawn or center - drawn[-1] > 0.34:
                rect(cell, "Cont", center - 0.08, levels[net] - 0.08, center + 0.08, levels[net] + 0.08)
                drawn.append(center)
    for net, x in vias:
        via(cell, x - 0.105, levels[net] - 0.145, x + 0.105, levels[net] + 0.145)
        drop(cell, taps, net, x, levels[net])


def column(cell, x, y, groups, joined=(4,)):
    # rows of four 0.13 um fingers in series, gates continuous up the column; groups are (finger width,
    # rows) from the bottom, and only the strips in joined run on from one group into the next
    rows, cursor = [], y
    for group, (width, count) in enumerate(groups):
        for _ in range(count):
            place(cell, "nmos", x, cursor, w=f"{4 * width:.2f}u", l="0.13u", ng=4)
            rows.append((cursor, cursor + width, group))
            cursor += width + 0.21
    for (_, top, group), (bottom, _, following) in zip(rows, rows[1:]):
        for index in range(5):
            if group == following or index in joined:
                strip = x + 0.15 + 0.51 * index
                rect(cell, "Metal1", strip - 0.08, top, strip + 0.08, bottom)
    return rows[-1][1]


SHUNT_ROWS = [23.12, 27.56, 32.0]


def shunts(cell, taps):
    # PR units of the shunts, three rows of three in the north-east corner
    columns = [56.6 + 10.98 * k for k in range(3)]
    for yu in SHUNT_ROWS:
        place(cell, "ntap1", columns[0], yu - 1.4, w="33.8u", l="1u")
        rect(cell, "Metal1", columns[0], yu - 1.4, 90.4, yu - 0.4)
        for ux in columns:
            place(cell, "pmos", ux, yu, w=f"{UNIT_W}u", l=f"{UNIT_L}u", ng=1)
            gate_bar(cell, ux + 0.34, ux + UNIT_L + 0.34, yu + UNIT_W)
            rect(cell, "Metal1", ux + 0.07, yu - 0.4, ux + 0.23, yu)
            drain = ux + UNIT_L + 0.53
            via(cell, drain - 0.105, yu + 0.3, drain + 0.105, yu + 1.7)
        rect(cell, "Metal1", columns[0] + 0.34, yu + 2.2, columns[2] + UNIT_L + 0.34, yu + 2.36)
        via(cell, 65.85, yu + 2.2, 66.15, yu + 2.5)
    rect(cell, "NWell", 56.29, SHUNT_ROWS[0] - 1.64, 90.64, SHUNT_ROWS[-1] + 2.31)

    # drains: pg in the two west columns and the first row, von_p above it in the east column
    drains = [ux + UNIT_L + 0.53 for ux in columns]
    for x, bottom in zip(drains[:2], (22.1, SHUNT_ROWS[0] + 0.3)):
        rect(cell, "Metal2", x - 0.1, bottom, x + 0.1, SHUNT_ROWS[-1] + 1.7)
    rect(cell, "Metal2", drains[2] - 0.1, SHUNT_ROWS[0] + 0.3, drains[2] + 0.1, SHUNT_ROWS[0] + 1.7)
    rect(cell, "Metal2", drains[0] - 0.1, SHUNT_ROWS[0] + 0.85, drains[2] + 0.1, SHUNT_ROWS[0] + 1.15)
    rect(cell, "Metal2", drains[2] - 0.1, SHUNT_ROWS[1] + 0.3, drains[2] + 0.1, SHUNT_ROWS[2] + 1.7)
    via(cell, drains[2] - 0.15, SHUNT_ROWS[1] + 0.7, drains[2] + 0.15, SHUNT_ROWS[1] + 1.3, "Metal2", "Metal4")
    rect(cell, "Metal4", drains[2] - 0.15, STEER_BUSES["von_p"], drains[2] + 0.15, SHUNT_ROWS[1] + 1.3)
    via(cell, drains[2] - 0.15, STEER_BUSES["von_p"], drains[2] + 0.15, STEER_BUSES["von_p"] + 0.3,
        "Metal3", "Metal4")
    taps.setdefault("von_p", []).append(drains[2])
    # lone via pads in this block are grown to the Metal2 and Metal3 minimum area
    rect(cell, "Metal2", drains[2] - 0.15, STEER_BUSES["von_p"], drains[2] + 0.15, STEER_BUSES["von_p"] + 0.5)

    # pb down the first column to the replica sources' gates, VDD down the east side to their tie
    rect(cell, "Metal2", 65.9, 5.4, 66.1, SHUNT_ROWS[-1] + 2.5)
    via(cell, 65.85, 5.4, 66.15, 5.68)
    rect(cell, "Metal1", 89.0, 1.8, 90.4, 2.8)
    rect(cell, "Metal1", 90.0, 1.8, 90.4, SHUNT_ROWS[-1] - 0.4)

    # VSS tie under the stacks, joined to the logic row's
    place(cell, "ptap1", 48.2, 15.4, w="11.4u", l="1u")
    rect(cell, "Metal1", 47.5, 15.4, 59.6, 16.4)

    # XRM under XRD, gate prd from XBP's drain; pg from XRM onto its Metal3 line
    base = 16.94
    top = column(cell, 50.2, base, [(0.5, 8), (0.5, 4)])
    gate_bar(cell, 50.2, 52.98, top)
    rect(cell, "Metal1", 50.27, top, 50.43, top + 0.36)
    via(cell, 52.68, top + 0.2, 52.98, top + 0.5)
    rect(cell, "Metal2", 52.73, 8.24, 52.93, top + 0.5)
    rect(cell, "Metal1", 52.31, 16.4, 52.47, base)
    via(cell, 50.245, 21.7, 50.455, 22.4, "Metal1", "Metal3")
    rect(cell, "Metal3", 50.245, 22.1, 67.28, 22.4)
    via(cell, 66.98, 22.1, 67.28, 22.4, "Metal2", "Metal3")

    # XPSH under XPGD, gate pg; XPSH's drain down to von_p
    top = column(cell, 53.3, base, [(0.5, 4), (0.5, 1)])
    gate_bar(cell, 53.3, 55.64, top)
    rect(cell, "Metal1", 53.37, top, 53.53, top + 0.36)
    for index in range(1, 4):
        strip = 53.45 + 0.51 * index
        rect(cell, "Metal1", strip - 0.1, top - 0.5, strip + 0.1, top)
    via(cell, 54.0, top + 0.2, 54.3, top + 0.5, "Metal1", "Metal3")
    rect(cell, "Metal3", 54.0, top + 0.2, 54.3, 22.4)
    rect(cell, "Metal2", 54.0, top + 0.2, 54.3, top + 0.72)
    rect(cell, "Metal1", 55.41, 16.4, 55.57, base)
    via(cell, 53.345, 17.1, 53.555, 17.7)
    drop(cell, taps, "von_p", 53.45, 17.4)

    # XNDK under XNSK, gate sg; XNDK's drain down to von_n, XNSK's onto the nq line
    top = column(cell, 57.1, base, [(0.67, 2), (0.56, 3)])
    gate_bar(cell, 57.1, 59.44, top)
    via(cell, 58.25, top + 0.2, 58.55, top + 0.5)
    drop(cell, taps, "sg", 58.4, top + 0.35)
    rect(cell, "Metal1", 59.21, 16.4, 59.37, base)
    via(cell, 57.145, 17.0, 57.355, 17.6)
    drop(cell, taps, "von_n", 57.25, 17.3)
    via(cell, 57.145, 19.1, 57.355, 19.8, "Metal1", "Metal3")
    rect(cell, "Metal3", 57.145, 19.35, 79.65, 19.65)

    # XNC in two rows, gate vt, nbc strips out to XBN's drain on Metal4 and nbd to the PMOS mirror
    # it sits 0.44 um below the stacks, since it needs no tie under it and its gate bar must clear the units' tie
    low = base - 0.44
    for y in (low, low + 2.21):
        place(cell, "nmos", 60.0, y, w="4u", l="1u", ng=2)
    for index in range(3):
        strip = 60.15 + 1.38 * index
        rect(cell, "Metal1", strip - 0.08, low + 2.0, strip + 0.08, low + 2.21)
    top = low + 4.21
    gate_bar(cell, 60.34, 62.72, top)
    via(cell, 61.0, top + 0.2, 61.3, top + 0.5, "Metal1", "Metal3")
    rect(cell, "Metal3", 61.0, 20.3, 61.3, top + 0.5)
    rect(cell, "Metal2", 61.0, top + 0.2, 61.3, top + 0.7)
    rect(cell, "Metal3", 54.85, 20.3, 61.3, 20.6)
    via(cell, 54.85, 20.3, 55.15, 20.6, "Metal2", "Metal3")
    drop(cell, taps, "vt", 55.0, 20.45)
    via(cell, 60.045, 17.1, 60.255, 17.8, "Metal1", "Metal4")
    via(cell, 62.805, 17.2, 63.015, 17.8)
    rect(cell, "Metal2", 60.045, 17.35, 63.015, 17.65)
    rect(cell, "Metal4", 60.0, 9.45, 60.3, 17.8)
    rect(cell, "Metal4", 47.0, 9.45, 60.3, 9.75)
    via(cell, 47.0, 9.45, 47.3, 9.75, "Metal2", "Metal4")
    rect(cell, "Metal3", 47.0, 9.45, 47.3, 9.95)
    rect(cell, "Metal2", 47.05, 8.05, 47.25, 9.75)
    via(cell, 61.425, 18.0, 61.635, 18.7, "Metal1", "Metal3")
    rect(cell, "Metal3", 61.425, 18.15, 69.65, 18.45)
    rect(cell, "Metal3", 69.35, 18.15, 69.65, 19.12)

    # PMOS mirror of XBN's current under the units' first tie: strips VDD, nq, VDD, nbd, VDD, nq, VDD
    yp, xp = SHUNT_ROWS[0] - 1.8 - UNIT_W, 69.0
    place(cell, "pmos", xp, yp, w="12u", l="1u", ng=6)
    gate_bar(cell, xp, xp + 8.24, yp, below=True)
    via(cell, 69.35, yp - 0.5, 69.65, yp - 0.2, "Metal1", "Metal3")
    rect(cell, "Metal2", 69.35, yp - 0.7, 69.65, yp - 0.2)
    strips = [xp + 0.15 + 1.38 * index for index in range(7)]
    for strip in strips[::2]:
        rect(cell, "Metal1", strip - 0.08, yp + UNIT_W, strip + 0.08, yp + UNIT_W + 0.4)
    rect(cell, "Metal1", strips[3] - 0.08, yp - 0.2, strips[3] + 0.08, yp)
    for strip in (strips[1], strips[5]):
        via(cell, strip - 0.105, yp + 0.7, strip + 0.105, yp + 1.3)
    rect(cell, "Metal2", strips[1] - 0.105, yp + 0.85, strips[5] + 0.105, yp + 1.15)
    rect(cell, "Metal2", strips[1] - 0.1, 19.35, strips[1] + 0.1, yp + 1.15)
    via(cell, strips[1] - 0.15, 19.35, strips[1] + 0.15, 19.65, "Metal2", "Metal3")

    # XNSH and its diode XNGD on one gate bar, nq from the line; XNSH's drain down to von_n
    place(cell, "pmos", 79.0, yp, w="2u", l="1.5u", ng=1)
    place(cell, "pmos", 81.7, yp, w="0.5u", l="1.5u", ng=1)
    rect(cell, "pSD", 81.18, yp - 0.3, 81.7, yp + 0.8)
    gate_bar(cell, 79.34, 83.81, yp, below=True)
    via(cell, 79.35, yp - 0.5, 79.65, yp - 0.2, "Metal1", "Metal3")
    rect(cell, "Metal2", 79.35, yp - 0.7, 79.65, yp - 0.2)
    rect(cell, "Metal3", 79.35, 19.35, 79.65, yp - 0.2)
    rect(cell, "Metal1", 83.65, yp - 0.2, 83.81, yp)
    rect(cell, "Metal1", 79.07, yp + UNIT_W, 79.23, yp + UNIT_W + 0.4)
    rect(cell, "Metal1", 81.77, yp + 0.5, 81.93, yp + UNIT_W + 0.4)
    via(cell, 80.925, yp + 0.3, 81.135, yp + 0.9)
    drop(cell, taps, "von_n", 81.03, yp + 0.6)
    rect(cell, "NWell", xp - 0.31, yp - 0.31, 84.2, SHUNT_ROWS[0] - 1.4)


def steer():
    cell = layout.create_cell("steer")
    width, height = 94.8, 36.0
    tie_ring(cell, 0, 0, width, height)
    taps = {}

    # on-levels and VDD come in from the south, VDD on Metal5 from the PR units' tie
    drop(cell, taps, "von_p", 41.0, -1.0)
    drop(cell, taps, "von_n", 71.0, -1.0)
    via(cell, 86.0, 1.9, 88.0, 2.7, "Metal1", "Metal5")

    # VSS of the logic row's and the followers' ties to the ring
    via(cell, 44.3, 15.6, 44.7, 16.2)
    rect(cell, "Metal2", 44.4, 0.2, 44.6, 16.2)
    via(cell, 44.3, 0.2, 44.7, 0.8)
    rect(cell, "Metal1", 7.9, 30.0, 8.9, height - 0.5)
    rect(cell, "Metal5", 86.0, 1.9, 95.0, 2.7)
    rect(cell, "Metal5", 93.4, 1.9, 95.0, 11.84)

    # replica sources: eight PR units on pb, drains to vt, von_p and sg
    units = ["vt"] * 3 + ["von_p"] * 2 + ["sg"] * 3
    for i, net in enumerate(units):
        x = 2.0 + 10.98 * i
        drain = x + UNIT_L + 0.53
        place(cell, "pmos", x, 3.2, w=f"{UNIT_W}u", l=f"{UNIT_L}u", ng=1)
        gate_bar(cell, x + 0.34, x + UNIT_L + 0.34, 3.2 + UNIT_W)
        rect(cell, "Metal1", x + 0.07, 2.8, x + 0.23, 3.2)
        via(cell, drain - 0.105, 3.5, drain + 0.105, 4.9)
        drop(cell, taps, net, drain, 4.2)
    rect(cell, "Metal1", 1.3, 5.4, 2.0 + 10.98 * 7 + UNIT_L + 0.34, 5.56)
    via(cell, 1.3, 5.28, 1.7, 5.68)
    well(cell, 1.76, 1.56, 89.84, 5.51, [(2.0, 1.8, 89.6, 2.8)])

    # replicas: XBN from nbc to vd, XBP from vt to prd in its own tied well, gates on the rails
    place(cell, "nmos", 47.0, 8.0, w="0.5u", l="0.13u", ng=1)
    gate_bar(cell, 47.3, 48.5, 8.5)
    via(cell, 48.2, 8.7, 48.5, 9.0)
    drop(cell, taps, "von_n", 48.35, 8.85)
    place(cell, "pmos", 52.0, 8.0, w="1.08u", l="0.3u", ng=1)
    gate_bar(cell, 51.35, 52.91, 9.08)
    via(cell, 51.35, 9.28, 51.65, 9.58)
    drop(cell, taps, "von_p", 51.5, 9.43)
    well(cell, 51.69, 7.69, 54.74, 9.39, [(53.5, 8.0, 54.5, 9.08)])
    via(cell, 53.7, 8.2, 54.3, 8.8)
    rect(cell, "Metal2", 53.85, 2.0, 54.15, 8.8)
    via(cell, 53.7, 2.0, 54.3, 2.6)
    via(cell, 52.045, 8.24, 52.255, 8.84)
    drop(cell, taps, "vt", 52.15, 8.54)
    via(cell, 52.725, 8.24, 52.935, 8.84)
    via(cell, 47.045, 8.05, 47.255, 8.45)
    via(cell, 47.555, 8.05, 47.765, 8.45)
    rect(cell, "Metal2", 47.56, 0.2, 47.93, 8.45)

    # reference diode of the sinks, folded into two rows whose strips meet across the gap
    x = 60.0
    for y in (8.0, 9.3):
        place(cell, "nmos", x, y, w="2u", l="0.13u", ng=4)
    for i in range(5):
        rect(cell, "Metal1", x + 0.07 + 0.51 * i, 8.5, x + 0.23 + 0.51 * i, 9.3)
    via(cell, x + 2.085, 8.05, x + 2.295, 8.45)
    rect(cell, "Metal2", x + 2.09, 0.3, x + 2.29, 8.45)
    via(cell, x + 2.04, 0.3, x + 2.34, 0.7)
    gate_bar(cell, 59.5, 62.4, 8.0, below=True)
    gate_bar(cell, 60.07, 62.4, 9.8)
    rect(cell, "Metal1", 60.07, 7.8, 60.23, 8.0)
    rect(cell, "Metal1", 60.07, 9.8, 60.23, 10.16)
    via(cell, 59.5, 7.4, 59.9, 7.8)
    drop(cell, taps, "sg", 59.7, 7.6)

    shunts(cell, taps)

    # return of one unit from vd: XVD and XVK folded as XSD, XVS beside them in the PR units' well
    # XVK has its VSS strip on the left, which keeps its VSS drop clear of the plate ties
    for x, ground in ((67.0, 2.19), (71.5, 0.15)):
        for y in (8.0, 9.3):
            place(cell, "nmos", x, y, w="2u", l="0.13u", ng=4)
        for i in range(5):
            rect(cell, "Metal1", x + 0.07 + 0.51 * i, 8.5, x + 0.23 + 0.51 * i, 9.3)
        via(cell, x + ground - 0.105, 8.05, x + ground + 0.105, 8.45)
        rect(cell, "Metal2", x + ground - 0.1, 0.3, x + ground + 0.1, 8.45)
        via(cell, x + ground - 0.15, 0.3, x + ground + 0.15, 0.7)
    gate_bar(cell, 66.5, 73.5, 8.0, below=True)
    gate_bar(cell, 67.07, 73.5, 9.8)
    rect(cell, "Metal1", 67.07, 7.8, 67.23, 8.0)
    rect(cell, "Metal1", 67.07, 9.8, 67.23, 10.16)
    xs = 76.5
    place(cell, "pmos", xs, 7.6, w=f"{UNIT_W}u", l=f"{UNIT_L}u", ng=1)
    gate_bar(cell, xs + 0.34, xs + UNIT_L + 0.34, 7.6 + UNIT_W)
    well(cell, xs - 0.31, 5.0, xs + UNIT_L + 0.99, 7.6 + UNIT_W + 0.31, [])
    via(cell, 80.0, 9.8, 80.4, 10.2)
    rect(cell, "Metal2", 80.05, 5.3, 80.35, 10.2)
    via(cell, 80.0, 5.3, 80.4, 5.66)
    via(cell, xs + 0.045, 7.8, xs + 0.255, 8.4)
    rect(cell, "Metal2", xs + 0.05, 1.9, xs + 0.25, 8.4)
    via(cell, xs - 0.05, 1.9, xs + 0.35, 2.7)

    # von_v and vd on Metal4
    via(cell, 67.0, 10.0, 67.4, 10.4, "Metal1", "Metal4")
    via(cell, xs + UNIT_L + 0.425, 8.55, xs + UNIT_L + 0.635, 9.25, "Metal1", "Metal4")
    rect(cell, "Metal4", 67.0, 10.1, xs + UNIT_L + 0.635, 10.4)
    rect(cell, "Metal4", xs + UNIT_L + 0.43, 8.55, xs + UNIT_L + 0.63, 10.4)
    via(cell, 73.585, 8.55, 73.795, 9.25, "Metal1", "Metal4")
    rect(cell, "Metal4", 73.585, 7.0, 73.795, 9.25)
    rect(cell, "Metal4", 47.56, 7.0, 73.795, 7.3)
    via(cell, 47.56, 6.9, 47.93, 7.3, "Metal2", "Metal4")

    # steering pairs on the left, ramp strips joined between them, with the dump followers beside
    xl, yn, yp = 2.0, 9.0, 21.62
    # XNR and XND in 12 rows of two 0.5 um fingers, ramp, dn and dumpn strips, their gates continuous
    # through the rows
    rows = [yn + 0.71 * k for k in range(12)]
    for y in rows:
        place(cell, "nmos", xl, y, w="1u", l="0.13u", ng=2)
    for k in range(3):
        rect(cell, "Metal1", xl + 0.07 + 0.51 * k, yn, xl + 0.23 + 0.51 * k, rows[-1] + 0.5)
    place(cell, "pmos", xl, yp, w="18u", l="0.3u", ng=2)
    rect(cell, "Metal1", xl + 0.07, rows[-1] + 0.5, xl + 0.23, yp)
    via(cell, xl + 0.045, yp + 7.5, xl + 0.255, yp + 8.5, "Metal1", "Metal4")
    rect(cell, "Metal4", xl, yp + 7.5, xl + 0.3, height - 0.2)
    via(cell, xl + 0.725, yp + 4.85, xl + 0.935, yp + 5.55, "Metal1", "Metal4")
    via(cell, xl + 0.555, yn + 0.4, xl + 0.765, yn + 1.4, "Metal1", "Metal4")
    rect(cell, "Metal4", xl + 0.51, 0.2, xl + 1.01, yn + 1.4)
    for edge, below, left, right in ((yn, True, "gate_nr", "gate_nd"), (yp + 9.0, False, "gate_pr", "gate_pd")):
        split = (xl + 0.55, xl + 0.8) if below else (xl + 0.64, xl + 1.02)
        gate_bar(cell, 1.5, split[0], edge, below)
        gate_bar(cell, split[1], xl + 2.2, edge, below)
        pad = edge - 0.5 if below else edge + 0.08
        via(cell, 1.3, pad, 1.7, pad + 0.4)
        via(cell, xl + 1.8, pad, xl + 2.2, pad + 0.4)
        drop(cell, taps, left, 1.5, pad + 0.2)
        drop(cell, taps, right, xl + 2.0, pad + 0.2)

    # XPF beside the charge pair in its well, with the well tie on its far side and the VSS tie past that
    xf = 4.5
    place(cell, "pmos", xf, yp + 9.0 - 20.0, w="20u", l="0.5u", ng=1)
    rect(cell, "Metal1", xl + 1.43, yp + 4.0, xf + 0.23, yp + 4.2)
    gate_bar(cell, xf + 0.34, xf + 1.5, yp - 11.0, below=True)
    rect(cell, "Metal1", xf + 0.34, yp - 11.36, 8.0, yp - 11.2)
    rect(cell, "Metal1", xf + 0.95, yp - 11.2, xf + 1.11, yp - 11.0)
    well(cell, xl - 0.31, yp - 0.31, xf + 0.3, yp + 9.31, [])
    well(cell, xf - 0.31, yp - 11.31, 7.34, yp + 9.31, [(6.1, 11.0, 7.1, 30.0)])
    place(cell, "ptap1", 7.9, 10.0, w="1u", l="20u")
    rect(cell, "Metal1", 7.9, 10.0, 8.9, 30.0)

    # XDF on vh, drain to VDD, source to the discharge pair's dump strip
    xd = 9.3
    place(cell, "nmos", xd, yn, w="20u", l="0.5u", ng=1)
    gate_bar(cell, xd + 0.34, xd + 0.84, yn + 20.0)
    via(cell, xd + 0.34, yn + 20.2, xd + 0.84, yn + 20.6)
    rect(cell, "Metal2", xd + 0.49, yn + 20.2, xd + 0.69, height - 0.2)
    for strip in (xl + 1.17, xd + 0.15):
        via(cell, strip - 0.105, 14.7, strip + 0.105, 15.3)
    rect(cell, "Metal2", xl + 1.07, 14.85, xd + 0.25, 15.15)
    via(cell, 6.3, 22.7, 6.9, 23.3)
    via(cell, xd + 0.925, 22.7, xd + 1.135, 23.3)
    rect(cell, "Metal2", 6.3, 22.85, xd + 1.135, 23.15)
    rect(cell, "Metal1", xd + 0.95, 22.6, 12.6, 23.4)

    # logic row: ties, then the stages from the drivers out to the C-element
    y = 18.0
    place(cell, "ptap1", 12.5, y - 2.6, w="35u", l="1u")
    rect(cell, "Metal1", 12.5, y - 2.6, 47.5, y - 1.6)
    well(cell, 12.26, y + 1.61, 49.74, y + 5.74, [(12.5, y + 4.5, 49.5, y + 5.5)])
    via(cell, 48.85, y + 4.6, 49.15, y + 5.4)
    rect(cell, "Metal2", 48.85, 2.0, 49.15, y + 5.4)
    via(cell, 48.7, 2.0, 49.3, 2.6)
    stage(cell, taps, y, [("pmos", 14.37, 2, 0.26, ("VDD", "gate_pr"), ("chg",)),
                          ("pmos", 16.0, 1, 0.13, ("gate_pr", "von_p", "gate_pd"), ("nandc", "chg")),
                          ("pmos", 18.0, 2, 0.26, ("gate_pd", "VDD"), ("nandc",)),
                          ("nmos", 14.5, 1, 0.13, ("gate_pr", "von_p", "gate_pd"), ("chg", "nandc"))],
          ["chg", "nandc"], [("chg", 14.0), ("nandc", 13.58)])
    stage(cell, taps, y, [("pmos", 21.5, 1, 0.13, ("gate_nr", "von_n", "gate_nd"), ("nandd", "dis")),
                          ("nmos", 21.5, 1, 0.13, ("gate_nr", "VSS", "gate_nd"), ("nandd", "dis")),
                          ("nmos", 23.3, 1, 0.13, ("gate_nr", "von_n", "gate_nd"), ("dis", "nandd"))],
          ["nandd", "dis"], [("nandd", 21.0), ("dis", 20.58)])
    for x, inputs, out, inner, first in ((27.5, ("cmpb", "IN", "qb"), "nandc", "chg", 27.65),
                                         (33.0, ("cmp", "inb", "q"), "nandd", "dis", 31.24)):
        stage(cell, taps, y, [("pmos", x, 0.6, 0.13, ("VDD", out, "VDD", out), inputs),
                              ("nmos", x, 1, 0.13, (out, None, None, "VSS"), inputs),
                              ("pmos", x + 2.5, 1, 0.13, ("VDD", inner), (out,)),
                              ("nmos", x + 2.5, 0.5, 0.13, ("VSS", inner), (out,))],
              [*inputs, out], [(net, x - 0.5 - 0.42 * k) for k, net in enumerate(inputs)] + [(out, first)])
    stage(cell, taps, y, [("pmos", 38.5, 0.6, 0.13, ("VDD", "inb"), ("IN",)),
                          ("nmos", 38.5, 0.3, 0.13, ("VSS", "inb"), ("IN",))], ["IN"], [("IN", 38.0)])
    stage(cell, taps, y, [("pmos", 42.0, 1, 0.13, ("VDD", None, "qb"), ("IN", "cmp")),
                          ("nmos", 42.0, 0.5, 0.13, ("VSS", None, "qb"), ("IN", "cmp")),
                          ("pmos", 44.0, 1, 0.13, ("VDD", "q"), ("qb",)),
                          ("nmos", 44.0, 0.5, 0.13, ("VSS", "q"), ("qb",)),
                          ("pmos", 45.5, 0.15, 1, ("VDD", "qb"), ("q",)),
                          ("nmos", 45.5, 0.15, 1, ("VSS", "qb"), ("q",))],
          ["IN", "cmp", "qb", "q"], [("IN", 41.5), ("cmp", 41.08), ("qb", 43.17), ("q", 45.15)])
    buses(cell, taps)
    rect(cell, "Metal3", 1.3, STEER_BUSES["vt"], 12.6, STEER_BUSES["vt"] + 0.3)

    # comparator ports straight up into the comparator above, cmp and cmpb jogging on Metal3
    for net, x, jog, end in (("qb", 26.16, 31.5, 32.5), ("q", 31.66, 30.5, 34.8)):
        wire(cell, "Metal2", [(x, y + 0.43), (x, jog), (end, jog), (end, height + 2.2)], 0.2)
        port(cell, "Metal2", net, end, height - 1.5)
    for net, x, jog, end in (("cmpb", 27.0, 29.0, 44.66), ("cmp", 32.5, 28.0, 46.16)):
        rect(cell, "Metal2", x - 0.1, y + 0.33, x + 0.1, jog + 0.15)
        via(cell, x - 0.15, jog - 0.15, x + 0.15, jog + 0.15, "Metal2", "Metal3")
        rect(cell, "Metal3", x - 0.15, jog - 0.15, end + 0.15, jog + 0.15)
        via(cell, end - 0.15, jog - 0.15, end + 0.15, jog + 0.15, "Metal2", "Metal3")
        rect(cell, "Metal2", end - 0.1, jog - 0.15, end + 0.1, height + 2.2)
        port(cell, "Metal2", net, end, height - 1.5)
    port(cell, "Metal3", "IN", 30.0, STEER_BUSES["IN"] + 0.15)

    # ramp over to the cap's tab
    rect(cell, "Metal4", xl, height - 1.0, xl + 2.9, height - 0.7)

    port(cell, "Metal4", "pc", xl + 0.83, yp + 5.2)
    port(cell, "Metal4", "ramp", xl + 0.15, height - 1.5)
    port(cell, "Metal4", "dn", xl + 0.83, 0.5)
    port(cell, "Metal2", "von_p", 41.0, -1.0)
    port(cell, "Metal2", "von_n", 71.0, -1.0)
    port(cell, "Metal2", "pb", 1.5, 5.48)
    port(cell, "Metal3", "vt", 1.5, 6.45)
    port(cell, "Metal2", "vh", xd + 0.59, height - 1.5)
    port(cell, "Metal2", "vd", 47.83, 0.5)
    port(cell, "Metal1", "VDD", 10.0, 2.3)
    port(cell, "Metal1", "VSS", 0.5, height / 2)
    return cell


# lower left corner and quarter turns of each block's bounding box in the core. XMR and XMN sit at the
# mirror's north-west corner, so db, von_n and von_p come up into the 8 um channel under the DAC row.
# The comparator sits on the steer's logic, with the ramp cap, turned so that its tab faces the steering
# pairs, to its west; the on-level caps stand at the east edge beside the mirror.
CORE_PLAN = {"ramp_mirror": (10, 14.33, 0), "dac_pair": (7.12, 108, 0), "steer": (190, 109, 0),
             "comparator": (204, 146.5, 0), "ramp_cap": (190, 144.5, 2), "divider": (88, 151, 0),
             "on_levels": (233, 4, 0)}


def placement(name):
    x, y, turns = CORE_PLAN[name]
    rotation = db.DTrans(turns, False, 0, 0)
    box = layout.cell(name).dbbox().transformed(rotation)
    return db.DTrans(x - box.left, y - box.bottom) * rotation


def core():
    # the plan is fixed, so the wires below are in core coordinates
    cell = layout.create_cell("core")
    for name in CORE_PLAN:
        cell.insert(db.DCellInstArray(layout.cell(name).cell_index(), placement(name)))

    # mirror risers into the channel, von_p on Metal3, von_n on Metal4 and db on Metal3, each on its own track
    rect(cell, "Metal3", 12.15, 99.5, 12.45, 102.65)
    rect(cell, "Metal3", 12.15, 102.35, 234.15, 102.65)
    rect(cell, "Metal3", 230.88, 102.35, 231.18, 109.4)
    via(cell, 230.73, 109.0, 231.33, 109.4, "Metal2", "Metal3")
    rect(cell, "Metal3", 233.85, 28.03, 234.15, 102.65)
    rect(cell, "Metal2", 14.05, 99.5, 14.35, 101.65)
    via(cell, 13.9, 101.35, 14.5, 101.65, "Metal2", "Metal4")
    rect(cell, "Metal4", 13.9, 101.35, 261.33, 101.65)
    via(cell, 260.73, 101.35, 261.33, 101.65, "Metal2", "Metal4")
    rect(cell, "Metal2", 260.88, 101.35, 261.18, 109.4)
    rect(cell, "Metal4", 15.5, 99.5, 15.8, 100.65)
    via(cell, 15.35, 100.35, 15.95, 100.65, "Metal3", "Metal4")
    rect(cell, "Metal3", 15.35, 100.35, 188.15, 100.65)
    via(cell, 187.85, 100.35, 188.15, 100.65, "Metal2", "Metal3")
    rect(cell, "Metal2", 187.9, 100.35, 188.1, 114.63)
    via(cell, 187.7, 114.33, 188.3, 114.63, "Metal2", "Metal4")
    rect(cell, "Metal4", 185.0, 114.33, 188.3, 114.63)

    # dn from the mirror's drain line up to the steer on Metal5
    wire(cell, "Metal5", [(192.86, 92.49), (192.86, 107.3)], 0.3)
    via(cell, 192.56, 107.0, 193.16, 107.3, "Metal4", "Metal5")
    rect(cell, "Metal4", 192.71, 107.0, 193.01, 110.5)

    # divider taps vd and vt down over the DAC on Metal5, then along the channel on Metal4
    via(cell, 134.03, 166.53, 135.03, 166.83, "Metal2", "Metal4")
    rect(cell, "Metal4", 134.38, 149.4, 134.68, 166.83)
    via(cell, 134.23, 149.4, 134.83, 149.8, "Metal4", "Metal5")
    rect(cell, "Metal5", 134.38, 103.35, 134.68, 149.8)
    via(cell, 134.23, 103.35, 134.83, 103.65, "Metal4", "Metal5")
    rect(cell, "Metal4", 134.23, 103.35, 238.16, 103.65)
    via(cell, 237.56, 103.35, 238.16, 103.65, "Metal2", "Metal4")
    rect(cell, "Metal2", 237.76, 103.35, 237.96, 110.5)
    via(cell, 92.33, 160.5, 92.73, 161.5, "Metal2", "Metal4")
    rect(cell, "Metal4", 92.38, 149.6, 92.68, 161.5)
    via(cell, 92.23, 149.6, 92.83, 150.0, "Metal4", "Metal5")
    rect(cell, "Metal5", 92.38, 106.35, 92.68, 150.0)
    via(cell, 92.23, 106.35, 92.83, 106.65, "Metal4", "Metal5")
    rect(cell, "Metal4", 92.23, 106.35, 189.8, 106.65)
    via(cell, 189.2, 106.35, 189.8, 106.65, "Metal4", "Metal5")
    rect(cell, "Metal5", 189.35, 106.35, 189.65, 116.6)
    via(cell, 189.2, 116.3, 189.8, 116.6, "Metal3", "Metal5")
    rect(cell, "Metal3", 189.2, 116.3, 191.6, 116.6)

    # ICH from the DAC's pb spine, and pc from its collector, down the gap beside the steer
    via(cell, 152.82, 138.62, 153.7, 138.92, "Metal3", "Metal5")
    wire(cell, "Metal5", [(153.22, 138.77), (188.6, 138.77), (188.6, 115.48)], 0.3)
    via(cell, 188.4, 115.28, 188.8, 115.68, "Metal2", "Metal5")
    rect(cell, "Metal2", 188.4, 115.33, 191.73, 115.63)
    wire(cell, "Metal4", [(185.3, 145.56), (188.0, 145.56), (188.0, 136.87), (192.9, 136.87)], 0.3)

    # ramp from the cap's tab to the comparator input
    rect(cell, "Metal3", 195.0, 145.3, 227.68, 145.6)
    rect(cell, "Metal3", 227.48, 145.3, 227.68, 148.0)

    # vh, vl and pbh from the divider's north edge down the gap between the ramp cap and the comparator;
    # vh goes on to the steer
    rect(cell, "Metal3", 114.38, 190.0, 114.68, 191.75)
    rect(cell, "Metal3", 114.38, 191.45, 201.65, 191.75)
    via(cell, 201.35, 191.45, 201.65, 191.75, "Metal3", "Metal4")
    rect(cell, "Metal4", 201.35, 144.7, 201.65, 191.75)
    via(cell, 201.35, 151.48, 201.65, 151.78, "Metal3", "Metal4")
    rect(cell, "Metal3", 201.35, 151.48, 205.53, 151.78)
    rect(cell, "Metal4", 199.77, 144.7, 201.65, 145.0)
    via(cell, 199.77, 144.5, 200.07, 145.0, "Metal2", "Metal4")
    rect(cell, "Metal4", 128.38, 190.0, 128.68, 192.75)
    rect(cell, "Metal4", 128.38, 192.45, 202.35, 192.75)
    rect(cell, "Metal4", 202.05, 149.18, 202.35, 192.75)
    via(cell, 202.05, 149.18, 202.35, 149.48, "Metal3", "Metal4")
    rect(cell, "Metal3", 202.05, 149.18, 205.53, 149.48)
    via(cell, 95.0, 186.6, 95.4, 187.0, "Metal1", "Metal4")
    rect(cell, "Metal4", 95.05, 186.6, 95.35, 193.75)
    rect(cell, "Metal4", 95.05, 193.45, 203.05, 193.75)
    rect(cell, "Metal4", 202.75, 158.05, 203.05, 193.75)
    via(cell, 202.7, 158.05, 203.1, 158.45, "Metal2", "Metal4")
    rect(cell, "Metal2", 202.75, 158.05, 205.73, 158.45)

    # VDD on TopMetal1: a trunk along the channel and a riser from each block
    rect(cell, "TopMetal1", 7.32, 103.9, 286.64, 105.9)
    via(cell, 7.52, 129.2, 8.52, 130.8, "Metal1", "Metal5")
    via(cell, 7.32, 129.2, 8.96, 130.84, "Metal5", "TopMetal1")
    rect(cell, "TopMetal1", 7.32, 103.9, 8.96, 130.84)
    rect(cell, "Metal5", 12.0, 99.5, 13.0, 104.0)
    via(cell, 11.9, 104.0, 13.54, 105.64, "Metal5", "TopMetal1")
    via(cell, 94.5, 169.4, 95.7, 170.6, "Metal1", "Metal4")
    rect(cell, "Metal4", 84.8, 169.85, 95.7, 170.15)
    via(cell, 84.8, 169.2, 86.44, 170.84, "Metal4", "TopMetal1")
    rect(cell, "TopMetal1", 84.8, 103.9, 86.44, 170.84)
    via(cell, 207.03, 175.06, 208.03, 175.86, "Metal1", "Metal5")
    via(cell, 206.43, 174.63, 208.07, 176.27, "Metal5", "TopMetal1")
    rect(cell, "TopMetal1", 165.3, 174.63, 208.07, 176.27)
    rect(cell, "TopMetal1", 165.3, 103.9, 166.94, 176.27)
    rect(cell, "Metal5", 283.4, 119.8, 287.0, 121.84)
    via(cell, 285.0, 120.0, 286.64, 121.64, "Metal5", "TopMetal1")
    rect(cell, "TopMetal1", 285.0, 103.9, 286.64, 121.64)

    # VSS straps between the blocks' ties, which would otherwise meet only through the substrate
    for (x1, y1), (x2, y2) in (((172.0, 99.0), (172.0, 108.5)), ((215.0, 99.0), (215.0, 110.5)),
                               ((206.0, 145.5), (206.0, 147.0)), ((193.0, 145.5), (193.0, 147.0)),
                               ((163.76, 152.0), (190.53, 152.0)), ((231.4, 10.0), (236.5, 10.0))):
        wire(cell, "Metal2", [(x1, y1), (x2, y2)], 0.2)
        for x, y in ((x1, y1), (x2, y2)):
            via(cell, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    for bit in range(4):
        x = 155.56 + 2 * SWITCH_PITCH * bit
        rect(cell, "Metal3", x - 0.8, 109.77, x + 1.9, 110.07)
        port(cell, "Metal3", f"TRIM{bit}", x, 109.92)
    port(cell, "Metal3", "IN", 220.03, 110.0 + STEER_BUSES["IN"] + 0.15)
    port(cell, "Metal2", "q", 224.83, 147.0)
    port(cell, "Metal5", "ICH", 170.0, 138.77)
    port(cell, "Metal4", "IHY", 130.0, 193.6)
    port(cell, "TopMetal1", "VDD", 50.0, 104.9)
    rect(cell, "Metal1", 14.5, 14.43, 15.5, 15.23)
    port(cell, "Metal1", "VSS", 15.0, 14.83)
    return cell


divider()
ramp_cap()
on_levels()
dac_pair()
ramp_mirror()
comparator()
steer()
core()
layout.write(out)
