"""Lab 1 reference solution: the generator of erla_inv_1 itself (cells/erla_inv_1/generator.py),
used from there so that nothing is written twice."""
from erla import build

_gen = build.generator("erla_inv_1")
build_cell = _gen.build


def build(ly, name="erla_inv_1"):   # noqa: F811 — the grader calls build(layout, name)
    return _gen.build(ly, name)
