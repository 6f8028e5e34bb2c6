import hdl21 as h


@h.module
class Fill:
    VGND, VPWR = h.Inout(), h.Inout()


CELLS = {f"ifl_fill_{sites}": Fill for sites in (1, 2, 4, 8)}
