"""Model parameters and figures from the records of the model bench's runs."""

import dataclasses
import itertools
import math
import re

import numpy as np

from benches import linearity, records

ModelError = records.RecordError

CELLS = 5
CODES = 16


@dataclasses.dataclass(frozen=True)
class FrameTiming:
    """Test-frame phases in clock cycles, each the cycle at which the condition starts or ends."""

    cycle_s: float = 100e-9
    frame_cycles: int = 64
    clamp_start: int = 8
    release_cycle: int = 10
    clamp_end: int = 15
    inject_start: int = 16
    inject_end: int = 46
    strobe_start: int = 40
    sample_end: int = 54
    late_inject: int = 54
    overrange_reset: int = 51
    flag_start: int = 56

    def time(self, frame, cycle):
        return (frame * self.frame_cycles + cycle) * self.cycle_s

    @property
    def inject_s(self):
        return (self.inject_end - self.inject_start) * self.cycle_s


TEST_FRAME = FrameTiming()


def read_waves(path, names):
    """Time and the named vectors of a wrdata file written with wr_singlescale."""
    table = np.array(records.read_table(path, 1 + len(names), least_rows=2))
    time = table[:, 0]
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ModelError(f"{path}: time does not increase")
    waves = {name: table[:, index + 1] for index, name in enumerate(names)}
    waves["time"] = time
    return waves


def _inside(time, *instants):
    for instant in instants:
        if not time[0] <= instant <= time[-1]:
            raise ModelError(f"{instant:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")


def value_at(time, wave, instant):
    _inside(time, instant)
    return float(np.interp(instant, time, wave))


def mean_over(time, wave, start, stop):
    """Time average over [start, stop], the ends interpolated."""
    return charge(time, wave, start, stop) / (stop - start)


def charge(time, wave, start, stop):
    """Trapezoidal integral over [start, stop], the ends interpolated."""
    if stop <= start:
        raise ModelError(f"the window {start:.4g} to {stop:.4g} s is empty")
    _inside(time, start, stop)
    inner = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inner], [stop]))
    values = np.interp(points, time, wave)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def cell_currents(rows):
    """The five cell currents (A) from the DAC run's sweep, one cell selected at each point."""
    if len(rows) != CELLS:
        raise ModelError(f"{len(rows)} cell currents, expected {CELLS}")
    selects = [round(select) for select, _ in rows]
    if selects != list(range(CELLS)):
        raise ModelError(f"the sweep selected cells {selects}, expected 0 to {CELLS - 1} in order")
    currents = [current for _, current in rows]
    if min(currents) <= 0:
        raise ModelError(f"cell currents {currents}: each cell must source current into OUT")
    return currents


def ctia_parameters(waves, current_a, dark_frame, lit_frame, timing=TEST_FRAME):
    """Reset level, release step and effective Cint from a dark and a lit frame of the CTIA run.

    The effective Cint is the charge into IN over the move of the CTIA output from the clamp
    opening to the sample opening, both taken against the dark frame.
    """
    time, output, into = waves["time"], waves["ctia_out"], waves["current"]
    reset_level = mean_over(time, output, timing.time(dark_frame, timing.release_cycle - 1),
                            timing.time(dark_frame, timing.release_cycle - 0.1))
    release_step = value_at(time, output, timing.time(dark_frame, timing.clamp_end)) - reset_level

    def window(frame):
        start, stop = timing.time(frame, timing.clamp_end), timing.time(frame, timing.sample_end)
        fall = value_at(time, output, start) - value_at(time, output, stop)
        return fall, charge(time, into, start, stop)

    dark_fall, dark_charge = window(dark_frame)
    lit_fall, lit_charge = window(lit_frame)
    signal = lit_charge - dark_charge
    if not 0.5 < signal / (current_a * timing.inject_s) < 1.5:
        raise ModelError(f"the lit frame took {signal:.4g} C against {current_a * timing.inject_s:.4g} C from the bench")
    if lit_fall - dark_fall <= 0:
        raise ModelError("the CTIA output did not fall with the bench current")
    return {
        "reset_level": reset_level,
        "release_step": release_step,
        "cint_eff": signal / (lit_fall - dark_fall),
    }


def held_level(waves, frame, timing=TEST_FRAME):
    """OUT averaged over the late half of the frame flag, short of its end."""
    width = timing.frame_cycles - timing.flag_start
    start = timing.time(frame, timing.frame_cycles - 0.5 * width)
    stop = timing.time(frame, timing.frame_cycles - 0.05 * width)
    return mean_over(waves["time"], waves["out"], start, stop)


