import json

import klayout.db as db

library = db.Library.library_by_name("SG13_dev")
layout = db.Layout()
layout.dbu = 0.001

with open(requests) as file:  # noqa: F821, set by -rd
    wanted = json.load(file)

for key, name, params in wanted:
    variant = layout.create_cell(name, "SG13_dev", params)
    if variant is None:
        raise SystemExit(f"SG13_dev has no PCell {name}")
    target = layout.create_cell(key)
    target.copy_tree(variant)

# Keep only the renamed copies, flattened, so the GDS holds no library proxies
keys = {key for key, _, _ in wanted}
for cell in list(layout.each_cell()):
    if cell.name not in keys:
        continue
    cell.flatten(True)
for cell in [cell for cell in layout.each_cell() if cell.name not in keys]:
    layout.delete_cell(cell.cell_index())
layout.write(out)  # noqa: F821
