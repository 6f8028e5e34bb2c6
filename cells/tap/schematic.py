import hdl21 as h


@h.module
class Tap:
    VGND, VPWR = h.Inout(), h.Inout()


CELLS = {"ifl_tap_1": Tap}
