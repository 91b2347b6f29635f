import importlib

CELLS = ("iv_inv_1", "iv_schmitt_1", "iv_tap_1")


def generator(name):
    if name not in CELLS:
        raise KeyError(f"no generator for cell {name!r}; drawn cells are {', '.join(CELLS)}")
    return importlib.import_module(f"{__name__}.{name}")


def build(name, root=None):
    module = generator(name)
    return module.build() if root is None else module.build(root)
