# GDS cases for the rhigh mend

import os
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
SALBLOCK = (28, 0)
HEATRES = (52, 0)
POLYRES = (128, 0)


def box(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*layer)).insert(db.Box(left, bottom, right, top))


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


# Draw a device cell as Magic writes its rhigh generator's cell, sizes in nm
def rhigh_cell(layout, name, width, length):
    cell = layout.create_cell(name)
    half_width = width // 2
    half_length = length // 2
    head = 430

    # Draw the body, its heads and the marks around them
    box(cell, POLYRES, -half_width, -half_length, half_width, half_length)
    box(cell, HEATRES, -half_width, -half_length, half_width, half_length)
    box(cell, GATPOLY, -half_width, half_length, half_width, half_length + head)
    box(cell, GATPOLY, -half_width, -half_length - head, half_width, -half_length)
    box(cell, PSD, -half_width - 180, -half_length - head - 180, half_width + 180, half_length + head + 180)
    box(cell, SALBLOCK, -half_width - 200, -half_length, half_width + 200, half_length)

    # Draw the contacts and terminals
    for sign, label in ((1, "R1"), (-1, "R2")):
        middle = sign * (half_length + 280)
        box(cell, CONT, -80, middle - 80, 80, middle + 80)
        box(cell, METAL1, -230, middle - 145, 230, middle + 145)
        cell.shapes(layout.layer(*METAL1_TEXT)).insert(db.Text(label, db.Trans(0, middle)))
    return cell


# Draw a pSD over GatPoly that is no resistor
def pmos_cell(layout):
    cell = layout.create_cell("pmos_a1")
    box(cell, ACTIV, 0, 0, 1000, 500)
    box(cell, GATPOLY, 400, -180, 600, 680)
    box(cell, PSD, -180, -300, 1180, 800)
    return cell


def place(parent, child, x, y, name):
    instance = parent.insert(db.CellInstArray(child.cell_index(), db.Trans(x, y)))
    instance.set_property(61, name)


def top_cell(layout, name):
    cell = layout.create_cell(name)
    box(cell, METAL1, 0, 0, 20000, 400)
    cell.shapes(layout.layer(*METAL1_TEXT)).insert(db.Text("VSS", db.Trans(100, 200)))
    place(cell, pmos_cell(layout), 2000, 2000, "pmos_a1_0")
    return cell


def write(layout, folder, name):
    options = db.SaveLayoutOptions()
    options.gds2_libname = name
    layout.write(os.path.join(folder, f"{name}.gds"), options)
    print(f"wrote {name}.gds")


def draw(folder):
    os.makedirs(folder, exist_ok=True)

    # Draw one rhigh below the top cell
    layout = new_layout()
    top = top_cell(layout, "one_rhigh")
    place(top, rhigh_cell(layout, "rhigh_ZR7ESW", 500, 7620), 10000, 6000, "rhigh_ZR7ESW_0")
    write(layout, folder, "one_rhigh")

    # Draw two rhigh in two cells, the second placed twice
    layout = new_layout()
    top = top_cell(layout, "two_rhigh")
    place(top, rhigh_cell(layout, "rhigh_ZR7ESW", 500, 7620), 10000, 6000, "rhigh_ZR7ESW_0")
    second = rhigh_cell(layout, "rhigh_AB3KQ2", 1000, 4000)
    place(top, second, 14000, 6000, "rhigh_AB3KQ2_0")
    place(top, second, 17000, 6000, "rhigh_AB3KQ2_1")
    write(layout, folder, "two_rhigh")

    # Draw a layout with no resistor
    layout = new_layout()
    top_cell(layout, "no_rhigh")
    write(layout, folder, "no_rhigh")

    # Draw an rhigh body in a cell that no generator named
    layout = new_layout()
    top = top_cell(layout, "unnamed_resistor")
    place(top, rhigh_cell(layout, "bias_resistor", 500, 7620), 10000, 6000, "bias_resistor_0")
    write(layout, folder, "unnamed_resistor")

    # Write a text file and a cut GDS
    with open(os.path.join(folder, "garbled.gds"), "w") as stream:
        stream.write("this is no layout\n" * 20)
    print("wrote garbled.gds")
    with open(os.path.join(folder, "one_rhigh.gds"), "rb") as stream:
        whole = stream.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as stream:
        stream.write(whole[: len(whole) // 2])
    print("wrote truncated.gds")


def describe(path):
    layout = db.Layout()
    layout.read(path)
    lines = []
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            for shape in cell.shapes(index).each():
                lines.append(f"{cell.name} {info.layer}/{info.datatype} {shape}")
        for instance in cell.each_inst():
            child = layout.cell(instance.cell_index).name
            lines.append(f"{cell.name} instance {child} {instance.trans} {instance.property(61)}")
    for line in sorted(lines):
        print(line)


def main(arguments):
    if len(arguments) == 2 and arguments[0] == "draw":
        draw(arguments[1])
    elif len(arguments) == 2 and arguments[0] == "describe":
        describe(arguments[1])
    else:
        print("usage: gds_fix_cases.py draw FOLDER | describe FILE.gds", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
