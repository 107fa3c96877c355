# ==============================================================================
# pcells.py    Kit devices for a block's layout script, drawn by the kit's PCells
# ==============================================================================
# Run by a block's script as
#   klayout -zz -r layout/pcells.py -rd spec=DEVICES.json -rd out=DEVICES.gds
# with KLAYOUT_PATH at the kit's klayout folder. DEVICES.json maps a cell name
# to [pcell, {parameter: value}]; each entry becomes one top cell of its name,
# flattened, so that the block's gdstk script can place it.
import json
import pya

spec = json.load(open(spec))
lib = pya.Library.library_by_name("SG13_dev")
if lib is None:
    raise SystemExit("pcells.py: the kit's SG13_dev library is not loaded (KLAYOUT_PATH)")

layout = pya.Layout()
layout.dbu = 0.001
for name, (pcell, params) in sorted(spec.items()):
    decl = lib.layout().pcell_declaration(pcell)
    if decl is None:
        raise SystemExit(f"pcells.py: the kit has no PCell {pcell}")
    known = {p.name for p in decl.get_parameters()}
    unknown = set(params) - known
    if unknown:
        raise SystemExit(f"pcells.py: {pcell} has no parameter {sorted(unknown)}")
    # The kit's PCells take their parameters as strings.
    sub = layout.create_cell(pcell, "SG13_dev", {k: str(v) for k, v in params.items()})
    if sub is None:
        raise SystemExit(f"pcells.py: {pcell} {params} was not drawn")
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(sub.cell_index(), pya.Trans()))
    top.flatten(True)
layout.cleanup()
layout.write(out)