def chain_parameters(moves, levels):
    """Offset, gain, curvature and cubic term of the cubic through the held levels against the
    CTIA output moves."""
    if len(moves) != len(levels) or len(set(moves)) < 4:
        raise ModelError("the chain fit needs held levels at four or more distinct moves")
    cubic, curvature, gain, offset = np.polyfit(np.array(moves, dtype=float), np.array(levels, dtype=float), 3)
    if gain <= 0:
        raise ModelError(f"the chain gain is {gain:.4g}, and the followers cannot invert")
    return {"chain_gain": float(gain), "chain_offset": float(offset), "chain_curvature": float(curvature),
            "chain_cubic": float(cubic)}


def dark_offset(waves, frame, chain, timing=TEST_FRAME):
    """OUT of the channel for no CTIA move: the held level of a frame with no injection, less the
    chain's answer to that frame's own small move."""
    move = window_move(waves, frame, timing)
    return (held_level(waves, frame, timing) - chain["chain_gain"] * move - chain["chain_curvature"] * move ** 2
            - chain["chain_cubic"] * move ** 3)


def window_move(waves, frame, timing=TEST_FRAME):
    """Move of the CTIA output from the clamp opening to the sample opening."""
    return (value_at(waves["time"], waves["ctia_out"], timing.time(frame, timing.sample_end))
            - value_at(waves["time"], waves["ctia_out"], timing.time(frame, timing.clamp_end)))


def bench_charge(waves, frame, timing=TEST_FRAME):
    """Bench charge into IN from the clamp opening to the sample opening."""
    return charge(waves["time"], waves["current"], timing.time(frame, timing.clamp_end),
                  timing.time(frame, timing.sample_end))


def in_resistance(waves, dark_frame, lit_frame, timing=TEST_FRAME):
    """Rise of IN at the end of the injection window per ampere of bench current, lit against dark."""
    instant = timing.inject_end - 0.1
    rise = (value_at(waves["time"], waves["in"], timing.time(lit_frame, instant))
            - value_at(waves["time"], waves["in"], timing.time(dark_frame, instant)))
    current = (bench_charge(waves, lit_frame, timing) - bench_charge(waves, dark_frame, timing)) / timing.inject_s
    if current <= 0 or rise <= 0:
        raise ModelError(f"IN rose {rise:.4g} V for {current:.4g} A from the bench; a virtual ground rises with its input")
    return rise / current


def clamp_level(waves, frame, timing=TEST_FRAME):
    """CTIA output held by the anti-blooming clamp over the ten cycles before the strobe."""
    time, output = waves["time"], waves["ctia_out"]
    start, middle, stop = (timing.time(frame, cycle) for cycle in
                           (timing.strobe_start - 10, timing.strobe_start - 5, timing.strobe_start - 0.1))
    early, late = mean_over(time, output, start, middle), mean_over(time, output, middle, stop)
    if abs(late - early) > 2e-3:
        raise ModelError(f"the CTIA output moved from {early:.4g} to {late:.4g} V in frame {frame}, so it is not held")
    return mean_over(time, output, start, stop)


def clamp_levels(waves, low_frame, high_frame, timing=TEST_FRAME):
    """Levels of the anti-blooming clamp at its low and high bench currents."""
    low, high = clamp_level(waves, low_frame, timing), clamp_level(waves, high_frame, timing)
    if high >= low:
        raise ModelError(f"the clamp held {high:.4g} V at its high current and {low:.4g} V at its low current; "
                         "a larger current must hold the output lower")
    return {"clamp_level_low": low, "clamp_level_high": high}


