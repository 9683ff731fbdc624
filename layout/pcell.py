# Writes one IHP SG13G2 PCell to a GDS file; run by layout/dac_array.py as
#   klayout -zz -r layout/pcell.py -rd pcell=pmos -rd params=w=12.26u,l=0.95u,ng=2 -rd out=FILE -rd name=CELL
import pya

ly = pya.Layout()
ly.technology_name = "sg13g2"
lib = pya.Library.library_by_name("SG13_dev", "sg13g2")
if lib is None:
    raise SystemExit("the kit's SG13_dev PCell library is not loaded (KLAYOUT_PATH)")
params = dict(item.split("=", 1) for item in params.split(",") if item)  # noqa: F821 (from -rd)
variant = ly.create_cell(pcell, "SG13_dev", params)  # noqa: F821
if variant is None:
    raise SystemExit(f"no PCell {pcell} in SG13_dev")  # noqa: F821
top = ly.create_cell(name)  # noqa: F821
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)
ly.write(out)  # noqa: F821
