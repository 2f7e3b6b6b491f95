import kit


def draw():
    raise NotImplementedError("interstage is being redrawn")
