#!/usr/bin/env python3
"""Metal layers used by a GDS stream and a LEF abstract, to keep metal5 free for the integrator's grid."""

import argparse
import re
import struct
import sys

# The kit's metal5 is GDS layer 72 (every datatype) and via4 is 71/44
FORBIDDEN_LEF = {"met5", "via4", "metal5"}

HEADER = 0x00
BOUNDARY, PATH, TEXT, BOX, ENDEL = 0x08, 0x09, 0x0C, 0x2D, 0x11
LAYER, DATATYPE, TEXTTYPE, BOXTYPE = 0x0D, 0x0E, 0x16, 0x2E


class MetalError(Exception):
    pass


def gds_layers(path):
    """Count the elements on each (layer, datatype) of a GDSII stream."""
    with open(path, "rb") as stream:
        data = stream.read()
    if len(data) < 4 or data[2] != HEADER:
        raise MetalError("%s is not a GDSII stream" % path)

    counts = {}
    layer = kind = None
    offset = 0
    while offset < len(data):
        if offset + 4 > len(data):
            raise MetalError("%s ends inside a record header" % path)
        length, record = struct.unpack(">HB", data[offset:offset + 3])
        if length < 4 or offset + length > len(data):
            raise MetalError("%s has a broken record at byte %d" % (path, offset))
        body = data[offset + 4:offset + length]
        if record in (BOUNDARY, PATH, TEXT, BOX):
            kind = record
            layer = None
        elif record == LAYER and kind is not None:
            layer = struct.unpack(">h", body[:2])[0]
        elif record in (DATATYPE, TEXTTYPE, BOXTYPE) and kind is not None:
            if layer is None:
                raise MetalError("%s has a type record before its layer at byte %d" % (path, offset))
            key = (layer, struct.unpack(">h", body[:2])[0])
            counts[key] = counts.get(key, 0) + 1
        elif record == ENDEL:
            kind = layer = None
        offset += length
    return counts


def lef_layers(path):
    """Count the LAYER statements of a LEF file by layer name."""
    counts = {}
    with open(path) as lef:
        for line in lef:
            match = re.match(r"\s*LAYER\s+(\S+)\s*;", line)
            if match:
                counts[match.group(1)] = counts.get(match.group(1), 0) + 1
    return counts


def gds_forbidden(counts):
    found = {}
    for (layer, datatype), count in counts.items():
        if layer == 72:
            found["met5 %d/%d" % (layer, datatype)] = count
        elif (layer, datatype) == (71, 44):
            found["via4 71/44"] = count
    return found


def lef_forbidden(counts):
    return {name: count for name, count in counts.items() if name.lower() in FORBIDDEN_LEF}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", action="append", default=[])
    parser.add_argument("--lef", action="append", default=[])
    args = parser.parse_args()
    if not args.gds and not args.lef:
        parser.error("give at least one --gds or --lef")

    checks = [(path, gds_layers, gds_forbidden, "holds no shapes") for path in args.gds]
    checks += [(path, lef_layers, lef_forbidden, "names no layers") for path in args.lef]
    status = 0
    try:
        for path, read, forbidden, empty in checks:
            counts = read(path)
            if not counts:
                raise MetalError("%s %s" % (path, empty))
            status |= report(path, forbidden(counts))
    except (OSError, MetalError) as error:
        sys.exit("metals: %s" % error)
    sys.exit(status)


def report(path, found):
    if found:
        shapes = ", ".join("%d on %s" % (count, name) for name, count in sorted(found.items()))
        print("metals: %s uses the integrator's layers: %s" % (path, shapes))
        return 1
    print("metals: %s has no metal5 or via4" % path)
    return 0


if __name__ == "__main__":
    main()
