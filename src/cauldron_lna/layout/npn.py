def tile(layout, array):
    raise NotImplementedError(f"{array.name}: no tiler for {array.kind} yet")
