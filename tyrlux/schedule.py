"""Bench schedule of one conversion from power-down, in ns."""

CLOCK_PERIOD_NS = 10.0
CLOCK_FIRST_EDGE_NS = 5.0
EDGE_NS = 0.1

START_NS = 2100.0

# The start is sampled on the first rising edge after it and taken two edges later.
ACCEPT_EDGES_AFTER_SAMPLE = 2
FRAME_CYCLES = (9, 473)
PERIOD_CYCLES = 5
PERIODS = 40
CONVERSION_CYCLES = 930

# boundary rises in the drain phase, before the next period
BOUNDARY_RISE_NS = 42.5


def rising_edge_after(time_ns):
    cycles = int((time_ns - CLOCK_FIRST_EDGE_NS) // CLOCK_PERIOD_NS) + 1
    return CLOCK_FIRST_EDGE_NS + cycles * CLOCK_PERIOD_NS


def accept_ns():
    return rising_edge_after(START_NS) + ACCEPT_EDGES_AFTER_SAMPLE * CLOCK_PERIOD_NS


def period_starts_ns(frame):
    first = accept_ns() + FRAME_CYCLES[frame] * CLOCK_PERIOD_NS
    return [first + k * PERIOD_CYCLES * CLOCK_PERIOD_NS for k in range(PERIODS)]


def done_ns():
    return accept_ns() + CONVERSION_CYCLES * CLOCK_PERIOD_NS