def trip_level(waves, start, period, count, delay):
    """Comparator trip level from the trip run: the CTIA output at each strobe's rise and the flag
    a delay later, over a ramp that falls through the threshold. The trip level lies midway between
    the last level that left the flag low and the first that raised it. After a trip the decisions
    near the threshold depend on the frames before, so the band down to the last low flag is given
    beside it."""
    levels, decisions = [], []
    for strobe in range(count):
        rise = start + strobe * period
        flag = value_at(waves["time"], waves["flag"], rise + delay)
        if 0.1 < flag < 0.9:
            raise ModelError(f"the flag stood at {flag:.3g} of the supply after the strobe at {rise:.4g} s")
        levels.append(value_at(waves["time"], waves["ctia_out"], rise))
        decisions.append(flag > 0.5)
    if any(levels[strobe + 1] >= levels[strobe] for strobe in range(count - 1)):
        raise ModelError("the CTIA output does not fall from one strobe to the next")
    if decisions[0] or not decisions[-1]:
        raise ModelError("the flag was not low at the first strobe and high at the last")
    first = decisions.index(True)
    last = count - 1 - decisions[::-1].index(False)
    return {"trip_level": (levels[first - 1] + levels[first]) / 2,
            "trip_resolution": levels[first - 1] - levels[first],
            "trip_band": max(levels[first] - levels[last], 0.0)}


def frame_flags(waves, count, timing=TEST_FRAME):
    """OVR of each frame, over the late half of the frame flag as a fraction of the supply."""
    width = timing.frame_cycles - timing.flag_start
    flags = []
    for frame in range(count):
        level = mean_over(waves["time"], waves["flag"], timing.time(frame, timing.frame_cycles - 0.5 * width),
                          timing.time(frame, timing.frame_cycles - 0.05 * width))
        if 0.1 < level < 0.9:
            raise ModelError(f"OVR stood at {level:.3g} of the supply in frame {frame}")
        flags.append(int(level > 0.5))
    return flags


def ctia_transfer(waves, dark_frame, frames, timing=TEST_FRAME):
    """The CTIA's move from the clamp opening to the sample opening against the bench charge of
    the same window, both against the dark frame, at each of the given frames, by rising charge."""
    points = []
    for frame in frames:
        charge_in = bench_charge(waves, frame, timing) - bench_charge(waves, dark_frame, timing)
        points.append((charge_in, window_move(waves, frame, timing) - window_move(waves, dark_frame, timing)))
    points.sort()
    charges = [0.0] + [charge_in for charge_in, _ in points]
    moves = [0.0] + [move for _, move in points]
    if any(later <= earlier for earlier, later in zip(charges, charges[1:])):
        raise ModelError(f"the bench charges {charges} do not rise from frame to frame")
    if any(later >= earlier for earlier, later in zip(moves, moves[1:])):
        raise ModelError(f"the CTIA moves {moves} do not fall as the charge rises")
    return {"transfer_charges": charges[1:], "transfer_moves": moves[1:]}


def _line(xs, ys, x):
    """Piecewise-linear through the points, each end segment extended."""
    segment = min(max(int(np.searchsorted(xs, x)) - 1, 0), len(xs) - 2)
    return ys[segment] + (ys[segment + 1] - ys[segment]) * (x - xs[segment]) / (xs[segment + 1] - xs[segment])


def transfer_move(transfer, charge_in):
    """CTIA move for a charge into IN, through the origin and the measured points."""
    return _line([0.0, *transfer["transfer_charges"]], [0.0, *transfer["transfer_moves"]], charge_in)


def transfer_charge(transfer, move):
    """Charge into IN that gives a CTIA move, the inverse of transfer_move."""
    return _line([0.0, *[-value for value in transfer["transfer_moves"]]], [0.0, *transfer["transfer_charges"]], -move)


def cell_charges(waves, currents, transfer, dark_frame, lit_frame, alone_frame, background_frame, timing=TEST_FRAME):
    """Edge charge of each cell and its steered capacitance, from the cells of the CTIA run.

    Cell k injects alone in frame alone_frame + k and over the background bench current in frame
    background_frame + 1 + k, and the lit frame gives the rise of IN per ampere of input current.
    A frame's extra charge is the charge that the CTIA's transfer gives for its move against the
    dark frame, beyond the bench charge and the static current of its cells. The edge charge is
    that of the cell alone, and the background's change of it, over the rise of IN that the
    background gives, is the capacitance the cell's steered node takes from IN.
    """
    resistance = in_resistance(waves, dark_frame, lit_frame, timing)
    dark_move, dark_charge = window_move(waves, dark_frame, timing), bench_charge(waves, dark_frame, timing)

    def extra(frame, current):
        return (transfer_charge(transfer, window_move(waves, frame, timing) - dark_move)
                - (bench_charge(waves, frame, timing) - dark_charge) - current * timing.inject_s)

    background = (bench_charge(waves, background_frame, timing) - dark_charge) / timing.inject_s
    if background <= 0:
        raise ModelError(f"the background frame took {background:.4g} A from the bench")
    background_extra = extra(background_frame, 0.0)
    edges, caps = [], []
    for cell, current in enumerate(currents):
        alone = extra(alone_frame + cell, current)
        over = extra(background_frame + 1 + cell, current) - background_extra
        edges.append(alone)
        caps.append(-(over - alone) / (resistance * background))
    return {"edge_charges": edges, "steer_caps": caps, "in_resistance": resistance}


