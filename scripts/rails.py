import argparse
import sys

import klayout.db as db

# typical sheet and via resistances of the kit's magic extraction deck (ngspice style, first variant)
SHEET = {"Metal3": 0.088, "Metal4": 0.088}
VIA3 = 9.0
LAYERS = {"Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Metal4.pin": (50, 2)}


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def rail(layout, cell, net, layers):
    """Resistance from the pin along the trunk and out to the far end of each channel track it feeds."""
    pins = []
    shapes = cell.begin_shapes_rec(layout.layer(*LAYERS["Metal4.pin"]))
    while not shapes.at_end():
        if shapes.shape().is_text() and shapes.shape().text_string == net:
            pins.append(shapes.trans() * shapes.shape().text_pos)
        shapes.next()
    if not pins:
        raise SystemExit(f"rails: no Metal4 pin labelled {net}")
    point = pins[0]
    metal4 = layers["Metal4"]
    trunk = [polygon for polygon in metal4.each() if polygon.inside(point) or polygon.bbox().contains(point)]
    if len(trunk) != 1:
        raise SystemExit(f"rails: the pin of {net} lies on {len(trunk)} Metal4 shapes")
    trunk = trunk[0].bbox()
    every, below = layers["Via3"], layers["Via2"]
    vias = every & db.Region(trunk)
    rows = []

    # a track that reaches no device pin, such as a shield, carries no current
    stubs = db.Region([polygon for polygon in metal4.each() if polygon.bbox().height() < 20000])
    for track in layers["Metal3"].interacting(vias).each():
        box = track.bbox()
        landing = db.Region(track)
        if (below & landing).is_empty() and stubs.interacting(every & landing).is_empty():
            continue
        cuts = (vias & db.Region(box)).count()
        along = abs(box.center().y - point.y) / trunk.width() * SHEET["Metal4"]
        out = max(trunk.left - box.left, box.right - trunk.right) / box.height() * SHEET["Metal3"]
        rows.append((along + VIA3 / cuts + out, along, cuts, box))
    if not rows:
        raise SystemExit(f"rails: no Metal3 track carries {net} from its trunk to a device")
    return trunk, rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--current-ua", type=float, required=True, help="the block's supply current")
    parser.add_argument("--nets", default="avdd,vss")
    args = parser.parse_args()
    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        raise SystemExit(f"rails: {error}")
    cell = layout.top_cell()
    layers = {name: region(layout, cell, name) for name in ("Via2", "Metal3", "Via3", "Metal4")}
    for net in args.nets.split(","):
        trunk, rows = rail(layout, cell, net, layers)
        worst = max(rows, key=lambda row: row[0])
        print(f"{net}: trunk {trunk.width() / 1000:.1f} x {trunk.height() / 1000:.1f} um, {len(rows)} tracks to devices; "
              f"far end {worst[0]:.1f} ohm (trunk {worst[1]:.1f} ohm, {worst[2]} vias, "
              f"track {worst[3].width() / 1000:.1f} x {worst[3].height() / 1000:.2f} um)")
        print(f"rails.{net}_ohm = {worst[0]:.2f}")
        print(f"rails.{net}_drop_mv = {worst[0] * args.current_ua * 1e-3:.3f}")


if __name__ == "__main__":
    sys.exit(main())
