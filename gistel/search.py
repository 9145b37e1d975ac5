from gistel import trim


def code_step(table, target):
    """Relative bandwidth step between the two codes whose bandwidths enclose target.

    The table gives (code, bandwidth) pairs in any order, and bandwidth must rise with the code.
    """
    target = trim.positive(target, "target")
    figures = trim.code_table(table)
    codes = sorted(figures)
    if [code for code in codes] != list(range(codes[0], codes[-1] + 1)):
        raise ValueError("the code table has gaps")
    ordered = [figures[code] for code in codes]
    if any(upper <= lower for lower, upper in zip(ordered, ordered[1:])):
        raise ValueError("bandwidth does not rise with the code")
    for lower, upper in zip(ordered, ordered[1:]):
        if lower <= target < upper:
            return upper / lower - 1
    raise ValueError(f"target {target} Hz lies outside the table, {ordered[0]} to {ordered[-1]} Hz")


def flip_delay(decisions):
    """Strobe delay where the decisions turn from 0 to 1, from (delay, decision) pairs in any order.

    Every delay below the flip must read 0 and every delay above it 1. The flip is the midpoint
    of the last 0 and the first 1.
    """
    pairs = sorted((trim.positive(delay, "strobe delay"), decision) for delay, decision in decisions)
    if len(pairs) < 2:
        raise ValueError("at least two decisions are needed")
    if any(decision not in (0, 1) for _, decision in pairs):
        raise ValueError("a decision is neither 0 nor 1")
    if len({delay for delay, _ in pairs}) != len(pairs):
        raise ValueError("a strobe delay appears twice")
    read = [decision for _, decision in pairs]
    if 1 not in read or 0 not in read:
        raise ValueError("the decisions never change over the delays tried")
    first_one = read.index(1)
    if 0 in read[first_one:]:
        raise ValueError("the decisions change more than once")
    return (pairs[first_one - 1][0] + pairs[first_one][0]) / 2


def clock_period(product, target, step):
    """cal_clk period that puts the decision threshold half a code step above target.

    The search ends on the highest code whose bandwidth lies below the threshold, so a threshold
    half a step above target makes it round to the nearest code.
    """
    product = trim.positive(product, "delay product")
    target = trim.positive(target, "target")
    step = trim.positive(step, "code step")
    if step >= 1:
        raise ValueError(f"code step {step} is not a fraction")
    return product / (target * (1 + step / 2))
