"""Lab 2 reference solution: the cell's own generator (cells/erla_tgff_1/generator.py), used from
there so that nothing is written twice. The grader calls build(layout, name)."""
from erla import build as _build


def build(ly, name="erla_tgff_1"):
    return _build.generator(name).build(ly, name)
