"""Converter OTA layout"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import Block, Mos  # noqa: E402

BAR = 0.3

# Row origins from the top: second-stage PMOS, bias PMOS, input pair, bias NMOS, loads, second-stage NMOS
ROW_A = 0.0
ROW_B = -5.0
ROW_C = ROW_B - 0.65 - 6.93
ROW_D = ROW_C - 4.78
ROW_E = ROW_D - 9.0
ROW_F = ROW_E - 10.5
LEFT, RIGHT = -2.6, 38.4
LOAD_RIGHT = 119.5
N2_RIGHT = 29.2
PAIR_PITCH = 3.7
LOAD_PITCH = 19.7
OUT_X = 37.0
CAP_SIZE = 45.0
CAP_X = 40.0
CAP_Y = ROW_F - 0.65 - 43.75
TOP_PLATE_X = 62.5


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
    bar(block, p2.strips[1][0], OUT_X + 0.2, ROW_A - 0.65)
    bar(block, LEFT, RIGHT, rail_a)

    # place the bias PMOS above the pair, the tail drain on the pair's source bar
    rail_b = ROW_B + 2.93
    tail_y = ROW_B - 0.65
    tail = Mos(block, "pmos", "4u", "2u", 2, 6.0, ROW_B)
    bias = Mos(block, "pmos", "2u", "2u", 1, 27.0, ROW_B)
    off1 = Mos(block, "pmos", "0.3u", "0.13u", 1, 31.0, ROW_B)
    enable_p = Mos(block, "pmos", "0.3u", "0.13u", 1, 33.5, ROW_B)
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

    # place the input pair as dummy A B B A dummy, A on inp and B on inn
    # The dummies tie source, drain and gate to vdda, so that LVS drops them as shorted.
    units = []
    for index in range(6):
        units.append(Mos(block, "pmos", "6u", "2u", 1, PAIR_PITCH * index, ROW_C, bare=index in (0, 5)))
    pair_y = tail_y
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
    inn_y, inp_y = ROW_C + 7.0, ROW_C - 1.8
    line(block, "Metal2", LEFT + 1.1, inn_y, units[3].gate.x, inn_y)
    line(block, "Metal2", LEFT + 1.1, inp_y, units[4].gate.x, inp_y)
    for unit in (units[2], units[3]):
        line(block, "Metal2", unit.gate.x, unit.gate.y, unit.gate.x, inn_y)
    for unit in (units[1], units[4]):
        line(block, "Metal2", unit.gate.x, unit.gate.y, unit.gate.x, inp_y)

    # place the bias NMOS row
    rail_d = ROW_D + 2.93
    drain_d = ROW_D - 0.65
    bias_n = Mos(block, "nmos", "4u", "2u", 2, 0.0, ROW_D)
    copy_n = Mos(block, "nmos", "0.6u", "2u", 1, 5.9, ROW_D)
    off2 = Mos(block, "nmos", "0.3u", "0.13u", 1, 18.5, ROW_D)
    off3 = Mos(block, "nmos", "0.3u", "0.13u", 1, 20.5, ROW_D)
    enable_n = Mos(block, "nmos", "0.15u", "0.13u", 1, 22.5, ROW_D, mirror=True)
    for device in (bias_n, copy_n, off2, off3, enable_n):
        device.up(range(0, len(device.strips), 2), rail_d)
        device.down(range(1, len(device.strips), 2), drain_d)
    bar(block, LEFT, RIGHT, rail_d)

    # wire iota to the diode, the copy gate and the power-down drain
    # The iota run crosses the m riser, so it goes on Metal4.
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
        block.via(x, iota_y, "Metal3", "Metal4")
    line(block, "Metal4", bias_n.gate.x, iota_y, off3.centre(1), iota_y)

    # take pb down to the copy drain
    pb_x = copy_n.centre(1)
    bar(block, copy_n.strips[1][0] - 0.12, copy_n.strips[1][1] + 0.12, drain_d)
    block.via(pb_x, bias.gate.y, "Metal2", "Metal3")
    line(block, "Metal3", pb_x, bias.gate.y, pb_x, drain_d)
    block.via(pb_x, drain_d, "Metal1", "Metal3")

    # wire the enable and its complement
    line(block, "Metal2", off2.gate.x, off2.gate.y, off3.gate.x, off3.gate.y)
    en_x = off1.gate.x + 0.65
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

    # place the loads as dummy A B B A dummy, A the diode on m and B the copy on x
    rail_e = ROW_E + 3.93
    gates_e = ROW_E + 4.6
    x_e, m_e = ROW_E - 0.65, ROW_E - 1.25
    loads = []
    for index in range(6):
        loads.append(Mos(block, "nmos", "3u", "18u", 1, LOAD_PITCH * index, ROW_E, bare=index in (0, 5)))
    for index, unit in enumerate(loads):
        if index in (0, 5):
            unit.up([0, 1], rail_e)
            block.box("Metal1", unit.gate.x - 0.2, unit.gate.y, unit.gate.x + 0.2, rail_e)
        else:
            unit.up([0], rail_e)
            unit.down([1], m_e if index in (1, 4) else x_e)
            line(block, "Metal2", unit.gate.x, unit.gate.y, unit.gate.x, gates_e)
    bar(block, LEFT, LOAD_RIGHT, rail_e)
    bar(block, loads[2].strips[1][0], loads[3].strips[1][1], x_e)

    # wire m from the pair to the diodes and the load gates
    m_x = 11.5
    bar(block, m_x - 0.2, loads[4].strips[1][1], m_e)
    line(block, "Metal2", m_x, gates_e, loads[4].gate.x, gates_e)
    block.via(m_x, m_y, "Metal1", "Metal3")
    line(block, "Metal3", m_x, m_y, m_x, m_e)
    block.via(m_x, gates_e, "Metal2", "Metal3")
    block.via(m_x, m_e, "Metal1", "Metal3")

    # wire x from the pair to the power-down switch and the copy loads
    x_x = units[4].centre(1)
    x_run = ROW_D - 3.0
    bar(block, x_x - 0.2, off2.strips[1][1], drain_d)
    block.via(x_x, x_y, "Metal1", "Metal3")
    line(block, "Metal3", x_x, x_y, x_x, x_run)
    block.via(x_x, drain_d, "Metal1", "Metal3")
    line(block, "Metal3", x_x, x_run, TOP_PLATE_X, x_run)
    line(block, "Metal3", TOP_PLATE_X, x_run, TOP_PLATE_X, x_e)
    block.via(TOP_PLATE_X, x_e, "Metal1", "Metal3")

    # place the second-stage NMOS
    n2 = Mos(block, "nmos", "20u", "6u", 4, 0.0, ROW_F)
    rail_f = ROW_F + 6.93
    drain_f = ROW_F - 0.65
    n2.up(range(0, 5, 2), rail_f)
    n2.down(range(1, 5, 2), drain_f)
    bar(block, LEFT, N2_RIGHT, rail_f)
    bar(block, n2.strips[1][0], OUT_X + 0.2, drain_f)

    # take x down to the second-stage gate and the capacitor's top plate
    x_low = ROW_E - 2.2
    line(block, "Metal2", TOP_PLATE_X, x_e, TOP_PLATE_X, x_low)
    line(block, "Metal2", n2.gate.x, x_low, TOP_PLATE_X, x_low)
    line(block, "Metal2", n2.gate.x, x_low, n2.gate.x, n2.gate.y)
    block.via(TOP_PLATE_X, x_low, "Metal2", "Metal5")
    block.box("Metal5", TOP_PLATE_X - 0.4, x_low - 0.4, TOP_PLATE_X + 0.4, x_low + 0.4)
    block.box("TopVia1", TOP_PLATE_X - 0.21, x_low - 0.21, TOP_PLATE_X + 0.21, x_low + 0.21)
    block.box("TopMetal1", TOP_PLATE_X - 1.0, CAP_Y + 44.0, TOP_PLATE_X + 1.0, x_low + 1.0)

    # join out of both stages on Metal4
    block.via(OUT_X, ROW_A - 0.65, "Metal1", "Metal4")
    line(block, "Metal4", OUT_X, ROW_A - 0.65, OUT_X, drain_f)
    block.via(OUT_X, drain_f, "Metal1", "Metal5")

    # place the Miller capacitor, bottom plate (Metal5) on out and top plate on x
    # The bottom plate's 0.2 fF/um2 to the substrate then loads the driven output, not x.
    cap = block.device("cmim", w=f"{CAP_SIZE:g}u", l=f"{CAP_SIZE:g}u")
    block.place(cap, CAP_X, CAP_Y)
    block.box("Metal5", OUT_X - 0.2, drain_f - 0.4, CAP_X, drain_f + 0.4)

    # join the rails and add the well and ties
    block.box("Metal1", LEFT, rail_b, LEFT + 0.6, rail_a)
    block.box("Metal1", LEFT, rail_e, LEFT + 0.6, rail_d)
    block.box("Metal1", LEFT, rail_f, LEFT + 0.6, rail_e)
    block.box("NWell", LEFT - 0.5, ROW_C - 0.6, RIGHT + 0.5, rail_a + 1.2)
    ntap = block.device("ntap1", w="1u", l="1u")
    ptap = block.device("ptap1", w="0.78u", l="0.78u")
    for rail in (rail_a, rail_b):
        for x in (LEFT + 0.3, RIGHT - 1.1):
            block.place(ntap, x, rail - 0.4)
    for rail, right in ((rail_d, RIGHT), (rail_e, LOAD_RIGHT), (rail_f, N2_RIGHT)):
        for x in (LEFT + 0.3, right - 0.6):
            block.place(ptap, x, rail - 0.39)

    # tie the long load row along its rail, against latch-up
    for index in range(6):
        x = LOAD_PITCH * index + 9.0
        block.place(ptap, x, rail_e + 0.1)
        block.box("Metal1", x, rail_e, x + 0.78, rail_e + 0.88)

    # label the ports
    block.label("Metal1", "vdda", 15.0, rail_a)
    block.label("Metal1", "vssa", 15.0, rail_d)
    block.label("Metal2", "inp", LEFT + 1.3, inp_y)
    block.label("Metal2", "inn", LEFT + 1.3, inn_y)
    block.label("Metal1", "out", 30.0, drain_f)
    block.label("Metal4", "iota", 5.0, iota_y)
    block.label("Metal2", "en", off1.gate.x + 1.0, off1.gate.y)
    block.write()


main()
