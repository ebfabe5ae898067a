# LNA feedback network layout

import kit

layout, top = kit.new_layout("lna_feedback")

# place Cf, then Rf at its right edge
kit.pcell(layout, top, "cmim", {"w": "36u", "l": "36u"}, 0, 0)
rf = kit.pcell(layout, top, "rppd", {"w": "2u", "l": "2.0u", "b": "0"}, 38.5, 30)
tap = kit.pcell(layout, top, "ptap1", {"w": "1u", "l": "1u"}, 39, 12)
out_end, fb_end = sorted(kit.shapes(layout, rf, "Metal1"), key=lambda box: box.bottom)

# join Rf to the top plate of Cf on TopMetal1
kit.rect(layout, top, "Metal1", fb_end.left, fb_end.bottom, fb_end.right, 34.7)
kit.via_stack(layout, top, 38.65, 33.0, 40.35, 34.7, "Metal1", "TopMetal1")
kit.rect(layout, top, "TopMetal1", 30, 33.0, 40.35, 34.7)

# bring OUT down from Rf to Metal3
kit.rect(layout, top, "Metal1", out_end.left, 27.3, out_end.right, out_end.top)
kit.via_stack(layout, top, 38.5, 27.3, 40.5, 28.8, "Metal1", "Metal3")
kit.pin(layout, top, "Metal3", 40.5, 27.3, 42.0, 28.8, "OUT")

# bring the bottom plate (base) out on Metal5, then down to Metal3
# The pin sits 10.95 um below OUT, as the amplifier's pins do, so the loop wires run straight across.
kit.rect(layout, top, "Metal5", 36, 16.1, 42.0, 18.1)
kit.via_stack(layout, top, 40.0, 16.1, 42.0, 18.1, "Metal3", "Metal5")
kit.pin(layout, top, "Metal3", 40.0, 16.1, 42.0, 18.1, "base")

# substrate tap
tap_metal = kit.shapes(layout, tap, "Metal1")[0]
kit.pin(layout, top, "Metal1", tap_metal.left, tap_metal.bottom, tap_metal.right, tap_metal.top, "VSS")

kit.write(layout, top)
