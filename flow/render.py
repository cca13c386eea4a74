# Render a cell GDS to PNG (datasheet picture, review).
# klayout -zz -r flow/render.py -rd gds=X.gds -rd out=X.png [-rd cell=NAME] [-rd width=1200]
import pya
gds = globals().get("gds"); out = globals().get("out")
if not gds or not out:
    raise SystemExit("render.py: need -rd gds=... -rd out=...")
width = int(globals().get("width", "1400"))
lv = pya.LayoutView()
lv.load_layout(gds, 0)
ly = lv.active_cellview().layout()
cellname = globals().get("cell")
if cellname:
    lv.active_cellview().cell = ly.cell(cellname)
lv.max_hier()
# layer colours for the layers that matter in a standard cell
style = {(64, 20): 0xb0b0b0, (65, 20): 0x20c020, (66, 20): 0xe02020, (67, 20): 0x4040ff,
         (68, 20): 0x00c0c0, (66, 44): 0x000000, (67, 44): 0xffff00, (81, 4): 0x808080}
lv.clear_layers()
for (l, d), col in style.items():
    li = ly.find_layer(l, d)
    if li is None:
        continue
    p = pya.LayerPropertiesNode()
    p.source = f"{l}/{d}@1"
    p.fill_color = col; p.frame_color = col
    p.dither_pattern = 0 if (l, d) in ((66, 44), (67, 44)) else 5
    p.transparent = False
    lv.insert_layer(lv.end_layers(), p)
lv.set_config("background-color", "#ffffff")
lv.zoom_fit()
bb = lv.active_cellview().cell.dbbox()
h = int(width * bb.height() / bb.width()) + 20
lv.save_image(out, width, h)
