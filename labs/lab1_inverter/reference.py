"""Lab 1 reference solution of each cell: the cell's own generator (cells/<cell>/generator.py),
used from there so that nothing is written twice. The grader calls build(layout, name) with the
cell being graded (erla_inv_1 or erla_inv_4)."""
from erla import build as _build


def build(ly, name="erla_inv_1"):
    return _build.generator(name).build(ly, name)
