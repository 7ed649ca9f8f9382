# klayout -zz -r layout/pcell.py -rd pcell=nmos -rd params='{"w": "2u"}' -rd out=FILE.gds
import json

import pya

library = pya.Library.library_by_name("SG13_dev")
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

params = json.loads(params)
declaration = library.layout().pcell_declaration(pcell)
values = {p.name: params.get(p.name, p.default) for p in declaration.get_parameters()}
variant = layout.create_cell(pcell, "SG13_dev", values)
top = layout.create_cell("device")
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(out)
