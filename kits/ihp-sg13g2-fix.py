# IHP SG13G2 rhigh implant mend

import os
import re
import shutil
import sys
import tempfile

import klayout.db as db

ACTIV = (1, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# Magic writes an rppd and an rhigh with the same layers, so only the name that
# its generator gives the device cell (rhigh_ and a hash) marks an rhigh that
# has no nSD yet.
RHIGH_CELL = re.compile(r"rhigh(_|$)")
RPPD_CELL = re.compile(r"rppd(_|$)")

GDS_HEADER = b"\x00\x06\x00\x02"


class Refused(Exception):
    pass


def counted(number, noun, plural=None):
    return f"{number} {noun if number == 1 else plural or noun + 's'}"


def read_layout(path):
    if not os.path.exists(path):
        raise Refused(f"{path}: no such file")
    if not os.path.isfile(path):
        raise Refused(f"{path}: not a file")
    try:
        with open(path, "rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise Refused(f"{path}: cannot be read ({error.strerror})")

    # Check the header first, because KLayout would also take a CIF or DXF text
    if head != GDS_HEADER:
        raise Refused(f"{path}: not a GDS file (no GDS header record at its start)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Refused(f"{path}: cannot be read as GDS ({str(error).strip()})")
    if layout.cells() == 0:
        raise Refused(f"{path}: holds no cell")
    return layout


def local_region(cell, layer):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


def shapes_within(cell, layer, area):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return []
    found = []
    for shape in cell.shapes(index).each():
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            if not (db.Region(shape.polygon) & area).is_empty():
                found.append(shape)
    return found


def mend_cell(cell, warnings):
    bodies = local_region(cell, POLYRES)
    if bodies.is_empty():
        return None
    psd = local_region(cell, PSD).merged()
    salblock = local_region(cell, SALBLOCK).merged()
    nsd = local_region(cell, NSD).merged()

    # Find the poly resistor bodies under pSD and SalBlock
    stacked = bodies.merged().overlapping(psd).overlapping(salblock)
    if stacked.is_empty():
        return None
    if RHIGH_CELL.match(cell.name):
        rhigh = stacked
    else:
        rhigh = stacked.overlapping(nsd)
        unknown = stacked.not_overlapping(nsd)
        if not unknown.is_empty() and not RPPD_CELL.match(cell.name):
            warnings.append(f"{cell.name}: {counted(unknown.count(), 'poly resistor body', 'poly resistor bodies')} "
                            f"under pSD and SalBlock but without nSD left as drawn, because only a cell "
                            f"named rhigh_... marks an rhigh")
    if rhigh.is_empty():
        return None

    # Take the whole pSD and SalBlock polygons that hold each body
    rhigh_psd = psd.overlapping(rhigh)
    rhigh_salblock = salblock.overlapping(rhigh)

    # Refuse a pSD that also covers diffusion, because its nSD copy would dope that n+
    diffusion = local_region(cell, ACTIV) & rhigh_psd
    if not diffusion.is_empty():
        box = diffusion.bbox().to_dtype(cell.layout().dbu)
        raise Refused(f"cell {cell.name}: the pSD of its rhigh also covers Activ at {box} um, so it cannot "
                      f"be copied to nSD (draw the rhigh with guard 0)")

    # Copy each pSD shape that nSD does not cover yet
    layout = cell.layout()
    added_nsd = 0
    for shape in shapes_within(cell, PSD, rhigh_psd):
        if not (db.Region(shape.polygon) - nsd).is_empty():
            cell.shapes(layout.layer(*NSD)).insert(shape)
            added_nsd += 1

    # Cover pSD and SalBlock with EXTBlock, as the kit's own rhigh cell does
    extblock = local_region(cell, EXTBLOCK).merged()
    added_extblock = 0
    for polygon in (rhigh_psd + rhigh_salblock).merged().each():
        if not (db.Region(polygon) - extblock).is_empty():
            cell.shapes(layout.layer(*EXTBLOCK)).insert(polygon)
            added_extblock += 1

    return rhigh.count(), added_nsd, added_extblock


def write_layout(layout, source, target):
    folder = os.path.dirname(os.path.abspath(target))
    try:
        descriptor, temporary = tempfile.mkstemp(prefix=".fix-", suffix=".gds", dir=folder)
    except OSError as error:
        raise Refused(f"{target}: cannot be written ({error.strerror})")
    os.close(descriptor)
    try:
        if layout is None:
            shutil.copyfile(source, temporary)
        else:
            options = db.SaveLayoutOptions()
            options.format = "GDS2"
            libname = layout.meta_info_value("libname")
            if libname:
                options.gds2_libname = libname
            layout.write(temporary, options)
        shutil.copymode(source, temporary)
        os.replace(temporary, target)
    except (OSError, RuntimeError) as error:
        if os.path.exists(temporary):
            os.remove(temporary)
        raise Refused(f"{target}: cannot be written ({error})")


def main(arguments):
    if len(arguments) != 2:
        print("usage: ihp-sg13g2-fix.py IN.gds OUT.gds", file=sys.stderr)
        return 2
    source, target = arguments
    try:
        layout = read_layout(source)

        # Mend every cell that holds an rhigh body
        warnings = []
        cells = 0
        bodies = 0
        complete = 0
        for cell in layout.each_cell():
            try:
                result = mend_cell(cell, warnings)
            except Refused as error:
                raise Refused(f"{source}: {error}")
            if result is None:
                continue
            count, added_nsd, added_extblock = result
            if added_nsd == 0 and added_extblock == 0:
                complete += count
                continue
            cells += 1
            bodies += count
            print(f"{cell.name}: {counted(count, 'rhigh body', 'rhigh bodies')}, "
                  f"added {counted(added_nsd, 'nSD (7/0) shape')} and "
                  f"{counted(added_extblock, 'EXTBlock (111/0) shape')}")
        for line in warnings:
            print(f"warning: {line}")

        # Copy the file byte for byte when nothing was added
        if cells == 0:
            write_layout(None, source, target)
            already = f" ({counted(complete, 'rhigh body', 'rhigh bodies')} already complete)" if complete else ""
            print(f"no rhigh to mend in {source}{already}, copied unchanged to {target}")
        else:
            write_layout(layout, source, target)
            print(f"mended {counted(cells, 'cell')} ({counted(bodies, 'rhigh body', 'rhigh bodies')}) "
                  f"of {source}, written to {target}")
    except Refused as error:
        print(f"ihp-sg13g2-fix: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
