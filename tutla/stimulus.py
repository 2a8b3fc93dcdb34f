"""Bench sources for tutla_tx: every clock, data and control pin is driven by a kit inverter from a stepped source."""

UI = 62.5e-12
CK2_PERIOD = 500e-12
CK4_PERIOD = 250e-12
EDGE = 10e-12
DRIVER = "INVx2_ASAP7_75t_R"
TIE_OHM = 2000
GUIDE_STEP = 2e-12

CONTROLS = ["cal_en", "chop0", "chop1", "det_track", "det_high", "det_reset", "det_sample", "cmp_clk"]
TX_PORTS = ([f"ser_main{i}" for i in range(8)] + [f"ser_post{i}" for i in range(8)] + ["ck2", "ck2b"]
            + [f"ck4_{j}" for j in range(4)] + [f"post_sel{s}" for s in range(16)] + [f"trim{i}" for i in range(7)]
            + CONTROLS
            + [f"cmp_trim{i}" for i in range(7)] + ["padp", "padn", "cmp_out", "vdd", "vss"])


def supplies():
    """The operating point of the whole slice does not converge, so runs start from zero (uic) with the supply ramped.

    A gate node held low by an NMOS at zero Vds, then kicked below ground by a clock, stalls the plain trapezoidal
    rule at steps above about 3 ps; a little damping (xmu) lets the long flat runs take large steps.
    """
    return [".options xmu=0.3", "vdd vdd 0 pwl(0 0 100p {vdd})", "vss vss 0 0"]


def step_guide(windows, step=GUIDE_STEP):
    """A source whose corners every step inside the windows hold ngspice's time step down there and nowhere else.

    Long runs need large steps where nothing moves, and small ones wherever an edge kicks a node (see supplies).
    """
    points = []
    for start, end in sorted(windows):
        start = max(start, points[-1] + step if points else 0.0)
        count = int((end - start) / step)
        points += [start + index * step for index in range(count + 1)]
    wave = " ".join(f"{time:.6e} {index % 2 * 1e-3:.0e}" for index, time in enumerate(points))
    return [f"vguide guide 0 pwl({wave})", "rguide guide 0 1meg"]


def pwl(levels, vdd, start_level=0, edge=EDGE):
    """A PWL of logic levels from (time, bit) changes; each change is a ramp of one edge ending at its time plus edge."""
    points = [(0.0, start_level * vdd)]
    level = start_level
    for time, bit in sorted(levels):
        if bit == level:
            continue
        if time <= points[-1][0]:
            raise ValueError(f"a change at {time:.4g} s comes before the last point at {points[-1][0]:.4g} s")
        points += [(time, level * vdd), (time + edge, bit * vdd)]
        level = bit
    return "pwl(" + " ".join(f"{time:.6e} {volts:.4f}" for time, volts in points) + ")"


def driven(node, changes, vdd, start_level=0, edge=EDGE):
    """The node's logic level follows changes; the source carries the complement into a kit inverter."""
    inverted = [(time, 1 - bit) for time, bit in changes]
    return [f"v_{node} {node}_src 0 {pwl(inverted, vdd, 1 - start_level, edge)}",
            f"xdrv_{node} 0 vdd {node}_src {node} {DRIVER}"]


def static(node, bit, vdd, copies=1):
    """A register bit that does not move during the run: its level through the output resistance of a tie cell, or
    of `copies` such cells in parallel where one pin stands for that many."""
    return [f"v_{node} {node}_src 0 {bit * vdd:.4f}", f"r_{node} {node}_src {node} {TIE_OHM / copies:g}"]


def clock_changes(period, phase, stop, bursts=None):
    """Edges of a 50 % clock rising at phase + n period. With bursts, only the edges inside the windows are kept,
    so the clock holds whatever level it had at the end of a window."""
    changes, time = [], phase
    while time < stop:
        changes += [(time, 1), (time + period / 2, 0)]
        time += period
    if bursts is None:
        return changes
    return [(time, bit) for time, bit in changes if any(start <= time < end for start, end in bursts)]


def clocks(vdd, stop, bursts=None, start=0.0):
    """ck2 rising edges coincide with ck4_0 rising edges at the sources."""
    lines = []
    lines += driven("ck2", clock_changes(CK2_PERIOD, start, stop, bursts), vdd)
    lines += driven("ck2b", [(time, 1 - bit) for time, bit in clock_changes(CK2_PERIOD, start, stop, bursts)], vdd, start_level=1)
    for j in range(4):
        lines += driven(f"ck4_{j}", clock_changes(CK4_PERIOD, start + j * UI, stop, bursts), vdd)
    return lines


def instance():
    return "xtx " + " ".join(TX_PORTS) + " tutla_tx"


def bus(prefix, width, value, vdd):
    lines = []
    for bit in range(width):
        lines += static(f"{prefix}{bit}", (value >> bit) & 1, vdd)
    return lines
