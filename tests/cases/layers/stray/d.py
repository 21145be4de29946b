import low.a
