import os
import pya

layers = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD.block": (7, 21), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "IND": (27, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0),
}


class Case:
    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("rules_case")

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layers[layer])
        self.cell.shapes(index).insert(pya.DBox(x1, y1, x2, y2))

    # n+ area of 0.6 um by 1 um from x, with its gate across
    def nmos(self, x, y=0.0, thick=False):
        self.box("Activ", x, y, x + 0.6, y + 1.0)
        self.box("GatPoly", x + 0.2, y - 0.2, x + 0.4, y + 1.2)
        if thick:
            self.box("ThickGateOx", x - 0.5, y - 0.5, x + 1.1, y + 1.5)

    # contacted p+ tap of 1 um square from x
    def tie(self, x, y=0.0):
        self.box("Activ", x, y, x + 1.0, y + 1.0)
        self.box("pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1)
        self.box("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)
        self.box("Metal1", x + 0.35, y + 0.35, x + 0.65, y + 0.65)

    # p+ device and n+ tap in their own well
    def pmos_in_nwell(self, x, y=0.0):
        self.box("NWell", x - 1.0, y - 1.0, x + 4.0, y + 2.0)
        self.box("Activ", x, y, x + 0.6, y + 1.0)
        self.box("pSD", x - 0.1, y - 0.1, x + 0.7, y + 1.1)
        self.box("Activ", x + 2.0, y, x + 3.0, y + 1.0)

    # a wide line and a neighbour on its right at a spacing, the neighbour shifted up
    def pair(self, layer, width, space, length, other=0.2, x=0.0, y=0.0, shift=0.0):
        self.box(layer, x, y, x + width, y + length)
        self.box(layer, x + width + space, y + shift, x + width + space + other, y + shift + length)

    def write(self, folder):
        self.layout.write(os.path.join(folder, self.name + ".gds"))


def build(name, draw):
    case = Case(name)
    draw(case)
    return case


def clean(case):
    case.nmos(0.0)
    case.tie(10.6)
    case.nmos(15.0, 3.0, thick=True)
    case.box("Activ", -25.0, 0.0, -24.0, 1.0)
    case.box("nSD.block", -25.2, -0.2, -23.8, 1.2)
    case.pmos_in_nwell(40.0)
    case.pair("Metal1", 0.5, 0.22, 5.0, y=10.0)
    case.pair("Metal2", 0.5, 0.24, 5.0, y=10.0)
    case.pair("Metal5", 0.5, 0.24, 5.0, y=20.0)
    case.pair("Metal3", 12.0, 0.6, 15.0, other=12.0, y=30.0)
    case.pair("TopMetal2", 6.0, 5.0, 60.0, other=6.0, x=40.0, y=10.0)


def lu_far(case):
    case.nmos(0.0)
    case.tie(30.6)


def lu_inside(case):
    case.nmos(0.0)
    case.tie(19.6)


def lu_beyond(case):
    case.nmos(0.0)
    case.tie(21.6)


def lu_thick(case):
    case.nmos(0.0, thick=True)
    case.tie(30.6)


def lu_nwell_tap(case):
    case.nmos(0.0)
    case.pmos_in_nwell(11.6)
    case.tie(40.0)


def lu_long(case):
    case.box("Activ", 0.0, 0.0, 30.0, 1.0)
    case.tie(31.0)


def m1_e(case):
    case.pair("Metal1", 0.5, 0.20, 5.0)


def m1_e_short(case):
    case.pair("Metal1", 0.5, 0.20, 0.8)


def m1_e_narrow(case):
    case.pair("Metal1", 0.28, 0.20, 5.0)


def m1_e_run(case):
    case.pair("Metal1", 0.5, 0.20, 1.5)


def m1_f(case):
    case.pair("Metal1", 12.0, 0.5, 15.0, other=12.0)


def m1_f_inside(case):
    case.pair("Metal1", 12.0, 0.6, 15.0, other=12.0)


def m1_f_narrow(case):
    case.pair("Metal1", 7.0, 0.5, 15.0, other=7.0)


def m1_f_short(case):
    case.pair("Metal1", 12.0, 0.5, 30.0, other=12.0, shift=22.0)


def m2_e(case):
    case.pair("Metal2", 0.5, 0.22, 5.0)


def m2_e_inside(case):
    case.pair("Metal2", 0.5, 0.24, 5.0)


def m2_e_narrow(case):
    case.pair("Metal2", 0.35, 0.22, 5.0)


def m2_e_run(case):
    case.pair("Metal2", 0.5, 0.22, 1.5)


def m2_e_short(case):
    case.pair("Metal2", 0.5, 0.22, 0.8)


def m4_e(case):
    case.pair("Metal4", 0.5, 0.22, 5.0)


def m5_f(case):
    case.pair("Metal5", 12.0, 0.5, 15.0, other=12.0)


def tm2_br(case):
    case.pair("TopMetal2", 6.0, 4.0, 60.0, other=6.0)


def tm2_br_short(case):
    case.pair("TopMetal2", 6.0, 4.0, 40.0, other=6.0)


def tm2_br_narrow(case):
    case.pair("TopMetal2", 4.0, 4.0, 60.0, other=4.0)


def tm2_br_ind(case):
    case.pair("TopMetal2", 6.0, 4.0, 60.0, other=6.0)
    case.box("IND", -1.0, -1.0, 17.0, 61.0)


cases = [
    clean, lu_far, lu_inside, lu_beyond, lu_thick, lu_nwell_tap, lu_long,
    m1_e, m1_e_short, m1_e_narrow, m1_e_run, m1_f, m1_f_inside, m1_f_narrow, m1_f_short,
    m2_e, m2_e_inside, m2_e_narrow, m2_e_run, m2_e_short, m4_e, m5_f,
    tm2_br, tm2_br_short, tm2_br_narrow, tm2_br_ind,
]

# klayout -b -r passes out as a global
for draw in cases:
    build(draw.__name__, draw).write(out)

empty = pya.Layout()
empty.create_cell("rules_case")
empty.write(os.path.join(out, "empty.gds"))
