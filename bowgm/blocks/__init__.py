"""The blocks bowgm sizes (architecture 12.5): each module holds design(spec, ctx) and
predict(sizing, corner, tables_root), the only block-specific Python of the sizer."""
import importlib

BLOCKS = ("ota", "comparator", "integrator", "adc8")


class BlockError(Exception):
    pass


def block(name):
    if name not in BLOCKS:
        raise BlockError(f"no block named {name!r} (bowgm sizes: {', '.join(BLOCKS)})")
    return importlib.import_module(f"bowgm.blocks.{name}")
