# ==============================================================================
# gds.py: small GDSII writer for the plot tests
# ==============================================================================
import struct


def record(kind, datatype, payload=b""):
    return struct.pack(">HBB", 4 + len(payload), kind, datatype) + payload


def ascii_record(kind, text):
    data = text.encode()
    if len(data) % 2:
        data += b"\0"
    return record(kind, 0x06, data)


def real8(value):
    # GDSII excess-64 base-16 real
    if value == 0:
        return b"\0" * 8
    sign = 0x80 if value < 0 else 0
    value = abs(value)
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    mantissa = int(value * (1 << 56))
    return bytes([sign | exponent]) + mantissa.to_bytes(7, "big")


def boundary(layer, datatype, box):
    x0, y0, x1, y1 = box
    points = [(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]
    return (record(0x08, 0x00)
            + record(0x0D, 0x02, struct.pack(">h", layer))
            + record(0x0E, 0x02, struct.pack(">h", datatype))
            + record(0x10, 0x03, b"".join(struct.pack(">ii", x, y) for x, y in points))
            + record(0x11, 0x00))


def library(cells):
    """cells: {name: [(layer, datatype, (x0, y0, x1, y1) in nm), ...]}"""
    stamp = struct.pack(">12h", *([2026, 12, 24, 0, 0, 0] * 2))
    data = record(0x00, 0x02, struct.pack(">h", 600)) + record(0x01, 0x02, stamp)
    data += ascii_record(0x02, "test") + record(0x03, 0x05, real8(1e-3) + real8(1e-9))
    for name, shapes in cells.items():
        data += record(0x05, 0x02, stamp) + ascii_record(0x06, name)
        for layer, datatype, box in shapes:
            data += boundary(layer, datatype, box)
        data += record(0x07, 0x00)
    return data + record(0x04, 0x00)
