import klayout.db as db

from cirfloat.layout.ihp import pcell

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("flat")
unit = pcell(layout, "cmim", {"w": "5.72u", "l": "5.72u"})
top.insert(db.CellInstArray(unit.cell_index(), db.Trans(0, 0)))
top.shapes(layout.layer(126, 25)).insert(db.Text("T", db.Trans(2860, 2860)))
top.shapes(layout.layer(67, 25)).insert(db.Text("B", db.Trans(-300, -300)))
layout.write("one_unit.gds")
