from tick import tdc

# TDC ENCODE

def encode(td, n):
    """Fine bits (fine[0] first) and both lap counts that tick.tdc.decode reads back as td."""
    lap = 2 * n
    if td < 0:
        raise ValueError(f"td must not be negative, got {td}")
    position = td % lap
    fine = [0] * n
    if 1 <= position <= n:
        fine[:position] = [1] * position
    elif position > n:
        ones = lap - position
        fine[n - ones:] = [1] * ones
    laps = td // lap
    a = laps + 1
    b = laps + 1 if position > n else laps
    if tdc.counter_in_use(fine, n) == "a":
        b = min(b, (1 << tdc.COARSE_BITS) - 1)
    else:
        a = min(a, (1 << tdc.COARSE_BITS) - 1)
    for count in (a, b):
        if count >= 1 << tdc.COARSE_BITS:
            raise ValueError(f"td = {td} is beyond the lap counters of a {n}-stage ring")
    return fine, a, b
