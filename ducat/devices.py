from hdl21.prefix import n
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS, IhpMosParams


def nmos(w, ng=1, l=130 * n):
    return LV_NMOS(IhpMosParams(w=w, l=l, ng=ng))


def pmos(w, ng=1, l=130 * n):
    return LV_PMOS(IhpMosParams(w=w, l=l, ng=ng))
