def g():
    from .b import c      # high.c -> high.b -> high.c: a cycle
    return c