PAIRS = list(itertools.combinations(range(CELLS), 2))


def dac_pair_charges(waves, currents, alone_frame, pair_frame, timing=TEST_FRAME):
    """Edge charge of each cell alone and the added charge of each pair of cells switched
    together, from the DAC run into a fixed virtual ground.

    Cell k injects alone in frame alone_frame + k and the pairs in PAIRS order from frame
    pair_frame. A frame's extra charge is the charge into OUT from the clamp opening to the sample
    opening beyond the current of the frame's idle start and the static current of its cells.
    """
    time, into = waves["time"], waves["current"]

    def extra(frame, current):
        start, stop = timing.time(frame, timing.clamp_end), timing.time(frame, timing.sample_end)
        idle = mean_over(time, into, timing.time(frame, 0), start)
        return charge(time, into, start, stop) - idle * (stop - start) - current * timing.inject_s

    for cell, current in enumerate(currents):
        frame = alone_frame + cell
        late = mean_over(time, into, timing.time(frame, timing.inject_end - 10), timing.time(frame, timing.inject_end - 0.1))
        if abs(late / current - 1) > 0.01:
            raise ModelError(f"cell {cell} carried {late:.4g} A late in its window against {current:.4g} A at dc, "
                             "so the DAC run did not start from its operating point")
    alone = [extra(alone_frame + cell, current) for cell, current in enumerate(currents)]
    pairs = {}
    for number, (first, second) in enumerate(PAIRS):
        together = extra(pair_frame + number, currents[first] + currents[second])
        pairs[first, second] = together - alone[first] - alone[second]
    return {"pair_charges": pairs, "dac_edge_charges": alone}


def level_difference_lsb(model, transistors):
    """Largest difference of the model's levels from the transistors', code by code, in the
    transistors' end-point LSB."""
    if len(model) != CODES or len(transistors) != CODES:
        raise ModelError(f"{len(model)} model and {len(transistors)} transistor levels, expected {CODES} each")
    lsb = abs(linearity.endpoint_lsb(transistors))
    return max(abs(ours - theirs) for ours, theirs in zip(model, transistors)) / lsb


def ctia_step(waves, dark_frame, full_frame, timing=TEST_FRAME):
    """Move of the CTIA output from the clamp opening to the sample opening, full code less dark."""
    return window_move(waves, full_frame, timing) - window_move(waves, dark_frame, timing)


def full_step(waves, dark_frame, full_frame, timing=TEST_FRAME):
    return held_level(waves, full_frame, timing) - held_level(waves, dark_frame, timing)


def error_pct(model, transistors):
    if transistors == 0 or not math.isfinite(transistors) or not math.isfinite(model):
        raise ModelError(f"a step of {transistors} V on transistors gives no relative error")
    return 100 * (model - transistors) / transistors


MODEL_LINE = re.compile(r"(level|move|flag) (\d+) (\S+)$")


def model_levels(text, count, kind="level"):
    """Values by frame from the lines `KIND FRAME VALUE` that the model bench prints: the held
    output (level), the CTIA output's move from the clamp opening (move) or OVR (flag)."""
    levels = {}
    for line in text.splitlines():
        match = MODEL_LINE.match(line.strip())
        if not match or match[1] != kind:
            continue
        try:
            value = float(match[3])
        except ValueError as error:
            raise ModelError(f"unparsed model line {line.strip()!r}") from error
        if not math.isfinite(value):
            raise ModelError(f"model line {line.strip()!r} is not finite")
        if int(match[2]) in levels:
            raise ModelError(f"the model printed {kind} {match[2]} twice")
        levels[int(match[2])] = value
    if sorted(levels) != list(range(count)):
        raise ModelError(f"the model printed {kind} for frames {sorted(levels)}, expected 0 to {count - 1}")
    return [levels[frame] for frame in range(count)]


def staircase_inl(levels):
    if len(levels) != CODES:
        raise ModelError(f"{len(levels)} staircase levels, expected {CODES}")
    return linearity.worst_inl(levels)
