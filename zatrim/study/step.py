# ============================================================================
# step.py  Largest trim step for a resolution loss budget
# ============================================================================

import collections

from zatrim.study import model

BUDGET     = 0.5          # bit, the loss a half-step residual may cost
TOP        = 4e-12        # s, the largest step tried
ITERATIONS = 24           # bisection steps, about 0.25 fs at 4 ps
SPACING    = 4            # frequency bins between tested tones

Worst = collections.namedtuple("Worst", "loss frequency")
Step  = collections.namedtuple("Step", "step worst")


def worst(losses):
    """Greatest loss and its frequency from (frequency, loss) pairs."""
    pairs = list(losses)
    if not pairs:
        raise model.StudyError("no frequencies to judge")
    for frequency, value in pairs:
        if value != value:
            raise model.StudyError(f"loss at {frequency:g} Hz is not a number")
    frequency, value = max(pairs, key=lambda pair: pair[1])
    return Worst(value, frequency)


def worst_loss(rate, mismatch, bits=model.BITS, spacing=SPACING):
    return worst((frequency, model.loss(frequency, rate, mismatch, bits))
                 for frequency in model.band(rate, spacing))


def residual(kind, delay):
    if kind == "signal":
        return model.Mismatch(signal_delay=delay)
    if kind == "clock":
        return model.Mismatch(clock_delay=delay)
    raise model.StudyError(f"unknown residual {kind!r}")


def largest_step(rate, bits=model.BITS, kind="signal", budget=BUDGET, judge=None):
    """Largest step whose half-step residual loses at most BUDGET at every frequency.

    JUDGE maps a step to its worst loss; by default the model over the band.
    """
    judge = judge or (lambda step: worst_loss(rate, residual(kind, step / 2), bits))
    low, high = 0.0, TOP
    top = judge(high)
    if top.loss <= budget:
        return Step(high, top)
    found = judge(low)
    if found.loss > budget:
        raise model.StudyError("the matched multiplexer already exceeds the budget")
    for _ in range(ITERATIONS):
        middle = (low + high) / 2
        result = judge(middle)
        if result.loss <= budget:
            low, found = middle, result
        else:
            high = middle
    return Step(low, found)
