"""Mismatch terms of the half-cycle asymmetry of the first, hand-sized rectifier at tt, from the
sizing's figures (Sizing of the rectifier, Mismatch of the first rectifier). Run from the project root
after make tables: python3 doc/rectifier/mismatch_study.py"""

import math
from raigm import size, table

N, P = "nfet_01v8_lvt", "pfet_01v8_lvt"
c = size.load_pelgrom("build/tables/tt/pelgrom.json")


def gm_id(device, w, l, current, vds, temp):
    # at the current density of the drawn device, read in the 5 um table (fingers of 4, 2 and 1 um and
    # L = 3 um drawn; the nearest table length is taken)
    return table.load(device, "tt").at_current(current / w, l, vds, 0.0, temp).gm_id


for temp in (-40.0, 27.0):
    rest, mean_in = 65e-9, 0.4e-6 * 2 / math.pi    # rest current of M1; mean |I_in| of the 10 mV tone
    g25 = gm_id(N, 4, 4, mean_in, 0.15, temp)
    terms = size.asymmetry_sigma(
        c, temp,
        positive=size.Mirror(N, 4, 4, gm_id(N, 4, 4, rest + mean_in, 0.15, temp)),
        negative=[size.Mirror(N, 4, 4, g25, g25 * mean_in * 45e3),            # RS2 and RS5, about 45 kOhm
                  size.Mirror(P, 24, 3, gm_id(P, 24, 2.8, mean_in, 0.45, temp))],
        trip=[(rest, size.Mirror(N, 4, 4, gm_id(N, 4, 4, rest, 0.15, temp))),   # M1 to MN2
              (40e-9, size.Mirror(P, 2, 8, gm_id(P, 2, 8, 40e-9, 0.5, temp))),  # MPA to MPL2
              (20e-9, size.Mirror(P, 1, 8, gm_id(P, 1, 8, 20e-9, 0.5, temp)))], # MPIB to MPL2B
        mean_input=mean_in)
    print(temp, {k: round(100 * v, 2) if k != "trip_delta_a" else round(v * 1e9, 2) for k, v in terms.items()})
