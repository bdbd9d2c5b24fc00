# input slews (20 % to 80 %, ns) and loads (pF) of the kit's 7 by 7 tables at drive 1
SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]


def loads(drive):
    """The kit's load grid for a drive strength: all but the first point scale with the drive."""
    return [LOADS[0]] + [round(load * drive, 6) for load in LOADS[1:]]

# the kit's first, second and last constraint slews (ns), for 3 by 3 tables
CONSTRAINT_SLEWS = [0.0186, 0.51636, 2.5074]

# share of the swing between the slew thresholds, so a straight ramp lasts slew / 0.6
SLEW_SPAN = 0.6


class Failure(Exception):
    pass
