"""Converter OTA layout"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import Block, Mos  # noqa: E402

BAR = 0.3

# Row origins from the top: second-stage PMOS, bias PMOS, input pair, NMOS, second-stage NMOS
ROW_A = 0.0
ROW_B = -5.0
ROW_C = ROW_B - 2.58
ROW_D = ROW_C - 4.78
ROW_E = ROW_D - 3.48
LEFT, RIGHT = -2.6, 30.4
CAP_SIZE = 29.4
CAP_Y = ROW_E - 31.95


def bar(block, x1, x2, y):
    """Horizontal Metal1 bar whose centre line is y."""
    block.box("Metal1", x1, y - BAR / 2, x2, y + BAR / 2)


def line(block, layer, x1, y1, x2, y2):
    block.wire(layer, x1, y1, x2, y2, 0.3)


def main():
    block = Block("vi_ota")

    # place the second-stage PMOS
    p2 = Mos(block, "pmos", "24u", "2u", 12, 0.0, ROW_A)
    rail_a = ROW_A + 2.93
    p2.up(range(0, 13, 2), rail_a)
    p2.down(range(1, 13, 2), ROW_A - 0.65)
    bar(block, p2.strips[1][0], 30.7, ROW_A - 0.65)
    bar(block, LEFT, RIGHT, rail_a)

    # place the bias PMOS above the pair, the tail drain on the pair's source bar
    rail_b = ROW_B + 2.93
    tail_y = ROW_B - 0.65
    tail = Mos(block, "pmos", "4u", "2u", 2, 6.0, ROW_B)
    bias = Mos(block, "pmos", "2u", "2u", 1, 19.0, ROW_B)
    off1 = Mos(block, "pmos", "0.3u", "0.13u", 1, 23.0, ROW_B)
    enable_p = Mos(block, "pmos", "0.3u", "0.13u", 1, 25.5, ROW_B)
    for device in (tail, bias, off1, enable_p):
        device.up(range(0, len(device.strips), 2), rail_b)
        device.down(range(1, len(device.strips), 2), tail_y)
    bar(block, LEFT, RIGHT, rail_b)
    bar(block, bias.gate.x - 0.2, off1.strips[1][1], tail_y)
    block.via(bias.gate.x, tail_y, "Metal1", "Metal2")
    line(block, "Metal2", bias.gate.x, bias.gate.y, bias.gate.x, tail_y)
    line(block, "Metal2", p2.gate.x, p2.gate.y, p2.gate.x, bias.gate.y)
    line(block, "Metal2", p2.gate.x, bias.gate.y, bias.gate.x, bias.gate.y)
    line(block, "Metal2", off1.gate.x, off1.gate.y, enable_p.gate.x, enable_p.gate.y)
    bar(block, enable_p.strips[1][0] - 0.1, enable_p.strips[1][1] + 0.1, tail_y)

    # place the input pair as dummy A B B A dummy
    # The dummies tie source, drain and gate to vdda, so that LVS drops them as shorted.
    units = []
    for index in range(6):
        x = 2.0 + 2.6 * index
        units.append(Mos(block, "pmos", "1u", "1u", 1, x, ROW_C, bare=index in (0, 5)))
    pair_y = ROW_C + 1.93
    m_y, x_y = ROW_C - 0.65, ROW_C - 1.25
    for index, unit in enumerate(units):
        if index in (0, 5):
            unit.up([0, 1], pair_y)
            bar(block, unit.gate.x - 0.2, unit.strips[1][1], pair_y)
            block.box("Metal1", unit.gate.x - 0.2, unit.gate.y, unit.gate.x + 0.2, pair_y)
            column = unit.gate.x if index == 0 else unit.strips[1][1] - 0.15
            block.box("Metal1", column - 0.15, pair_y, column + 0.15, rail_b)
        else:
            unit.up([0], pair_y)
            unit.down([1], m_y if index in (2, 3) else x_y)
    bar(block, units[1].strips[0][0], units[4].strips[0][1], pair_y)
    bar(block, units[2].strips[1][0], units[3].strips[1][1], m_y)
    bar(block, units[1].strips[1][0], units[4].strips[1][1], x_y)
    inn_y, inp_y = ROW_C + 2.0, ROW_C - 1.8
    line(block, "Metal2", LEFT + 1.1, inn_y, units[3].gate.x, inn_y)
    line(block, "Metal2", LEFT + 1.1, inp_y, units[4].gate.x, inp_y)
    for unit in (units[2], units[3]):
        line(block, "Metal2", unit.gate.x, unit.gate.y, unit.gate.x, inn_y)
    for unit in (units[1], units[4]):
        line(block, "Metal2", unit.gate.x, unit.gate.y, unit.gate.x, inp_y)

    # place the NMOS row
    rail_d = ROW_D + 2.93
    drain_d = ROW_D - 0.65
    bias_n = Mos(block, "nmos", "4u", "2u", 2, 0.0, ROW_D)
    copy_n = Mos(block, "nmos", "0.6u", "2u", 1, 5.9, ROW_D)
    load_m = Mos(block, "nmos", "1u", "2u", 1, 9.6, ROW_D)
    load_x = Mos(block, "nmos", "1u", "2u", 1, 13.3, ROW_D)
    off2 = Mos(block, "nmos", "0.3u", "0.13u", 1, 17.0, ROW_D)
    off3 = Mos(block, "nmos", "0.3u", "0.13u", 1, 19.0, ROW_D)
    enable_n = Mos(block, "nmos", "0.15u", "0.13u", 1, 21.0, ROW_D, mirror=True)
    for device in (bias_n, copy_n, load_m, load_x, off2, off3, enable_n):
        device.up(range(0, len(device.strips), 2), rail_d)
        device.down(range(1, len(device.strips), 2), drain_d)
    bar(block, LEFT, RIGHT, rail_d)

    # wire iota to the diode, the copy gate and the power-down drain
    bar(block, bias_n.gate.x - 0.2, bias_n.strips[1][1], drain_d)
    line(block, "Metal2", bias_n.gate.x, bias_n.gate.y, bias_n.gate.x, drain_d)
    block.via(bias_n.gate.x, drain_d, "Metal1", "Metal2")
    line(block, "Metal2", bias_n.gate.x, bias_n.gate.y, copy_n.gate.x, bias_n.gate.y)
    line(block, "Metal2", copy_n.gate.x, bias_n.gate.y, copy_n.gate.x, copy_n.gate.y)
    iota_y = ROW_D - 1.9
    bar(block, off3.strips[1][0] - 0.12, off3.strips[1][1] + 0.12, drain_d)
    for x in (bias_n.gate.x, off3.centre(1)):
        block.via(x, drain_d, "Metal1", "Metal3")
        line(block, "Metal3", x, drain_d, x, iota_y)
    line(block, "Metal3", bias_n.gate.x, iota_y, off3.centre(1), iota_y)

    # take pb down to the copy drain
    pb_x = copy_n.centre(1)
    bar(block, copy_n.strips[1][0] - 0.12, copy_n.strips[1][1] + 0.12, drain_d)
    block.via(pb_x, bias.gate.y, "Metal2", "Metal3")
    line(block, "Metal3", pb_x, bias.gate.y, pb_x, drain_d)
    block.via(pb_x, drain_d, "Metal1", "Metal3")

    # wire m to the load diode and both load gates
    m_x = 10.0
    block.via(m_x, m_y, "Metal1", "Metal3")
    line(block, "Metal3", m_x, m_y, m_x, load_m.gate.y)
    block.via(m_x, load_m.gate.y, "Metal2", "Metal3")
    line(block, "Metal2", load_m.gate.x, load_m.gate.y, load_x.gate.x, load_x.gate.y)
    bar(block, load_m.gate.x - 0.2, load_m.strips[1][1], drain_d)
    line(block, "Metal2", load_m.gate.x, load_m.gate.y, load_m.gate.x, drain_d)
    block.via(load_m.gate.x, drain_d, "Metal1", "Metal2")

    # wire x from the pair to the load, the power-down switch, the second stage and the capacitor
    x_x = units[4].centre(1)
    bar(block, x_x - 0.2, off2.strips[1][1], drain_d)
    block.via(x_x, x_y, "Metal1", "Metal3")
    line(block, "Metal3", x_x, x_y, x_x, drain_d)
    block.via(x_x, drain_d, "Metal1", "Metal3")
    x_line = ROW_D - 1.3
    x_turn = off2.centre(1) - 0.1
    block.via(x_turn, drain_d, "Metal1", "Metal2")
    line(block, "Metal2", x_turn, drain_d, x_turn, x_line)
    line(block, "Metal2", x_turn, x_line, 31.4, x_line)

    # wire the enable and its complement
    line(block, "Metal2", off2.gate.x, off2.gate.y, off3.gate.x, off3.gate.y)
    en_x = 23.2
    block.via(en_x, off1.gate.y, "Metal2", "Metal3")
    line(block, "Metal3", en_x, off1.gate.y, en_x, enable_n.gate.y)
    block.via(en_x, enable_n.gate.y, "Metal2", "Metal3")
    line(block, "Metal2", enable_n.gate.x, enable_n.gate.y, en_x, enable_n.gate.y)
    enb_x, enb_y = enable_p.centre(1), ROW_D + 1.6
    block.via(enb_x, tail_y, "Metal1", "Metal3")
    line(block, "Metal3", enb_x, tail_y, enb_x, enb_y)
    block.via(enb_x, enb_y, "Metal2", "Metal3")
    line(block, "Metal2", off3.gate.x, enb_y, enb_x, enb_y)
    line(block, "Metal2", off3.gate.x, enb_y, off3.gate.x, off3.gate.y)
    enable_drain = enable_n.centre(1)
    bar(block, enable_drain - 0.2, enable_drain + 0.2, drain_d)
    block.via(enable_drain, drain_d, "Metal1", "Metal2")
    line(block, "Metal2", enable_drain, drain_d, enable_drain, enb_y)

    # place the second-stage NMOS with its gate on the right
    n2 = Mos(block, "nmos", "12u", "2u", 12, 0.0, ROW_E, mirror=True)
    rail_e = ROW_E + 1.93
    drain_e = ROW_E - 0.65
    n2.up(range(0, 13, 2), rail_e)
    n2.down(range(1, 13, 2), drain_e)
    bar(block, LEFT, RIGHT, rail_e)
    bar(block, n2.strips[11][0] - 0.6, 30.7, drain_e)
    line(block, "Metal2", n2.gate.x, x_line, n2.gate.x, n2.gate.y)

    # join out of both stages
    block.via(30.5, ROW_A - 0.65, "Metal1", "Metal3")
    line(block, "Metal3", 30.5, ROW_A - 0.65, 30.5, drain_e)
    block.via(30.5, drain_e, "Metal1", "Metal3")

    # place the Miller capacitor below, top plate to out and bottom plate to x
    cap = block.device("cmim", w=f"{CAP_SIZE:g}u", l=f"{CAP_SIZE:g}u")
    block.place(cap, 0.0, CAP_Y)
    block.box("TopMetal1", 2.0, CAP_Y + 29.0, 4.0, CAP_Y + 32.2)
    block.box("TopVia1", 2.79, drain_e - 0.21, 3.21, drain_e + 0.21)
    block.box("Metal5", 2.6, drain_e - 0.4, 3.4, drain_e + 0.4)
    block.via(3.0, drain_e, "Metal1", "Metal5")
    block.box("Metal5", 30.0, CAP_Y + 28.0, 31.9, CAP_Y + 29.5)
    block.via(31.4, CAP_Y + 28.75, "Metal2", "Metal5")
    line(block, "Metal2", 31.4, x_line, 31.4, CAP_Y + 28.75)

    # join the rails and add the well and ties
    block.box("Metal1", LEFT, rail_b, LEFT + 0.6, rail_a)
    block.box("Metal1", LEFT, rail_e, LEFT + 0.6, rail_d)
    block.box("NWell", LEFT - 0.5, ROW_C - 0.6, RIGHT + 0.5, rail_a + 1.2)
    ntap = block.device("ntap1", w="1u", l="1u")
    ptap = block.device("ptap1", w="0.78u", l="0.78u")
    for rail in (rail_a, rail_b):
        for x in (LEFT + 0.3, RIGHT - 1.1):
            block.place(ntap, x, rail - 0.4)
    for rail in (rail_d, rail_e):
        for x in (LEFT + 0.3, RIGHT - 0.6):
            block.place(ptap, x, rail - 0.39)

    # label the ports
    block.label("Metal1", "vdda", 15.0, rail_a)
    block.label("Metal1", "vssa", 15.0, rail_d)
    block.label("Metal2", "inp", LEFT + 1.3, inp_y)
    block.label("Metal2", "inn", LEFT + 1.3, inn_y)
    block.label("Metal1", "out", 15.0, drain_e)
    block.label("Metal3", "iota", 1.0, iota_y)
    block.label("Metal2", "en", 24.0, off1.gate.y)
    block.write()


main()
