from .calibration import code_from_line, search, trim_bits
from .fit import gain_ps_per_mv, zero_fit
from .measure import (average_power_mw, crossings, first_crossing, logic_level, parse_figures,
                      read_wrdata, worst)
from .table import decode, encode
