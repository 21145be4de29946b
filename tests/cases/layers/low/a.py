def f():
    from high import b    # upward, and inside a function: the checker must still see it
    return b
