import kit


def draw():
    raise NotImplementedError("trim_array is being redrawn")
