# SKY130 drawing layers as (GDS layer, datatype), shared by the drawn blocks' klayout.db scripts, and
# the placement of a row, column or grid of square cuts (contacts and vias) centred in a span.
LAYERS = {name: (n, d) for name, n, d in [
    ("nwell", 64, 20), ("diff", 65, 20), ("tap", 65, 44), ("poly", 66, 20), ("licon", 66, 44),
    ("li", 67, 20), ("mcon", 67, 44), ("met1", 68, 20), ("via", 68, 44), ("met2", 69, 20),
    ("via2", 69, 44), ("met3", 70, 20), ("via3", 70, 44), ("met4", 71, 20), ("nsdm", 93, 44),
    ("psdm", 94, 20), ("npc", 95, 20), ("met1_text", 68, 5), ("met2_text", 69, 5),
    ("met3_text", 70, 5), ("met4_text", 71, 5)]}


def cut_grid(size, x1, x2, y1, y2, pitch):
    """the cuts' boxes (x1, y1, x2, y2): as many as fit the span at the pitch, centred in it"""
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = x1 + ((x2 - x1) - (nx - 1) * pitch - size) / 2
    y0 = y1 + ((y2 - y1) - (ny - 1) * pitch - size) / 2
    return [(round(x0 + i * pitch, 3), round(y0 + j * pitch, 3),
             round(x0 + i * pitch + size, 3), round(y0 + j * pitch + size, 3))
            for i in range(nx) for j in range(ny)]
