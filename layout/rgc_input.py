import kit


def draw():
    raise NotImplementedError("rgc_input is being redrawn")
