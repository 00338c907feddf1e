# Lithe-Wake RF amplifier layout

import kit


def draw():
    sheet = kit.Sheet("lna")
    width = 104.0

    # draw ground and supply rails
    sheet.box("Metal1", 0, 0.5, width, 2.5)
    sheet.box("Metal1", 0, 29.6, width, 31.0)
    for x in (12.0, 30.0, 50.0, 70.0, 90.0):
        sheet.place("tap", x, 1.0)

    # place the CS device, sources straight onto the ground rail
    cs = sheet.place("xn_cs", 3.0, 4.0)
    gate_x, gate_y = sheet.strap(cs, "bottom")
    sheet.run(cs.strips[0::2], 2.5)
    sheet.run(cs.strips[1::2], 9.6)
    sheet.box("Metal1", cs.strips[1].left, 9.6, cs.strips[-2].right, 10.2)

    # run the input trace, short and on Metal1
    sheet.box("Metal1", 0.3, gate_y - 0.15, gate_x + 0.13, gate_y + 0.15)
    sheet.label("in", "Metal1", 0.3, gate_y - 0.15, 0.8, gate_y + 0.15)

    # stack the CG device on the CS drains
    cg_x = cs.activ.center().x - 1.17
    cg = sheet.place("xn_cg", cg_x, 11.0)
    cas_x, cas_y = sheet.strap(cg, "bottom")
    sheet.run(cg.strips[0::2], 10.2)
    sheet.run(cg.strips[1::2], 16.6)
    sheet.box("Metal1", cg.strips[1].left, 16.6, 12.0, 17.2)
    sheet.label("out", "Metal1", 11.0, 16.6, 12.0, 17.2)

    # hang the load between the output bar and the supply rail
    load = sheet.place("xr_load", cg.strips[1].left - 0.6, 17.45)
    supply_end = max(load.pads, key=lambda box: box.top)
    sheet.box("Metal1", supply_end.left, supply_end.bottom, supply_end.right, 29.6)

    # lay the gate bias resistor under the ground rail, input end at the left
    gate_res = sheet.place("xr_gate", 1.3, -1.0, 3)
    res_in, res_ib = sorted(gate_res.pads, key=lambda box: box.left)
    sheet.via("Metal1", "Metal2", res_in.center().x, res_in.center().y)
    sheet.via("Metal1", "Metal2", res_in.center().x, gate_y)
    sheet.box("Metal2", res_in.center().x - 0.1, res_in.center().y, res_in.center().x + 0.1, gate_y)

    # lay the cascode bias resistor above the supply rail, cascode end at the left
    cas_res = sheet.place("xr_cas", 2.0, 33.0, 3)
    res_cas, res_vdd = sorted(cas_res.pads, key=lambda box: box.left)
    sheet.box("Metal1", res_vdd.left, 30.5, res_vdd.right, res_vdd.top)
    cas_line = res_cas.center().x
    sheet.via("Metal1", "Metal2", cas_line, res_cas.center().y)
    sheet.box("Metal2", cas_line - 0.1, cas_y, cas_line + 0.1, res_cas.center().y)
    sheet.via("Metal1", "Metal2", cas_x, cas_y)
    sheet.box("Metal2", cas_line - 0.1, cas_y - 0.1, cas_x, cas_y + 0.1)

    # stack the cascode gate diodes
    lower = sheet.place("xn_cas2", 14.0, 4.0)
    lower_bar = sheet.diode(lower)
    sheet.run(lower.strips[:1], 2.5)
    upper = sheet.place("xn_cas1", 14.0, 7.5)
    upper_bar = sheet.diode(upper)
    sheet.run(upper.strips[:1], lower_bar.top)

    # place the decoupling MIMs, bottom plates straight down to ground
    island_y = 26.9
    for name, x in (("xc_cas", 16.0), ("xc_diode", 78.0)):
        decouple = sheet.place(name, x, 5.0)
        sheet.box("Metal5", x + 9.5, 1.2, x + 10.5, 5.0)
        sheet.via("Metal1", "Metal5", x + 10.0, 1.5, 2, 2)
        sheet.cap(decouple, x + 10.0, island_y, "Metal2")

    # join the cascode net
    sheet.box("Metal2", cas_line - 0.1, island_y - 0.1, 26.0, island_y + 0.1)
    diode_x = 14.5
    sheet.via("Metal1", "Metal2", diode_x, upper_bar.center().y)
    sheet.box("Metal2", diode_x - 0.1, upper_bar.center().y, diode_x + 0.1, island_y)

    # join the bias net: mirror diode, MIM and the far end of the gate resistor
    mirror = sheet.place("xn_diode", 99.0, 4.0)
    mirror_bar = sheet.diode(mirror)
    sheet.run(mirror.strips[:1], 2.5)
    ib_line = res_ib.center().x
    sheet.via("Metal1", "Metal2", ib_line, res_ib.center().y)
    sheet.box("Metal2", ib_line - 0.1, res_ib.center().y, ib_line + 0.1, island_y)
    sheet.box("Metal2", 88.0, island_y - 0.1, ib_line + 0.1, island_y + 0.1)
    bar_x = mirror_bar.right - 0.2
    sheet.via("Metal1", "Metal2", bar_x, mirror_bar.center().y)
    sheet.box("Metal2", bar_x, mirror_bar.center().y - 0.1, ib_line, mirror_bar.center().y + 0.1)

    # label the ports
    sheet.label("ib", "Metal2", ib_line - 0.1, 14.0, ib_line + 0.1, 15.0)
    sheet.label("vss", "Metal1", 0.5, 0.5, 2.0, 2.5)
    sheet.label("vdd", "Metal1", 0.5, 29.6, 2.0, 31.0)
    return sheet


if __name__ == "__main__":
    kit.main(draw)
